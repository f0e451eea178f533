* icpadlimits disable table: ${cell} at ${corner}, c2p_en to the driver's current falling, the pad held by a source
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
Vhold pad 0 PWL(0 0 1 0)
Xdut ${ports} ${cell}
${fixture}
.save v(c2p_en) i(vhold)
.control
set appendwrite
${runs}
.endc
.end
