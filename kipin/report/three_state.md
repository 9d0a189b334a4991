Kipin's definitions for a three-state output, as kipin.states and kipin.characterise.timing_arcs
build them; the one setting is config/kipin.toml [three_state] disable_current_fraction
($disable_current_fraction). The report includes this text from kipin/report/three_state.md.

- **Output value.** An output's value is 0, 1 or Z: Z (disabled, high impedance) where its Liberty
  `three_state` function is 1. A pin's edge switches a state when it changes that value, a change
  between driven and disabled included; a state in which it does not is held (section 5.2).
- **Output held while disabled (static).** A disabled output sits at the level its bus left it at;
  both levels are states of the pin, labelled Z=0 and Z=1 (kipin.states.State z_start). An output
  disabled before and after the pin's edge keeps that level: the state is held. In the total run of
  the pin capacitance (section 5.1) the disabled output carries the fixed output load and an initial
  condition at its level (`.ic`, kipin/decks/term_float.sp); in the static run of section 5.4 an
  ideal source holds it at that level, as it holds a driven output at its starting level. The Miller
  part is total - static, its sign as measured.
- **Output switching while disabled.** An edge that takes the output from disabled to driven (enable)
  or from driven to disabled (disable) switches it. A state of an enable pin whose output is disabled
  at the start of one of its edges only applies to that edge: the enabling edge starts disabled, at
  Z=0 or at Z=1 (two states), the disabling edge starts driven (one state per level of the other
  inputs); the column "edges" of the states section names them.
- **Enable arc** (timing_type three_state_enable): the pin's edge that takes a disabled output to
  driven, in the states where the output starts at the level opposite the one it is driven to (a
  full swing), loaded by the table's load; cell_rise where it ends at 1, cell_fall where it ends at
  0, with their rise_transition and fall_transition. Delay and transition are measured with the
  header's delay and slew thresholds, as for a combinational arc, and indexed by input transition and
  output load. Its timing_sense is positive_unate where the enabling edge is a rise, negative_unate
  where it is a fall.
- **Disable arc** (timing_type three_state_disable): the pin's edge that takes a driven output to
  disabled. The output is held by an ideal source at the rail opposite its driven level; the delay
  runs from the pin's crossing of the header's input delay threshold to the time the current the cell
  drives into that source has fallen to $disable_current_fraction of its value before the edge
  (kipin.measure.disable_delay). cell_rise is 0 -> Z and cell_fall 1 -> Z (Liberty's convention). Its
  timing_sense is positive_unate where the disabling edge is a rise, negative_unate where it is a fall.
- **The disable table is indexed by input transition alone.** The source that holds the output takes
  the place of a load, so no load enters the measurement: each table of a disable arc has one axis,
  index_1 the input transition (template kipin_delay_<n>, variable_1 input_net_transition). Its
  rise_transition (0 -> Z) and fall_transition (1 -> Z) are the transition of that current: the time
  between its crossings of the header's upper and lower slew thresholds, as fractions of its value
  before the edge, divided by slew_derate_from_library (kipin.measure.current_transition). OpenSTA
  warns of a delay arc without transitions (message 1210), so every delay arc carries them. Which
  tables each disable arc carries is read from the written library in the section "Timing arcs and
  senses".
- **Why $disable_current_fraction.** As config/kipin.toml [three_state] recorded it at commit 969ecd6,
  which set the fraction: with the delay ending at the header's 20 % (the lower slew threshold) the
  0 -> Z delays of einvp_1 came out negative from 0.08 ns on (the TE-gated nfet's saturation current
  is down to about a fifth when TE crosses 50 %); the fraction is the one of a
  $disable_current_percent change, the datasheet convention for the end of a disable.
