# Kipin tool-acceptance gate 8.1 (the specification, section 8.1): OpenSTA reads one Liberty file
# Kipin wrote and finds timing paths through a small netlist of that library's cells (the chain
# through every cell, or the listed cells' design: kipin/gates/tools_sta.py).
# A template: kipin/gates/tools_sta.py fills the placeholders (an at sign before a name in braces) and runs
#   sta -no_init -no_splash -exit <this file>
# Every message OpenSTA prints while reading, linking and constraining is captured with
# sta::redirect_string_begin/end and printed between KIPIN markers, for tools_sta.py to search.

# Constraints of the chain (ns, pF): a slow virtual clock; ports driven at a slew and loaded with a
# capacitance that lie inside every table Kipin writes (its grid starts at 0.01 ns and 0.0005 pF).
set kipin_period 100.0
set kipin_input_slew 0.05
set kipin_output_load 0.002

proc kipin_section {name body} {
    sta::redirect_string_begin
    set rc [catch {uplevel 1 $body} err]
    set msgs [sta::redirect_string_end]
    puts "KIPIN begin $name"
    puts -nonewline $msgs
    if {$rc} { puts "Tcl error: $err" }
    puts "KIPIN end $name rc=$rc"
    return $rc
}

if {[kipin_section read_liberty { read_liberty {@{liberty}} }]} { exit 1 }

set kipin_verilog {@{verilog}}
if {$kipin_verilog eq ""} {
    puts "KIPIN no netlist"
    puts "KIPIN done"
    exit 0
}

if {[kipin_section link {
    read_verilog $kipin_verilog
    link_design {@{top}}
    create_clock -name kipin_vclk -period $kipin_period
    set_input_delay 0 -clock kipin_vclk [all_inputs]
    set_output_delay 0 -clock kipin_vclk [all_outputs]
    set_input_transition $kipin_input_slew [all_inputs]
    set_load $kipin_output_load [all_outputs]
}]} { exit 1 }

# One report per instance input pin, input edge and analysis: a path must run through each pin on
# that edge ("any": through the pin on either edge).
foreach {kipin_pin kipin_edge} {@{through}} {
    foreach kipin_delay {max min} {
        if {$kipin_edge eq "any"} {
            set kipin_thru [list -through [get_pins $kipin_pin]]
        } else {
            set kipin_thru [list -${kipin_edge}_through [get_pins $kipin_pin]]
        }
        kipin_section "path $kipin_pin $kipin_edge $kipin_delay" {
            report_checks {*}$kipin_thru -path_delay $kipin_delay -format full -digits 6
        }
    }
}
puts "KIPIN done"
