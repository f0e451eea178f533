"""Wire resistance, current limits, segments and the wired netlist."""
