"""The stages: toggle runs, arc tables, pins, pad capacitance, figures and the max_capacitance search."""
