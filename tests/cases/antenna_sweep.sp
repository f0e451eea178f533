* The kit's dantenna and its copy swept side by side from forward to reverse bias
${models}
${copies}
.temp ${temp}
Vbias bias 0 0
Vkit bias kit 0
Vcopy bias copy 0
Xkit 0 kit dantenna ${geometry}
Xcopy 0 copy dantenna_icpad ${geometry}
.control
dc Vbias -0.8 3.6 0.01
wrdata sweep.txt i(vkit) i(vcopy)
.endc
.end
