* powerup_slow bench of brownout: vdd ramps from 0 V to {vdd} in 1 s and holds for 20 ms; a bench of its own, so
* that a run that ngspice breaks on this ramp leaves the figures of the faster ramps standing
xdut vdd 0 pgood brownout
vdd vdd 0 pwl(0 0 1 {vdd} 1.02 {vdd})
cload pgood 0 10f

* with the default trtol of 7 the run jumped off the physical solution at ff_cold while the core started
.option reltol=1e-4 trtol=1

* steps of 3.6 mV of the supply
.control
set wr_singlescale
set wr_vecnames
tran 10u 1.02 0 2m
wrdata powerup_1s.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
.endc
.end
