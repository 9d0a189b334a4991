# Kipin

Kipin measures the input-pin capacitance (and the timing it rests on) of SkyWater sky130 standard
cells with ngspice, and writes Liberty that OpenSTA and Yosys read. Every number in the written
libraries comes from Kipin's own ngspice runs on the kit's netlists (`$PDK_ROOT`).
The specification is `../shared/spec/specification.md`; its limits are in
`../shared/spec/limits.toml`, and `config/limits.toml` holds the ones Kipin uses (a test compares the two).

## The two commands

On a fresh machine of this project's kind (the EDA tools and the kit come with its image;
`PDK_ROOT` must point at the kit):

    make run      # main job: venv, characterise, write and merge the libraries, print where they are
    make test     # the tests: the main job, every test and gate (pytest), then the unmet list

`.ci/run` checks that ngspice, sta, yosys, magic and netgen are on PATH, makes a fresh venv and
calls `make test`. Python packages (requirements.txt) come from PyPI; nothing else is installed.

## What it does now

- Cells (config/cells.txt): `inv_8` and the support cells `inv_2`, `buf_1`, `nand2_1`, in
  sky130_fd_sc_hdll and sky130_fd_sc_hd. Corner (config/corners.txt): `tt_025C_1v80`.
- Netlist kinds (the specification, section 2.4): hd plain (the kit's SPICE netlist), hd extracted
  (Magic re-extraction from the kit's layout with parasitic capacitance, Netgen LVS against the
  kit's netlist), hdll plain (the kit's CDL turned into ngspice subcircuit calls; nfets narrower
  than the continuous model's bins use the kit's special device). The hd library is written from
  the extracted kind, the hdll library from the plain kind.
- Pin capacitance (section 5): ideal ramps on each input in every state the function string
  allows, output loaded by the fixed load; charge integrated with SciPy between the header's slew
  thresholds, C = Q/dV; total and static (output held) parts, Miller = total - static, each figure
  repeated with the time step halved until it changes by less than 0.5 %.
- NLDM tables (cell_rise, cell_fall, rise_transition, fall_transition) for every cell.
- Liberty: one fragment per cell and corner (`build/liberty/fragments/`), merged by `make libs`
  into `build/liberty/<library>__<corner>.lib`, header taken from the kit's shipped header of the
  same library (units, thresholds, derate, nominal and operating conditions, voltage map).
  Small samples of the written libraries are in `samples/`.
- Gates: OpenSTA and Yosys acceptance (8.1, 8.2), shipped tables (7.1), independent AC runs (7.2),
  direct transistor runs (7.3), whole timed paths (7.4), planted faults (10), LVS; the unmet list
  (`make unmet`) names what the specification asks for that is not built or not met.
- Report: `make report` writes `reports/`.

## Layout

One folder per stage, data flowing one way:
`kipin/netlists` (kit netlists, CDL conversion, Magic extraction and LVS) -> `kipin/states.py`
(states from the function string) -> `kipin/decks/*.sp` (deck templates) -> `kipin/ngspice.py`
(batch runs, cache keyed by the deck text) -> `kipin/rawfile.py` (binary raw reader) ->
`kipin/measure.py`, `kipin/characterise.py` (measurement and fitting) -> `kipin/liberty`
(writer, merge) -> `kipin/gates` (OpenSTA, Yosys, reference decks) -> `kipin/report.py`,
`kipin/unmet.py`.

Environment: `KIPIN_BUILD` (build folder, default `build/`), `KIPIN_CACHE` (ngspice cache),
`KIPIN_JOBS` (parallel ngspice runs, default the cores this process may use), `KIPIN_SPEC`
(the specification folder, default `../shared/spec`).
