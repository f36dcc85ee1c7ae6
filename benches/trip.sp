* trip bench of brownout: vdd ramps from 0 V to {vdd}, down to 1.2 V and up again, at 0.05 V/ms so that
* the comparator and the output's delay settle within a few millivolts of the supply
xdut vdd 0 pgood brownout
vdd vdd 0 pwl(0 0 36m {vdd} 40m {vdd} 52m 1.2 64m {vdd} 66m {vdd})

.control
set wr_singlescale
set wr_vecnames
tran 10u 66m 0 100u
wrdata trip.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
.endc
.end
