* Kipin gate reference deck, the specification, section 7.4 (whole timed paths): $title
* Written from kipin/gates/decks/path_delay.sp by kipin/gates/paths_gate.py.
* Each path's input is an ideal ramp of Liberty transition $transition_ns ns (both edges);
* ngspice's own meas gives each path delay; the results are echoed as text lines KIPIN-MEAS.
$models
$includes
.temp $temperature
Vpwr vpwr 0 $vdd
Vin path_in 0 PWL($pwl)
$instances
.control
set noaskquit
$runs
echo KIPIN-DONE
quit
.endc
.end
