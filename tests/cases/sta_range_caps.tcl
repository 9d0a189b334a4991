# Test input of tests/test_tools_gate.py (test_opensta_reads_range_min_and_max): OpenSTA's view of the
# capacitance of one input pin in min and max analysis. Placeholders: an at sign before a name in braces.
read_liberty {@{liberty}}
read_verilog {@{verilog}}
link_design kipin_range_caps
create_clock -name kipin_vclk -period 10
set_input_delay 0 -clock kipin_vclk [all_inputs]
set_output_delay 0 -clock kipin_vclk [all_outputs]
foreach edge {rise fall} {
    foreach delay {min max} {
        puts "KIPIN cap $edge $delay"
        report_checks -path_delay $delay -fields {cap} -digits 8 -${edge}_from in0
    }
}
puts "KIPIN done"
