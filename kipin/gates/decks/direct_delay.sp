* Kipin gate reference deck, the specification, section 7.3: $title
* Written from kipin/gates/decks/direct_delay.sp by kipin/gates/direct.py.
* The driver's input is an ideal ramp of Liberty transition $transition_ns ns (both edges, the first named above);
* ngspice's own meas gives each delay; the results are echoed as text lines KIPIN-MEAS.
$models
$includes
.temp $temperature
Vpwr vpwr 0 $vdd
Vin drv_in 0 PWL($pwl)
$instances
.control
set noaskquit
$runs
echo KIPIN-DONE
quit
.endc
.end
