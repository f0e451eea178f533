* icpadlimits pad capacitance: ${cell} at ${corner}, driver off, the pad ramped through a source, charge over swing
* The pad rises from 0 to iovdd in 1 ns at 1 ns and falls back in 1 ns at 7 ns. Each window
* starts 0.5 ns before its edge and ends 0.5 ns before the next one, 4.5 ns after its ramp.
${models}
.include "${netlist}"
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
Vc2p c2p 0 ${c2p}
Vc2p_en c2p_en 0 0
Vpad pad 0 PWL(0 0 1n 0 2n ${iovdd} 7n ${iovdd} 8n 0 13n 0)
Xdut ${ports} ${cell}
${fixture}
.control
tran 20p 13n 0 20p
meas tran charge_rise integ i(vpad) from=0.5n to=6.5n
meas tran charge_fall integ i(vpad) from=6.5n to=12.5n
.endc
.end
