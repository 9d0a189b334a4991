How Kipin builds the timing arcs of a combinational or three-state cell (kipin.characterise.timing_arcs),
from the function strings of the kit's Liberty. The report includes this text from kipin/report/timing_arcs.md.

- **One arc per switching state where a pin has more than one.** A state of a pin is switching where
  the pin's edge changes the output's level. Where a pin has more than one switching state, Kipin
  writes one arc per switching state, each with its own `when` (the levels of the other inputs, e.g.
  `!B`) and its own timing_sense (kipin.states.state_sense: positive_unate where the output follows
  the pin in that state, negative_unate where it opposes it). Where a pin has one switching state, one
  arc without `when`.
- **xor2_1: per-state arcs rather than one non_unate arc.** For xor2_1's A this gives two arcs, `when`
  `!B` positive_unate and `when` `B` negative_unate (B likewise with A), rather than one non_unate arc.
  Per-state arcs let OpenSTA bound min and max analysis by the state's own tables, and keep the sense
  exact: each arc's sense is the one the output has in that state, where a non_unate arc leaves both
  output edges possible from either input edge.
- **Grid.** The NLDM tables of a cell are indexed by config/kipin.toml [nldm] slews_ns and loads_pF
  (the loads per unit of the cell's drive): a $full_grid grid. A cell of more than [nldm.compact]
  above_arcs ($above_arcs) timing arcs uses the compact $compact_grid grid of [nldm.compact], so that its
  Liberty fragment stays under the $fragment_max_bytes bytes of section 6.1 (limits.toml
  fragment_max_bytes); a three-state disable table has the grid's slews alone.
