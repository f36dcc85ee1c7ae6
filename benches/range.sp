* input-range bench of lif_neuron, a study outside CI: 10, 30, 50, 100 and 300 pA into mem from rest, 200 ms each,
* to find the largest input after which the reset still brings mem back and the neuron fires again
.param iin=10p
xdut vdd 0 mem na k lif_neuron
vdd vdd 0 {vdd}
iin 0 mem pwl(0 0 1u {iin})
.ic v(mem)=0 v(k)=0

.control
set wr_singlescale
set wr_vecnames
tran 5u 200m 0 20u
wrdata range_10p.txt v(mem) v(na)
alterparam iin=30p
reset
tran 5u 200m 0 20u
wrdata range_30p.txt v(mem) v(na)
alterparam iin=50p
reset
tran 5u 200m 0 20u
wrdata range_50p.txt v(mem) v(na)
alterparam iin=100p
reset
tran 5u 200m 0 20u
wrdata range_100p.txt v(mem) v(na)
alterparam iin=300p
reset
tran 5u 200m 0 20u
wrdata range_300p.txt v(mem) v(na)
.endc
.end
