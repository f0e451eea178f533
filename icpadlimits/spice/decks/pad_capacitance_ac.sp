* icpadlimits pad capacitance, second simulation: ${cell} at ${corner}, driver off, small-signal capacitance at DC bias points
* Each bias point runs one AC point at ${frequency} Hz and prints cap_K = -Im(i(vpad)) / (2 pi f) for a 1 V AC drive.
${models}
.include "${netlist}"
.temp ${temp}
.options reltol=1e-4 abstol=1e-15
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Viovdd iovdd 0 ${iovdd}
Viovss iovss 0 0
Vc2p c2p 0 ${c2p}
Vc2p_en c2p_en 0 0
Vpad pad 0 DC 0 AC 1
Xdut ${ports} ${cell}
${fixture}
.control
${points}
.endc
.end
