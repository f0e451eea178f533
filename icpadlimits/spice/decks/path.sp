* icpadlimits timed path: ${path} at ${corner}, one copy of the path a edge at its end
${models}
.include "${stdcells}"
.include "${netlist}"
.temp ${temp}
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 gmin=1e-11
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
${copies}
.control
tran ${step} ${stop} 0 ${step}
write run.raw ${saved}
.endc
.end
