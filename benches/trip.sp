* trip bench of brownout: vdd ramps from 0 V up to {vdd}, down to 1.2 V and up again, at 0.05 V/ms between
* 1.35 V and 1.71 V, where the comparator and the output's delay settle within a millivolt of the supply, and
* fast elsewhere, where only held_low is read
xdut vdd 0 pgood brownout
vdd vdd 0 pwl(0 0 10u 1.35 {10u + 0.36 / 50} 1.71 {110u + 0.36 / 50} {vdd} {1.11m + 0.36 / 50} {vdd}
+ {1.21m + 0.36 / 50} 1.71 {1.21m + 0.72 / 50} 1.35 {1.36m + 0.72 / 50} 1.2 {1.51m + 0.72 / 50} 1.35
+ {1.51m + 1.08 / 50} 1.71 {1.61m + 1.08 / 50} {vdd} {2.61m + 1.08 / 50} {vdd})

* steps of at most 50 us with the tighter tolerances; with 100 us steps, or a first ramp of 1 V/ms through the
* core's start, more of the mismatch runs left the physical solution, and with the default trtol of 7 more
* runs jumped off it at pgood's edges
.option reltol=1e-4 trtol=1

* held_low is also read on the first ramp alone, in steps of at most 12.5 ns: pgb's rise lifts pgood within a
* microsecond there, which the steps of the whole run pass over, and the figure moves by under 0.2% at 6.25 ns
.control
set wr_singlescale
set wr_vecnames
tran 1n 12u 0 12.5n
wrdata trip_ramp.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
tran 10u 24.5m 0 50u
wrdata trip.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
.endc
.end
