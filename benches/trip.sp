* trip bench of brownout: vdd ramps from 0 V to {vdd}, down to 1.2 V and up again, at 0.05 V/ms so that
* the comparator and the output's delay settle within a few millivolts of the supply
xdut vdd 0 pgood brownout
vdd vdd 0 pwl(0 0 36m {vdd} 40m {vdd} 52m 1.2 64m {vdd} 66m {vdd})

* with steps of up to 100 us, some mismatch samples jumped within one step to a state with nets kilovolts
* outside the rails, where the kit's res_xhigh_po model turns its resistance negative, or stopped on a step
* too small; the tighter tolerance and the 50 us step ran all 155 samples of the schematic clean
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 10u 66m 0 50u
wrdata trip.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
.endc
.end
