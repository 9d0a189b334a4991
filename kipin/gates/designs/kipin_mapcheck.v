// Kipin tool-acceptance gate 8.2 (the specification, section 8.2): a small combinational design,
// with an XOR, a multiplexer and AND/OR logic, that Yosys maps with each Liberty file Kipin writes.
module kipin_mapcheck (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    input  wire s,
    output wire y,
    output wire z,
    output wire w
);
    assign y = s ? (a ^ b) : (c & d);
    assign z = ~((a | c) & (b | d));
    assign w = a ^ b ^ c;
endmodule
