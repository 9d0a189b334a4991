* the DC level of every free output with the pins at 0 V, then at the supply ($vdd V): the outputs
* held by a z_hold_ohm resistor are checked against their level there
alter vbias dc = 0
op
wrdata $opfile $opvectors
destroy all
alter vbias dc = $vdd
op
wrdata $opfile $opvectors
destroy all
