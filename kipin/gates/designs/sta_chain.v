// Kipin tool-acceptance gate 8.1 (the specification, section 8.1): a chain of the library's cells.
// A template: kipin/gates/tools_sta.py fills the placeholders (an at sign before a name in braces) from the library's cells. The first
// input of each cell is driven by the previous cell (the first by port in0), its other inputs by
// ports of their own, so every input pin of every cell lies on a path from a port to port out.
module @{top} (@{ports});
@{declarations}
@{instances}
endmodule
