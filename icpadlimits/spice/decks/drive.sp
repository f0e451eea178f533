* icpadlimits drive current: ${cell} at ${corner}, the pad held 0.4 V from the rail it is driven to, then at the other rail
* ngspice gives a source's current into its plus terminal, so current that the pad sinks reads negative.
${models}
.include "${netlist}"
.temp ${temp}
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
Vc2p c2p 0 0
Vpad pad 0 0.4
Xdut ${ports} ${cell}
${fixture}
.control
op
let drive_low_sink = -i(vpad)
print drive_low_sink
alter vc2p ${vdd}
alter vpad ${pad_high}
op
let drive_high_source = i(vpad)
print drive_high_source
alter vpad 0
op
let drive_high_short = i(vpad)
print drive_high_short
alter vc2p 0
alter vpad ${iovdd}
op
let drive_low_short = -i(vpad)
print drive_low_short
.endc
.end
