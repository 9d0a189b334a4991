* Kipin gate reference deck, the specification, section 7.5 (NLDM tables): $title
* Written from kipin/gates/decks/nldm_check.sp by kipin/gates/nldm.py.
* One instance of the cell per point and input edge, its input an ideal ramp of the point's Liberty
* transition from the level before the edge, its output loaded by a plain capacitor of the point's load
* (or, for a three_state_disable arc, held by an ideal source); ngspice's own meas gives each delay
* and transition; the results are echoed as text lines KIPIN-MEAS.
$models
$includes
.temp $temperature
Vpwr vpwr 0 $vdd
$instances
.control
set noaskquit
$runs
echo KIPIN-DONE
quit
.endc
.end
