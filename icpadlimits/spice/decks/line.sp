* pi-section study: RC line models against a finely divided line at one driver and load ratio
* Rtr/R = ${rtr_ratio}, Cload/C = ${cload_ratio}, R = ${r_total} Ohm, C = ${c_total} F

Vin in 0 PWL(0 0 ${rise} 1)
${circuits}

.options reltol=${reltol}
.control
set num_threads=1
save ${vectors}
tran ${step} ${stop} 0 ${step}
write run.raw
.endc
.end
