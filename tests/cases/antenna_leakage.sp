* Reverse leakage at ${bias} V of the kit's antenna diodes and of their copies
${models}
${copies}
.temp ${temp}
* Gmin is lowered so that each figure is the diode's own leakage, not ngspice's 1 pS shunt.
.options gmin=1e-15
Vkit_n kit_n 0 ${bias}
Vcopy_n copy_n 0 ${bias}
Vkit_p 0 kit_p ${bias}
Vcopy_p 0 copy_p ${bias}
Xkit_n 0 kit_n dantenna ${geometry}
Xcopy_n 0 copy_n dantenna_icpad ${geometry}
Xkit_p kit_p 0 dpantenna ${geometry}
Xcopy_p copy_p 0 dpantenna_icpad ${geometry}
.control
op
let leak_kit_n = -i(vkit_n)
let leak_copy_n = -i(vcopy_n)
let leak_kit_p = -i(vkit_p)
let leak_copy_p = -i(vcopy_p)
print leak_kit_n leak_copy_n leak_kit_p leak_copy_p
.endc
.end
