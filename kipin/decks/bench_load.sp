* Kipin benchmark load deck: $title
* Template kipin/decks/bench_load.sp (kipin/bench.py). It loads the model library section and the
* cell netlist that a measurement deck of this library and netlist kind loads, then quits without
* an analysis: its CPU time is the cost of loading, paid once by every ngspice process.
$loads
$body
.control
quit
.endc
.end
