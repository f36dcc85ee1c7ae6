* linearity bench of lif_neuron: time to the first spike from rest at 0.1, 0.3, 1, 3 and 10 pA; the 0.1 pA run
* lasts a fixed 1.5 s, past the first spike at every corner where the net leakage lets the neuron fire at all
.param iin=0.1p
xdut vdd 0 mem na k lif_neuron
vdd vdd 0 {vdd}
iin 0 mem pwl(0 0 1u {iin})
.ic v(mem)=0 v(k)=0

.control
set wr_singlescale
set wr_vecnames
tran 100u 1500m 0 200u
wrdata lin_0p1.txt v(na)
alterparam iin=0.3p
reset
tran 100u 600m 0 200u
wrdata lin_0p3.txt v(na)
alterparam iin=1p
reset
tran 50u 200m 0 100u
wrdata lin_1p.txt v(na)
alterparam iin=3p
reset
tran 20u 60m 0 20u
wrdata lin_3p.txt v(na)
alterparam iin=10p
reset
tran 10u 20m 0 10u
wrdata lin_10p.txt v(na)
.endc
.end
