* idle bench of lif_neuron: no input current, 0.2 s from rest
xdut vdd 0 mem na k lif_neuron
vdd vdd 0 {vdd}
.ic v(mem)=0 v(k)=0

.control
set wr_singlescale
set wr_vecnames
tran 20u 200m 0 50u
wrdata idle.txt v(mem) v(na) v(k)
.endc
.end
