* icpadlimits enable table: ${cell} at ${corner}, c2p_en to pad, two transients a point, each edge from its own operating
* point with the pad held at the other rail until just before the edge
${models}
.include "${netlist}"
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 gmin=1e-11
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
Vc2p c2p 0 PWL(0 0 1 0)
Vc2p_en c2p_en 0 PWL(0 0 1 0)
Vhold_on hold_on 0 PWL(0 0 1 0)
Vhold_to hold_to 0 PWL(0 0 1 0)
Bhold pad 0 I = v(hold_on) * (v(pad) - v(hold_to)) / ${hold_ohms}
Xdut ${ports} ${cell}
${fixture}
Cload pad 0 1p
.save v(pad) v(c2p_en)
.control
set appendwrite
${runs}
.endc
.end
