* hold bench of lif_neuron, a study outside CI: no input for 2 s with mem starting at vstart (V_sw/2 of the
* corner, given with --at vstart=...), to see whether the neuron settles to its rest point or fires by itself
.param vstart=0.1
xdut vdd 0 mem na k lif_neuron
vdd vdd 0 {vdd}
.ic v(mem)={vstart} v(k)=0

.control
set wr_singlescale
set wr_vecnames
tran 100u 2 0 500u
wrdata hold.txt v(mem) v(na)
.endc
.end
