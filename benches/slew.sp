* slew bench of brownout: vdd rises to {vdd} in 10 us, settles, and falls to 0 V at 10 V/ms
xdut vdd 0 pgood brownout

* the run starts from 0 V, because at the full supply the operating point can land on the core's other
* equilibria (stopped, or ref near the rail) instead of the one that the start-up reaches
vdd vdd 0 pwl(0 0 10u {vdd} 300u {vdd} {300u + vdd / 1e4} 0 {320u + vdd / 1e4} 0)

* pgood drives the gate of a reset input, which also keeps the otherwise open node from ringing as vdd
* falls through the thresholds
cload pgood 0 10f

.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 1u 520u 0 2u
wrdata slew.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
.endc
.end
