"""Kipin: pin capacitance and timing of sky130 standard cells, measured with ngspice."""
