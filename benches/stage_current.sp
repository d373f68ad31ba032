* stage_current: charge delivered by one cp_stage into a held output

.options klu

* plates driven in antiphase, 50 MHz
VPLA pla 0 pulse(0 {vdd} 1n 0.2n 0.2n 9.8n 20n)
VPLB plb 0 pulse({vdd} 0 1n 0.2n 0.2n 9.8n 20n)

* input from stage 1, output held as in a loaded stage 2
VIN in 0 {2*vdd}
VOUT out 0 {2*vdd+0.9}
XS in out a b pla plb 0 cp_stage

.ic v(a)={2*vdd} v(b)={3*vdd}

.control
set num_threads=1
save i(vout) i(vin)
tran 20p 201n
meas tran iout avg i(vout) from=121n to=201n
meas tran iin avg i(vin) from=121n to=201n
let iout_ua = iout * 1e6
let iin_ua = -iin * 1e6
print iout_ua iin_ua
.endc
