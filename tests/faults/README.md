# Planted faults (the specification, section 10)

Each fault is a deliberate test bug: a unified diff in this folder that `kipin/gates/faults.py`
applies with `patch -p1 --forward` to a copy of the repository under `<build>/faults/<F>/repo`,
never to the repository itself. The first lines of each patch say so and what it breaks.
In the copy the gate runs the main job (`python -m kipin run`, KIPIN_BUILD=`<copy>/build`,
KIPIN_CACHE=the main build's cache) and then the fault's gate, and counts the fault as caught only
when that gate fails on the fault's own arc by a value outside its tolerance while the same point
passes in the main build's clean record of the gate. A run that dies (ngspice error, crash, a gate
that could not run) is not a catch; a patch that does not apply fails the gate.

    python -m kipin.gates.faults            # every fault; record <build>/gates/faults.json
    python -m kipin.gates.faults --fault F4 # one fault (the others are recorded as not run)

The clean record of each fault's gate (`<build>/gates/direct.json`, `<build>/gates/nldm.json`) must
exist and be newer than `<build>/run.json`: run `python -m kipin.gates.direct` and
`python -m kipin.gates.nldm` after the main job. tests/test_faults.py does so when one is missing or
older.

The list (machine-readable in `faults.toml`; the list of names is the specification's
limits.toml `[faults] list`):

| Fault | File | What the patch breaks | Gate | Arc that must fail (library, cell/pin, input edge: 7.3 the driver's, 7.5 the cell's) |
|---|---|---|---|---|
| F1 | `F1.patch` | `kipin/characterise.py` summarise(): nominal capacitance and range from the static part, the Miller part dropped | 7.3 (`direct`) | sky130_fd_sc_hd inv_2/A, fall |
| F2 | `F2.patch` | `kipin/liberty/writer.py`: pin capacitances and ranges written in fF under the pF unit (x1000) | 7.3 (`direct`) | sky130_fd_sc_hdll inv_2/A, fall |
| F3 | none | two corner files swapped: needs two corners, one corner is built (on the unmet list) | - | - |
| F4 | `F4.patch` | `kipin/netlists/kit.py` cdl_to_ngspice(): l of the first transistor of sky130_fd_sc_hdll__inv_2 (MMIN1) doubled; 7.3's hdll reference reads the kit's CDL with its own reader (`kipin/gates/refnet.py`) | 7.3 (`direct`) | sky130_fd_sc_hdll inv_2/A, rise |
| F5 | `F5.patch` | `kipin/liberty/writer.py`: cell_rise and cell_fall tables written under each other's names | 7.3 (`direct`) | sky130_fd_sc_hdll inv_2/A, rise |
| F6 | `F6.patch` | `kipin/liberty/writer.py`: timing_sense positive_unate where the function makes it negative_unate | 7.3 (`direct`) | sky130_fd_sc_hdll inv_2/A, rise |
| F7 | `F7.patch` | `kipin/liberty/writer.py`: each capacitance range written as (min, min) | 7.3 (`direct`) | sky130_fd_sc_hdll nand2_1/A, fall, max analysis |
| F8 | `F8.patch` | `kipin/liberty/writer.py`: each input pin's rise_capacitance written with the fall figure and its fall_capacitance with the rise figure | 7.3 (`direct`), part (a): OpenSTA on the library with its ranges removed | sky130_fd_sc_hdll inv_2/A, rise, analysis nominal |
| F9 | `F9.patch` | `kipin/liberty/writer.py`: every rise_transition table written with its values doubled | 7.5 (`nldm`) | sky130_fd_sc_hdll inv_2/A, fall, table rise_transition |

In gate 7.3 the driver is inv_2 and the arc is the pin it drives: cell/pin and copies name the
load, the edge is the driver's input edge. F5 and F6 break the driver's own timing arc, so they are
looked for on inv_2/A; F1, F2 and F7 change the load's pin capacitance; F4 changes both.
In gate 7.5 (`kipin/gates/nldm.py`) the arc is the cell's own timing arc: cell/pin is its related
input pin, the edge the input edge, and each table is compared at several points (input transition,
load); an inverter's output rises on a falling input, so F9 is looked for on inv_2/A, fall,
rise_transition.
