// Test input of tests/test_tools_gate.py: one cell whose input pin A is driven by port in0.
module kipin_range_caps (in0, out);
    input in0;
    output out;
    @{cell} u0 (.A(in0), .Y(out));
endmodule
