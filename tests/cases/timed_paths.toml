# The fixed cases of the timed-path bench (python -m icpadlimits.benches.paths). Each configuration times the
# kinds below through every pad of its library that has the kind's pins. Wires are drawn at the
# minimum width of Metal2 and Metal3. Slews are 10% to 90% at the pad and in the stdcell library's
# own thresholds at a stdcell input port.

# A stdcell drives c2p, and the pad drives a light and a heavier board load.
[out]
driver = "sg13g2_buf_4"
input_slew_ns = 0.1
wires = [{layer = "Metal2", width_um = 0.2, length_um = 500}, {layer = "Metal3", width_um = 0.2, length_um = 2000}]
loads_pf = [2.0, 5.0]
max_capacitance_shares = [0.9]

# The same into c2p_en of a three-state pad, with c2p held at the level that the pad goes to.
[enable]
driver = "sg13g2_buf_4"
input_slew_ns = 0.1
wires = [{layer = "Metal2", width_um = 0.2, length_um = 500}, {layer = "Metal3", width_um = 0.2, length_um = 2000}]
loads_pf = [2.0, 5.0]
max_capacitance_shares = [0.9]

# A board edge on the pad of a bidirectional pad, p2c through a wire into a stdcell. The edge is the
# first point of the pad-to-p2c index, because on slower edges a rising p2c crosses 50% before the pad
# does, and a relative error of an arrival near zero says nothing.
[in]
receiver = "sg13g2_buf_1"
pad_slew_ns = 0.12
wires = [{layer = "Metal2", width_um = 0.2, length_um = 1000}]
receiver_load_pf = 0.01
