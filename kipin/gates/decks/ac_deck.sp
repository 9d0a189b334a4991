* Kipin's independent AC reference (the specification, section 7.2): $title
* Each item is one copy of a cell: one input pin on the shared bias node "ctl" through its own
* 0 V source carrying the AC stimulus; the other inputs tied to their levels; the outputs either
* held by ideal sources (static part) or free with the fixed load (total), a three-state output
* disabled at either end of the edge also tied to its z level by a z_hold_ohm resistor
* (kipin/gates/ac_plan.py says why).
* In .control, an operating point with every pin at 0 V and one at the supply (the DC levels of the
* free outputs); then the bias of every pin is swept by altering Vbias, and at each point an
* operating point and an AC analysis run. Their vectors go to text files with wrdata.
$models
$includes
.temp $temperature
.option reltol=$reltol abstol=$abstol vntol=$vntol

* supplies and tie levels (ideal sources: AC ground)
$supplies
Vbias ctl 0 dc $vbias0

$items

.control
set wr_vecnames
set wr_singlescale
set appendwrite
$sweeps
quit
.endc
.end
