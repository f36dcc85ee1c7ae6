* idle bench of lif_neuron: no input current, 0.2 s from rest; then the rest sweep, mem held through a closed
* switch by a DC source from 0 V to 0.42 V, whose current is the neuron's net current into mem. The sweep shares
* this run, and so its model load, because a run of its own cost more in CI than the sweep itself. Each point
* of the sweep costs about 30 ms under signoff's ngspice settings, so it steps by 5 mV; against 1 mV steps the
* rest figures moved by at most 0.006 pA. The transient's 200 us step counted the same spikes as a 50 us step
* and the same highest mem within 2 uV
xdut vdd 0 mem na k lif_neuron
vdd vdd 0 {vdd}
.ic v(mem)=0 v(k)=0

* the switch is open during the transient, where its 1e18 ohm leaks 0.2 aA at 0.2 V
vhold hold 0 0
vclose close 0 0
shold mem hold close 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e18

.control
set wr_singlescale
set wr_vecnames
tran 20u 200m 0 200u
wrdata idle.txt v(mem) v(na) v(k)
alter vclose dc = 1
dc vhold 0 0.42 5m
wrdata rest.txt v(na) i(vhold)
.endc
.end
