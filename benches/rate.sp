* rate bench of lif_neuron: 1 pA and 10 pA into mem from rest
.param iin=1p
xdut vdd 0 mem na k lif_neuron
vdd vdd 0 {vdd}
iin 0 mem pwl(0 0 1u {iin})
.ic v(mem)=0 v(k)=0

.control
set wr_singlescale
set wr_vecnames
tran 20u 500m 0 50u
wrdata rate_1p.txt v(mem) v(na) v(k) i(vdd)
alterparam iin=10p
reset
tran 20u 500m 0 50u
wrdata rate_10p.txt v(mem) v(na) v(k) i(vdd)
.endc
.end
