* ${cell} at ${corner}, DC currents with c2p high and the pad unloaded, on ${which}
${models}
.include "${netlist}"
.temp ${temp}
* Gmin is lowered so that the supply current is the devices' own leakage, not ngspice's shunts.
.options gmin=1e-15
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
Vc2p c2p 0 ${vdd}
Xdut ${ports} ${cell}
.control
op
let iovdd_current = -i(viovdd)
let pad_level = v(pad)
print iovdd_current pad_level
.endc
.end
