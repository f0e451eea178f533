"""The wire method: resistance and limits, segments, the wired netlist, pi sections and currents."""
