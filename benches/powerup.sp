* powerup bench of brownout: vdd ramps from 0 V to {vdd} in 10 us and in 36 ms, each run held for 20 ms; the
* ramp of 1 s is the powerup_slow bench
xdut vdd 0 pgood brownout
.csparam top = {vdd}
vdd vdd 0 pwl(0 0 10u {vdd} 20.01m {vdd})
cload pgood 0 10f

.option reltol=1e-4

* each ramp is a run of its own from 0 V, with steps of 2.5 mV of the supply on the 36 ms ramp; the 10 us ramp
* is also run alone in steps of at most 25 ns for held_low, as in the trip bench
.control
set wr_singlescale
set wr_vecnames
tran 1n 12u 0 25n
wrdata powerup_10us_ramp.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
tran 1u 20.01m 0 50u
wrdata powerup_10us.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
alter @vdd[pwl] = [ 0 0 36m $&top 56m $&top ]
tran 10u 56m 0 50u
wrdata powerup_36ms.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
.endc
.end
