# Planted faults (the specification, section 10)

Each fault is a deliberate test bug: a unified diff in this folder that `kipin/gates/faults.py`
applies with `patch -p1 --forward` to a copy of the repository under `<build>/faults/<F>/repo`,
never to the repository itself. The first lines of each patch say so and what it breaks.
In the copy the gate runs the product's main job as `make run` runs it, `python -m kipin run`
(KIPIN_BUILD=`<copy>/build`, KIPIN_CACHE=the main build's cache, the caller's environment otherwise:
the points of the caller's KIPIN_SAMPLE, every point without one), every step of it, its leave-out
step included; no option of the product is set for the copy. Then it runs the fault's gate in the
copy, and counts the fault as caught only by its own effect: the gate fails on the fault's own arc
by a value outside its tolerance at a point that passes in the main build's clean record of the
gate, and the fault alone moves the judged value there past the tolerance (a delay point: the move
of the error, faulty against clean, over the clean point's allowed delay; a 7.3 (b) range end: the
move of its relative error over its limit). A failure that needs the clean point's own error to lie
outside the tolerance is not a catch; the record gives each catch's own move (`value`,
`own_shift`, `own_shift_ratio`). A 7.3 point is one state of the loaded pins (each state has its own
ngspice delay): a faulty item is compared with the clean item of the same state. A fault judged on
several arcs (F1) is caught where one of them is; the record names the arc of the catch (`arc`) and
each arc's decision (`arcs`). A run that dies (ngspice error, crash, a gate that could not run)
is not a catch; a patch that does not apply fails the gate.

    python -m kipin.gates.faults            # every fault; record <build>/gates/faults.json
    python -m kipin.gates.faults --fault F4 # one fault (the others are recorded as not run)

The clean record of each fault's gate (`<build>/gates/direct.json`, `<build>/gates/nldm.json`) must
exist and be newer than `<build>/run.json`: run `python -m kipin.gates.direct` and
`python -m kipin.gates.nldm` after the main job. The gate step of `make test` (`make gates`,
kipin/gates/runner.py) runs them before the faults gate, which it runs last; the real-build tests in
tests/test_faults_patches.py read the record that step wrote and run no gate themselves.

The list (machine-readable in `faults.toml`): the specification's faults (its limits.toml `[faults]
list`), then Kipin's own beyond it (`kipin_faults` in faults.toml), run and judged like the others.
The arcs of F1, F5, F7 and F8, which the specification names by a property, are picked on the main build
by a rule (`rule` in faults.toml; `kipin/gates/fault_rules.py`, from Kipin's results of the written
kind and the cells of the written library); the gate's record gives each of them its arc and the
rule's figure (`rule`: name, figure, why). F1's rule predicts nothing: it gives every arc with the
property (see the table), the fault runs once and the gate's own rule of a catch judges it on each.
Before a fault runs, its arc must be one its gate runs on in the main build (its cell not left out, a
judged item of the arc passing in the clean record); a fault with several arcs runs on those that are
(the others are listed in its item, `arcs_not_judged`).

A fault that is not run is recorded as not caught, with its reason: its rule picks no arc (`no_arc`,
the rule's figure), its rule cannot decide, or none of its arcs is one its gate runs on in the main
build. A fault of the specification's list that is not run fails the gate and stands on the unmet
list with that reason; so does a patch that does not apply. Two are not counted in the gate's
verdict and stand on the unmet list only: Kipin's own fault (F6T) whose cell the main job left out of
the written library, with the cell's measured miss; and a fault whose arcs a rule picked that ran on
every one of them, was not caught, and whose patch moved no judged value of any of them past the
tolerance (item `no_property`, with `greatest_own_move`: the greatest own move over the tolerance, its
arc and point). Such a fault has no arc where its property holds in the gate's own terms (for F1: no
written pin whose Miller part, dropped, moves a judged 7.3 value past the bound); a fault that moved a
value past the tolerance and still was not caught fails the gate. A fault without a patch (F3) stands on the
unmet list with its reason.

F1 on CI's sample (shared case c-f1-not-run; the faults gate of commit 6475e6f on a build of the
product code of 773dc14: `python -m kipin run`, `python -m kipin.gates.direct`, `python -m
kipin.gates.nldm`, then `python -m kipin.gates.faults --fault F1`, KIPIN_SAMPLE=config/ci_sample.toml,
KIPIN_JOBS=2, the ngspice cache of a main build of 773dc14): 6 of 30 written pin edges have such a
state; F1 is caught on 4 of their 6 arcs, the catch recorded on sky130_fd_sc_hdll mux2i_1/A0, driver
input fall, x8, min analysis, slew 0.02 ns, state A1=1,S=1 (a held state): +16.6 %, 3.32 of the
limit, the fault's own move +7.574 ps, 3.04 of the tolerance (the copy's leave-out step left mux2i_1
out, so these are its items). The copy's run took 108 s. The inv_2/A arcs of both libraries are not
caught: the fault alone moves them by 0.98 and 0.64 of the tolerance at most.

| Fault | File | What the patch breaks | Gate | Arc that must fail (library, cell/pin, input edge: 7.3 the driver's, 7.5 the cell's) |
|---|---|---|---|---|
| F1 | `F1.patch` | `kipin/characterise.py` summarise(): nominal capacitance and every range figure from the static part, the Miller part dropped | 7.3 (`direct`) | rule `miller_part`: every written pin edge with a state, switching or held, whose Miller part exceeds 7.3's relative bound (5 %) of its total at a slew whose figures make its written entries (config/kipin.toml [pincap]: the reference slew, the range slews); the driver's input edge of each. The fault is judged on all of them and caught where one is. No such pin edge: F1 is not run, fails the gate and stands on the unmet list |
| F2 | `F2.patch` | `kipin/liberty/writer.py`: pin capacitances and ranges written in fF under the pF unit (x1000) | 7.3 (`direct`) | sky130_fd_sc_hdll inv_2/A, fall |
| F3 | none | two corner files swapped: needs two corners, one corner is built (on the unmet list) | - | - |
| F4 | `F4.patch` | `kipin/netlists/kit.py` cdl_to_ngspice(): l of the first transistor of sky130_fd_sc_hdll__inv_2 (MMIN1) doubled; 7.3's hdll reference reads the kit's CDL with its own reader (`kipin/gates/refnet.py`) | 7.3 (`direct`) | sky130_fd_sc_hdll inv_2/A, rise |
| F5 | `F5.patch` | `kipin/liberty/writer.py`: cell_rise and cell_fall tables written under each other's names | 7.3 (`direct`) | rule `driver_rise_fall`: the driver's own arc (inv_2 A -> Y), looked for on the points loaded by inv_2/A: the library and driver input edge where the other table read for the edge's own moves the driver's delay furthest over the bound (written tables at 7.3's slews and copies x the pin's nominal capacitance) |
| F6 | `F6.patch` | `kipin/liberty/writer.py`: timing_sense positive_unate where the function makes it negative_unate | 7.3 (`direct`) | sky130_fd_sc_hdll inv_2/A, rise |
| F7 | `F7.patch` | `kipin/liberty/writer.py`: each capacitance range written as (min, min) | 7.3 (`direct`) | rule `range_min_for_max`: the written pin edge whose range min, read for its max, moves the driver's max-analysis delay (its written table at copies x capacitance) furthest over the bound; analysis max. (The fixed arc hdll nand2_1/A fall of earlier commits stopped moving past the bound when the rule of 5.3 was chosen again in issue 19.) |
| F8 | `F8.patch` | `kipin/liberty/writer.py`: each input pin's rise_capacitance written with the fall figure and its fall_capacitance with the rise figure | 7.3 (`direct`), part (a): OpenSTA on the library with its ranges removed | rule `pin_rise_fall`: the written pin edge whose other edge's figure moves the driver's delay (its written table at copies x capacitance) furthest over the bound; analysis nominal |
| F9 | `F9.patch` | `kipin/liberty/writer.py`: every rise_transition table written with its values doubled | 7.5 (`nldm`) | sky130_fd_sc_hdll inv_2/A, fall, table rise_transition |
| F6T | `F6T.patch` | Kipin's own (F6 does not fit a three-state arc): `kipin/liberty/writer.py` writes einvp_1's three_state_enable arc (TE -> Z) with timing_type three_state_disable, its tables and sense unchanged | 7.5 (`nldm`) | sky130_fd_sc_hdll einvp_1/TE, rise, timing_type three_state_enable: an item of the enable arc (TE rising) at a point (table, input transition, load) that passes in the clean record |

In gate 7.3 the driver is inv_2 and the arc is the pin it drives: cell/pin and copies name the
load, the edge is the driver's input edge. F5 and F6 break the driver's own timing arc, so they are
looked for on inv_2/A; F1, F2 and F7 change the load's pin capacitance; F4 changes both.
In gate 7.5 (`kipin/gates/nldm.py`) the arc is the cell's own timing arc: cell/pin is its related
input pin, the edge the input edge, and each table is compared at several points (input transition,
load); an inverter's output rises on a falling input, so F9 is looked for on inv_2/A, fall,
rise_transition.

In a fault's copy the gate runs restricted to the arc (`[gates.<gate>] restrict` in faults.toml):
7.3 on the arc's library with the arc's cell as the only load (`python -m kipin.gates.direct
--library L --cell C`; the driver drives it as ever), 7.5 on the arc's library (`--library L`); a
fault with several arcs runs the gate once, with each library and cell of its arcs named.
The copy's main job (`python -m kipin run`) runs its leave-out step as the product does: 7.3 and
then 7.2 on every listed cell, then 7.4 on the paths through the listed cells still written, leaving
out those that miss, each 7.3 miss with the 7.3 items of its misses (`left_out.json`, `items`); the
7.3 items of every listed cell are in the copy's `gates/leave_out_direct.json`, which is the record
of the arc of a cell left out by any of the three. A fault that reaches the leave-out step's code or its gates'
code is run through it like any other. F1 and F8 change every pin, so that step may leave out the
cell of their arc (a listed cell such as mux2i_1); the gate in the copy then cannot load it, and those
items, from the same 7.3 code on the same points, are the copy's record of the arc (the gate is not
run again for that cell). The copy shares the main build's cache, whose keys name Kipin's netlists by their
contents (kipin/ngspice.py, kipin/gates/spice_ref.py, kipin/gates/ac_run.py): its runs whose decks
and netlists are the main build's are read from the cache; what the caller's sample leaves out is
not run in the copy either.

F6T and gate 7.5: the fault is caught only by an item of the enable arc's own points that fails by a
value (OpenSTA on the faulty Liberty against the gate's own enable deck) where the clean record
passes. A 7.5 gate that judges each written arc by the timing type written on it has no enable item
in the copy, and one that stops on the mislabelled arc fails without a value: neither counts as a
catch (`tests/test_faults_runs.py` decides both on a made-up 7.5 record).
