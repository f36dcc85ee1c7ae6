* slew bench of brownout: from its working point at {vdd}, vdd falls to 0 V at 10 V/ms
xdut vdd 0 pgood brownout
vdd vdd 0 pwl(0 {vdd} 20u {vdd} {20u + vdd / 1e4} 0 {40u + vdd / 1e4} 0)
cload pgood 0 10f

* the operating point starts from the working point at tt, so that ngspice settles on the running core and
* not on its stopped or saturated states
.nodeset v(xdut.a)=0.64 v(xdut.b)=0.64 v(xdut.e2)=0.585 v(xdut.ref)=0.738 v(xdut.pg)=1.04 v(xdut.d1)=1.17
.nodeset v(xdut.t)=0.2 v(xdut.c1)=1.28 v(xdut.ct)=0.24 v(xdut.c)=0.24 v(xdut.o)=1.8 v(xdut.pgb)=0 v(pgood)=1.8
.nodeset v(xdut.kr)=0 v(xdut.kp)=0 v(xdut.kz)=0 v(xdut.tap)=0.9 v(xdut.s1)=0.064

.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 1u 250u 0 2u
wrdata slew.txt v(vdd) v(pgood) v(xdut.ref) i(vdd)
.endc
.end
