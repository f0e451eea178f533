* icpadlimits input table: ${cell} at ${corner}, pad to p2c with the driver off and the pad driven by a ramp
${models}
.include "${netlist}"
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 gmin=1e-11
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
Vc2p c2p 0 0
Vc2p_en c2p_en 0 0
Vpad pad 0 PWL(0 0 1 0)
Xdut ${ports} ${cell}
Cload p2c 0 20f
.save v(pad) v(p2c)
.control
set appendwrite
${runs}
.endc
.end
