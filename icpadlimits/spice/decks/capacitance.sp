* icpadlimits pin capacitance: ${cell} at ${corner}, ${pin} ramped through a source, charge over swing
${models}
.include "${netlist}"
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
Vpin ${pin} 0 PWL(0 0 5n 0 5.5n ${vdd} 25n ${vdd} 25.5n 0 45n 0)
Xdut ${ports} ${cell}
${fixture}
Cload pad 0 1p
.control
tran 20p 45n 0 20p
meas tran charge_rise integ i(vpin) from=4.5n to=24.5n
meas tran charge_fall integ i(vpin) from=24.5n to=44.5n
.endc
.end
