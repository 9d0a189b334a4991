* Kipin pin capacitance deck: $title
* Template kipin/decks/pincap.sp. Each copy ramps one pin with an ideal source; the other inputs
* sit at their state's levels; outputs carry the fixed load (total) or are held at their starting
* level by an ideal source (static). The ramp time tr is set per slew by alterparam below.
$models
.include "$netlist"
.temp $temperature
.options $options
.param vdd=$vdd tr=$tr0 td=$td
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
$copies
.control
set filetype=binary
set appendwrite
save $saves
$runs
quit
.endc
.end
