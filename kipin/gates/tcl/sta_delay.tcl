# OpenSTA run of Kipin's timing gates (the specification, sections 7.3, 7.4 and 7.5).
# Written from kipin/gates/tcl/sta_delay.tcl (its placeholders start with an at sign).
# Every message OpenSTA prints while it reads the Liberty and the netlist and applies the
# constraints is captured and written to the messages file; each query's report goes to the
# reports file between KIPIN-QUERY and KIPIN-END lines; so does each arc query's report_edges (the
# arcs OpenSTA has from one instance pin to another, each marked where a constant disables it).
set kipin_liberty {@liberty}
set kipin_verilog {@verilog}
set kipin_top {@top}
set kipin_messages {@messages}
set kipin_reports {@reports}
set kipin_transition {@transition_ns}

proc kipin_rows {path} {
  set fh [open $path r]
  set rows {}
  foreach line [split [read $fh] "\n"] {
    if {[string trim $line] ne ""} { lappend rows $line }
  }
  close $fh
  return $rows
}

sta::redirect_string_begin
set kipin_rc [catch {
  read_liberty $kipin_liberty
  read_verilog $kipin_verilog
  link_design $kipin_top
  create_clock -name kipin_vclk -period {@period_ns}
  set_input_delay 0 -clock kipin_vclk [all_inputs]
  set_output_delay 0 -clock kipin_vclk [all_outputs]
  foreach row [kipin_rows {@drive_ports}] {
    # a row is a port, or a port and its own transition
    set kipin_tr $kipin_transition
    if {[llength $row] > 1} { set kipin_tr [lindex $row 1] }
    set_input_transition $kipin_tr [get_ports [lindex $row 0]]
  }
  foreach row [kipin_rows {@cases}] {
    set_case_analysis [lindex $row 1] [get_ports [lindex $row 0]]
  }
  foreach row [kipin_rows {@loads}] {
    set_load [lindex $row 1] [get_ports [lindex $row 0]]
  }
} kipin_err]
set kipin_msgs [sta::redirect_string_end]
set fh [open $kipin_messages w]
puts -nonewline $fh $kipin_msgs
if {$kipin_rc} { puts $fh "\nKIPIN-ERROR $kipin_err" }
close $fh
if {$kipin_rc} {
  puts "KIPIN-ERROR $kipin_err"
  exit 1
}

set fh [open $kipin_reports w]
foreach row [kipin_rows {@queries}] {
  # a row: tag analysis edge from to, and optionally the output edge (rise or fall) the path must end
  # with; analysis "edges" reports the timing arc sets between two instance pins (report_edges),
  # "dcalc" OpenSTA's delay calculation of each of their arcs (report_dcalc), in the same order
  lassign $row tag analysis edge from to to_edge
  sta::redirect_string_begin
  set rc [catch {
    if {$analysis eq "edges"} {
      report_edges -from $from -to $to -digits 6
    } elseif {$analysis eq "dcalc"} {
      report_dcalc -from $from -to $to -digits 6
    } else {
      set kipin_to [list -to [get_ports $to]]
      if {$to_edge ne "" && $to_edge ne "-"} { set kipin_to [list -${to_edge}_to [get_ports $to]] }
      report_checks -path_delay $analysis -${edge}_from [get_ports $from] {*}$kipin_to \
        -format full -fields {capacitance slew input_pins} -digits 6
    }
  } err]
  set rep [sta::redirect_string_end]
  puts $fh "KIPIN-QUERY $row"
  puts $fh $rep
  if {$rc} { puts $fh "KIPIN-ERROR $err" }
  puts $fh "KIPIN-END $tag"
}
foreach row [kipin_rows {@arcs}] {
  lassign $row tag from to
  sta::redirect_string_begin
  set rc [catch { report_edges -from [get_pins $from] -to [get_pins $to] } err]
  set rep [sta::redirect_string_end]
  puts $fh "KIPIN-QUERY $tag edges $from $to"
  puts $fh $rep
  if {$rc} { puts $fh "KIPIN-ERROR $err" }
  puts $fh "KIPIN-END $tag"
}
close $fh
puts "KIPIN-DONE"
