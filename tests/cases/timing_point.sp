* One c2p-to-pad timing point of an output pad, written apart from icpadlimits/spice/decks/arc.sp:
* the committed driver waveform as a piecewise-linear input, default solver settings and .meas lines.
${models}
.include "${netlist}"
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
Vc2p c2p 0 PWL(${c2p_points})
Xdut vss vdd iovss iovdd c2p pad ${cell}
Cext pad 0 ${load}
.tran 5p ${stop}
.meas tran delay_rise trig v(c2p) val=${vdd_half} rise=1 targ v(pad) val=${iovdd_half} rise=1
.meas tran transition_rise trig v(pad) val=${iovdd_low} rise=1 targ v(pad) val=${iovdd_high} rise=1
.meas tran delay_fall trig v(c2p) val=${vdd_half} fall=1 targ v(pad) val=${iovdd_half} fall=1
.meas tran transition_fall trig v(pad) val=${iovdd_high} fall=1 targ v(pad) val=${iovdd_low} fall=1
.end
