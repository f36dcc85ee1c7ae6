* fast bench of brownout: vdd rises to {vdd} in 10 us, settles, falls to 0 V at 30 V/ms and rises back at
* 3.6 V/ms, for the trip on a fast fall and the ready delay after the tap passes ref
xdut vdd 0 pgood brownout
vdd vdd 0 pwl(0 0 10u {vdd} 300u {vdd} {300u + vdd / 3e4} 0 {320u + vdd / 3e4} 0
+ {320u + vdd / 3e4 + vdd / 3.6e3} {vdd})
cload pgood 0 10f

.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 1u 1.1m 0 2u
wrdata fast.txt v(vdd) v(pgood) v(xdut.ref) i(vdd) v(xdut.tap)
.endc
.end
