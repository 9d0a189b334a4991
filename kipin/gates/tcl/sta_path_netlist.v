// Verilog netlist for OpenSTA in Kipin's gate (the specification, section @section).
// Written from kipin/gates/tcl/sta_path_netlist.v: @what
module @top (@ports);
@declarations
@body
endmodule
