* recover bench of brownout: vdd rises to {vdd} in 10 us, and once pgood is high the core is stopped for
* 5 us; it must restart
xdut vdd 0 pgood brownout
vdd vdd 0 pwl(0 0 10u {vdd} 2m {vdd})
cload pgood 0 10f

* a switch ties pg, the gates of the core's mirrors, to vdd from 500 us to 505 us
vkick kick 0 pwl(0 0 500u 0 500.1u 1 505u 1 505.1u 0)
skick vdd xdut.pg kick 0 kickswitch
.model kickswitch sw(vt=0.5 vh=0.1 ron=1k roff=1e16)

.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 1u 2m 0 5u
wrdata recover.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
.endc
.end
