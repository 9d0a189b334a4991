# Kipin test input: OpenSTA's delay and slew from the 3x3 tables at one point (placeholders filled by the test).
read_liberty $lib
read_verilog $verilog
link_design top
set_input_transition $slew [get_ports a]
set_load $load [get_ports y]
report_dcalc -from u1/A -to u1/Y -digits 6
