* Kipin NLDM timing deck: $title
* Template kipin/decks/nldm.sp. Each copy ramps one input with an ideal source, the other inputs
* at a sensitising state, the output under test loaded by one table load. The ramp time tr is
* set per input slew by alterparam below.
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
