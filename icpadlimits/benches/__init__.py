"""signoff's benches: playback, untimed arcs, pad capacitance, timed paths, mapping and the kit median."""
