* Kipin benchmark load deck: $title
* Template kipin/decks/bench_load.sp (kipin/bench.py). It loads what a measurement deck of this
* library and netlist kind loads: the model library section's .param and .include lines (template
* kipin/decks/models.sp, read from a cached measurement deck) and the cell netlist, then quits
* without an analysis: its CPU time is the cost of loading, paid once by every ngspice process.
$loads
$body
.control
quit
.endc
.end
