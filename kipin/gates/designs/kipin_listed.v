// Kipin tool-acceptance gate 8.1 (the specification, section 8.1): the listed cells mux2i_1, a22oi_1,
// xor2_1 and einvp_1 instantiated structurally, under the library's cell names.
// A template: kipin/gates/tools_sta.py fills the placeholders (an at sign before a name in braces):
// prefix is the library's "<kit library>__". OpenSTA reads, links and times it with the written
// library; every input pin of every instance lies on a path from a port to port y.
module @{top} (a, b, c, d, s, te, y);
    input a;
    input b;
    input c;
    input d;
    input s;
    input te;
    output y;
    wire n_xor;
    wire n_aoi;
    wire n_mux;
    @{prefix}xor2_1 u_xor2 (.A(a), .B(b), .X(n_xor));
    @{prefix}a22oi_1 u_a22oi (.A1(n_xor), .A2(c), .B1(d), .B2(s), .Y(n_aoi));
    @{prefix}mux2i_1 u_mux2i (.A0(n_aoi), .A1(a), .S(s), .Y(n_mux));
    @{prefix}einvp_1 u_einvp (.A(n_mux), .TE(te), .Z(y));
endmodule
