* powerup bench of brownout: vdd ramps from 0 V to {vdd} in 10 us, 36 ms and 1 s, each run held for 20 ms
xdut vdd 0 pgood brownout
.csparam top = {vdd}
vdd vdd 0 pwl(0 0 10u {vdd} 20.01m {vdd})
cload pgood 0 10f

.option reltol=1e-4

* each ramp is a run of its own from 0 V, with steps of 2.5 mV of the supply on the 36 ms ramp and 3.6 mV on
* the 1 s ramp
.control
set wr_singlescale
set wr_vecnames
tran 1u 20.01m 0 50u
wrdata powerup_10us.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
alter @vdd[pwl] = [ 0 0 36m $&top 56m $&top ]
tran 10u 56m 0 50u
wrdata powerup_36ms.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
alter @vdd[pwl] = [ 0 0 1 $&top 1.02 $&top ]
tran 10u 1.02 0 2m
wrdata powerup_1s.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
.endc
.end
