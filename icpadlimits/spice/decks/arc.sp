* icpadlimits arc table: ${cell} at ${corner}, c2p to pad, one plot a point of the table
${models}
.include "${netlist}"
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 gmin=1e-11
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
Vc2p c2p 0 PWL(0 0 1 0)
Xdut ${ports} ${cell}
${fixture}
Cload pad 0 1p
.save v(pad) v(c2p)
.control
set appendwrite
${runs}
.endc
.end
