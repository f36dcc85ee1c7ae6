Leaky integrate-and-fire neuron
===============================

The neuron follows section II and Fig. 1 of "Tunneling-based CMOS Floating Gate Synapse for Low Power Spike Timing Dependent Plasticity", with a reset and a refractory stage built for the skewed corners of the kit. The membrane capacitor C_mem integrates the input current on mem until the first inverter switches and na falls. M_Na then pulls mem to the rail through M_Nk, a chain of three inverters passes the spike on to M_p2, which charges k to the rail, and M_K resets mem while k turns M_Nk off. After the spike, k discharges through M_ST, a diode-connected replica of M_K, so M_K holds mem for the refractory period and releases it when its current falls to the input.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 0.4 V rail
   * - vss
     - ground
     - substrate and ground
   * - mem
     - input
     - membrane node, driven by the synapse current
   * - na
     - output
     - first inverter output, low during a spike
   * - k
     - output
     - potassium gate, high during reset and refractory period

Devices
-------

The sizes below are those that ``dielectric-sizer size spec/lif_neuron.toml`` chose for this version. A stack of n units is n equal devices in series with one gate, and M_p2's units are separate single gates in parallel.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size (um)
     - Nets (d g s b, or top bottom)
     - Role
   * - C_mem
     - cap_mim_m3_1
     - 8.645 x 8.645
     - mem vss
     - membrane capacitor, stacked over C_k
   * - M_p1
     - pfet_01v8_lvt
     - 2.52 / 3.585
     - na mem vdd vdd
     - first inverter
   * - M_n1
     - nfet_01v8
     - 2.52 / 0.5
     - na mem vss vss
     - first inverter
   * - M_Nk
     - pfet_01v8
     - 2 x 1.0 / 0.5
     - ns k vdd vdd
     - cuts M_Na off as k rises, so the reset is not ratioed
   * - M_Na
     - pfet_01v8
     - 2 x 1.0 / 0.5
     - mem na ns vdd
     - sodium feedback
   * - M_yp
     - pfet_01v8
     - 0.42 / 0.35
     - y na vdd vdd
     - spike buffer, y follows na inverted at a low threshold
   * - M_yn
     - nfet_01v8
     - 5.0 / 0.15
     - y na vss vss
     - spike buffer
   * - M_zp
     - pfet_01v8_lvt
     - 0.42 / 4
     - z y vdd vdd
     - spike buffer, z low during a spike
   * - M_zn
     - nfet_01v8
     - 1.0 / 0.5
     - z y vss vss
     - spike buffer
   * - M_bp
     - pfet_01v8_lvt
     - 0.42 / 8
     - nb z vdd vdd
     - spike buffer, nb at the rail during a spike
   * - M_bn
     - nfet_01v8
     - 1.0 / 0.5
     - nb z vss vss
     - spike buffer, holds nb at 0 V at rest
   * - M_p2
     - pfet_01v8
     - 1 x 0.42 / 0.35
     - k z nb k
     - charges k from nb during a spike, its well on k
   * - M_ST
     - nfet_01v8
     - 21 x 0.42 / 4 (stack)
     - k k kd vss
     - replica of M_K that discharges k
   * - M_n2
     - nfet_01v8
     - 0.42 / 0.5
     - kd na vss vss
     - opens the discharge of k during a spike
   * - M_K
     - nfet_01v8
     - 2 x 0.42 / 4 (stack)
     - mem k vss vss
     - potassium reset
   * - M_C
     - nfet_01v8
     - 2 x 0.42 / 4 (stack)
     - vdd mem mem vss
     - compensator, a copy of M_K held off from vdd to mem
   * - M_J
     - pfet_01v8
     - 2.52 / 0.5
     - mem vdd vdd vdd
     - held off; its drain junction feeds back part of M_K's leakage at 70 C
   * - C_k
     - pfet_01v8
     - 8.845 / 8.845
     - k vdd k k
     - capacitance of k, a plate in accumulation under C_mem (gate on vdd, diffusion and well on k)

Topology
--------

The earlier version charged k through M_p2 from vdd with its gate on na and reset mem by M_K against M_Na. Both failed at the skewed corners, where the kit moves the pfets furthest. At sf and 0 C, M_p2 charged k at about 0.35 mV/ms and the neuron stayed in its first spike. At fs and 70 C the refractory period fell below 10 ms, and with mismatch one sample latched. The present topology changes three things.

The reset is not ratioed. M_Nk, a pfet in series with M_Na and gated by k, turns the sodium feedback off as k rises, so M_K only has to sink the input. Mem is held low as long as I_K(V_k) > I_in.

k is charged from a buffered copy of the spike. The chain na to y to z to nb gives z at 0 V and nb at the rail during a spike, and z at the rail and nb at 0 V at rest. M_p2 runs from nb to k with its gate on z, so at rest it is off with its source at 0 V, and no current from vdd reaches k through it. During a spike its gate-source voltage is the full rail, and its well on k forward biases its source junction by V_DD - V_k, which lowers its threshold by about (n - 1)(V_DD - V_k). A regular pfet_01v8 of 0.42/0.35 carries 1.1 pA at 0.4 V at sf and 0 C by the device tables, and several times that with the forward-biased well. k then reaches about the rail within the spike at every corner. The design must not rely on the junction current itself, because the parasitic vertical pnp from that source to the substrate is not modelled. M_yn is wide and short so that y rises only once na is well below V_DD/2, and the nfets of z and nb are 1/0.5, because at the fs corner an nfet of 0.15 um length carries four times less than one of 0.5 um.

The refractory period is set by k's decay from the rail. With M_n2 on after the spike, the replica M_ST carries the whole discharge of C_k, and in weak inversion M_K carries a I_ST(V_k), with a = (W/L)_K / (W/L)_ST. The discharge C_k dV_k/dt = -I_ST gives I_ST(t) = n U_T C_k / (t + t_0), so mem is released when a n U_T C_k / t = I_in, and

    t_ref = a n U_T C_k / I_in (1 - I_in / I_K(V_DD)).

The threshold and I_0 of the unit device cancel, which leaves n U_T (from 31 mV at 0 C to 38 mV at 70 C) and the last factor. That factor is where the slow-nfet corners lose margin. At fs and 0 C a stack of three units of 0.42/4 carries about 3 times the 10 pA input with k at the rail, so the decay starts close to its end and follows M_K's mismatch. The tool therefore limits M_K's stack to where M_K, with k at the rail and mem at V_sw, carries at least 4 times the 10 pA input at fs_cold and ss_cold (reset_strength), and sizes the replica for a refractory period of 14 ms at those corners and at the locked ones, which leaves room for three standard deviations of mismatch.

At power-up C_k lifts k with the rail, so the neuron starts as it does after a spike: M_K holds mem until k has decayed, and the first t_int after power-up is longer by up to the refractory period of its input. The figures of t_int and the ratio hold from rest, with mem and k at 0 V.

C_k is the one MOS plate under C_mem, a pfet_01v8 in accumulation whose gate, diffusion and well reach 0.1 um past C_mem's capm on every side. It gives about 0.7 pF at no area beyond C_mem's own, so a replica of 21 units gives the refractory period. The compensator M_C, a copy of M_K's stack from vdd to mem with its gate on mem, returns part of M_K's off current at the hot corners. Its source sits on mem, so the body effect cuts its current as mem rises, and it returns far less than a copy with its source on ground would, but without it the ratio at sf and 70 C rose from 10.8 to 12.0 in the schematic trials.

At rest the chain draws the off current of M_n1, M_yp, M_zn and M_bp, which the tool reports as static_pa at every corner. It is about 0.6 pA at tt, 50 pA at ff_hot and 150 pA at fs and 70 C, where the lvt pfets leak most.

Design equations
----------------

Each transistor follows the EKV form fitted to the device tables, which in weak inversion is I = I_0 (W/L) exp((V_GS - V_T + sigma V_DS)/(n U_T)) (1 - exp(-V_DS/U_T)). A source above the body raises the threshold by (n - 1) V_SB. The first inverter switches where its two currents are equal with na at VDD/2. With equal slope factors this is V_sw = (V_DD + V_Tn - \|V_Tp\| + n U_T ln(I_0p (W/L)_p / (I_0n (W/L)_n))) / 2, and the tool solves the general case numerically.

In weak inversion the current of the first inverter at V_sw is I_sw = sqrt(I_0n (W/L)_n I_0p (W/L)_p) exp((V_DD - V_Tn - \|V_Tp\|)/(2 n U_T)) for equal slope factors, so scaling both widths by s raises I_sw by s and leaves V_sw where it was. At 10 pA, mem rises by n U_T about every 0.84 ms, and na must move about 3 fC in that time to follow it, which takes about 3.6 pA. A weaker inverter delays the spike at 10 pA by a fixed lag and pulls the ratio down at the slow and cold corners. The tool therefore scales the two widths until I_sw reaches 4 pA at ss_cold and sf at 0 C, each also on a 0.38 V rail, and sets the length of M_p1 for V_sw of 0.25 V at tt. With V_sw at 0.21 V no lvt length of up to 16 um balanced an M_n1 wider than 0.42 um, so the threshold was raised to 0.25 V. The larger gates on mem enter C_par through the measured node capacitance, and C_mem shrinks to keep t_int.

The integration time is close to (C_mem + C_par) V_sw / (I_in + I_leak). The tool integrates mem, na and k with node capacitances measured by an ngspice AC analysis of the netlist (after extraction, of the extracted netlist), so t_int includes the onset of M_Na, the leakage on mem at each voltage of the ramp, and the lag of na behind mem. That lag made t_int at 10 pA about 1.1 ms longer than a tenth of t_int at 1 pA at ss_cold with the earlier 0.42/1 M_n1, and is about 0.4 ms with the present first inverter.

The integration ratio r = t_int(1 pA) / t_int(10 pA) equals (10 + d)/(1 + d) for a net leakage d into mem in pA, so the window of 8 to 12 allows d from -0.18 to +0.29 pA, and the quiet row bounds it to about +0.1 pA. M_K's off current grows with the process corner, while the drain junctions grow with temperature alone. M_J adds a p+ junction on mem that takes back part of M_K's leakage at ff_hot without raising mem at ss_hot or the cold corners. The tool holds d inside -0.14 to +0.08 pA at four points of the ramp at every corner, because the fitted model reads the off current of the reset stack 10 to 12% low at 70 C. It also reports, from the netlist it is given (the extracted one after layout), the mean of d over the ramp and the largest d from V_sw/2 to 0.9 V_sw at every corner, and lists a corner where the mean leaves the window or that largest d is not negative among the rows it expects to miss.

The tool integrates mem, na and k, with the chain taken as static (its nodes settle in microseconds), M_Na and M_Nk combined as two devices in series, M_p2's well on k in its threshold, and M_C's source on mem. The measured refractory figure also holds the width of the spike and the slower second integration while M_K's current decays, so the tool takes the refractory period from the integrated interval between the first two spikes, and reports k's peak and t_ref from the equation above beside it.

Sizing
------

M_ST and M_C must use the unit device of M_K (type, W, L, fingers and units), and M_C must have M_K's stack. The spec reader refuses any other. A replica built from 0.42/20 units against 0.42/4 units spread 80 times over the corners, because the two lengths have different thresholds and temperature slopes. The tool scales the widths of M_n1 and M_p1 together for 4 pA at V_sw at the drive corners (ss_cold, ss_cold_038, sf_cold and sf_cold_038) and sets the length of M_p1 for V_sw of 0.25 V at tt. It then sets the fewest M_K units, with M_C following, and the width of M_J for the leakage budget, stopping before a unit that would take M_K below the reset strength. It sets the side of C_mem for t_int of 45 ms at 1 pA at tt and C_k's sides from it, the fewest M_p2 units for a second spike at 1 pA within 0.3 s at every corner and drive corner, and the fewest M_ST units for 17 ms of refractory period at every corner and refractory corner (fs_cold, ss_cold and fs_cold_038). At fs and 0 C on a 0.38 V rail M_K carries only about 3 times the 10 pA input with k at the rail, so the margin there comes from the replica ratio, while M_K keeps the 2 units that hold the leakage at sf and 70 C. The model reads that corner about 1.7 ms low and mismatch spreads it by about 2.9 ms, so 17 ms puts the simulated period about three standard deviations above the 10 ms limit, which takes M_ST from 14 to 21 units (section Crossings). It sizes at the five locked corners and those named corners, lays the block out to find its area, and after extraction predicts every row at every corner of the neuron's configuration, printing each row it predicts to miss.

Measured figures
----------------

All figures are from the extracted netlist, in the whole ``signoff run signoff/lif_neuron.toml`` (signoff 1.6c) of this version, with 21 units of M_ST and the rest sweep in the idle bench. The mismatch rows ran 30 fixed seeds at each of the five locked corners.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - quiet, spikes in 0.2 s (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - fires_1p, spikes in 0.5 s (at least 2)
     - 2
     - 2
     - 3
     - 2
     - 3
   * - fires_10p, spikes in 0.5 s (at least 2)
     - 16
     - 16
     - 18
     - 17
     - 17
   * - refractory period (at least 10 ms)
     - 28.41
     - 36.32
     - 23.55
     - 28.03
     - 24.95
   * - integration ratio (8 to 12)
     - 9.93
     - 9.20
     - 9.91
     - 9.89
     - 11.32
   * - prediction error of t_int (at most 25%)
     - 0.85
     - 0.89
     - 7.24
     - 1.29
     - 8.70
   * - net current into mem above V_sw/2 (own row, at most 0 pA)
     - -0.0084
     - +0.0000
     - -0.0313
     - -0.0024
     - -0.1719
   * - linearity error, 0.1 to 10 pA (stretch, at most 10%)
     - 6.1
     - 8.7
     - 51.9
     - 1.5
     - 100.0
   * - energy per spike at 1 pA (stretch, at most 50 fJ)
     - 1381
     - 116
     - 2389
     - 1081
     - 22626

The skewed corners and fs at 0 C on a 0.38 V rail:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - fs_cold_038
   * - quiet, spikes in 0.2 s (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - fires_1p, spikes in 0.5 s (at least 2)
     - 2
     - 3
     - 2
     - 3
     - 2
   * - fires_10p, spikes in 0.5 s (at least 2)
     - 13
     - 19
     - 17
     - 17
     - 20
   * - refractory period (at least 10 ms)
     - 61.04
     - 25.07
     - 23.39
     - 22.61
     - 20.16
   * - integration ratio (8 to 12)
     - 8.89
     - 11.24
     - 9.91
     - 9.79
     - 9.90
   * - prediction error of t_int (at most 25%)
     - 3.95
     - 7.86
     - 0.36
     - 7.17
     - 0.46
   * - net current into mem above V_sw/2 (own row, at most 0 pA)
     - -0.0024
     - -0.1690
     - -0.0002
     - -0.0065
     - -0.0002
   * - linearity error, 0.1 to 10 pA (stretch, at most 10%)
     - 12.5
     - 100.0
     - 0.9
     - 3.9
     - 1.0
   * - energy per spike at 1 pA (stretch, at most 50 fJ)
     - 133
     - 3311
     - 1461
     - 28374
     - 1149

The passive crossings:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_rclow
     - ss_hot_rclow
     - ff_cold_rchigh
     - ff_hot_rchigh
     - sf_cold_rclow
   * - quiet, spikes in 0.2 s (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - fires_1p, spikes in 0.5 s (at least 2)
     - 2
     - 3
     - 2
     - 3
     - 2
   * - fires_10p, spikes in 0.5 s (at least 2)
     - 17
     - 19
     - 16
     - 16
     - 14
   * - refractory period (at least 10 ms)
     - 35.38
     - 23.02
     - 29.13
     - 25.80
     - 59.91
   * - integration ratio (8 to 12)
     - 9.12
     - 9.90
     - 9.91
     - 11.32
     - 8.84
   * - prediction error of t_int (at most 25%)
     - 1.02
     - 7.35
     - 1.19
     - 8.57
     - 4.03
   * - net current into mem above V_sw/2 (own row, at most 0 pA)
     - +0.0000
     - -0.0313
     - -0.0024
     - -0.1719
     - -0.0024
   * - linearity error, 0.1 to 10 pA (stretch, at most 10%)
     - 9.6
     - 52.0
     - 1.6
     - 100.0
     - 13.1
   * - energy per spike at 1 pA (stretch, at most 50 fJ)
     - 109
     - 2130
     - 1197
     - 25528
     - 128

The supply crossings that are corners of the configuration:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_038
     - ss_cold_042
     - ff_hot_038
     - ff_hot_042
     - sf_cold_038
   * - quiet, spikes in 0.2 s (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - fires_1p, spikes in 0.5 s (at least 2)
     - 2
     - 2
     - 3
     - 3
     - 2
   * - fires_10p, spikes in 0.5 s (at least 2)
     - 16
     - 16
     - 17
     - 16
     - 10
   * - refractory period (at least 10 ms)
     - 43.80
     - 33.01
     - 23.79
     - 26.82
     - 89.73
   * - integration ratio (8 to 12)
     - 9.06
     - 9.31
     - 11.28
     - 11.34
     - 8.70
   * - prediction error of t_int (at most 25%)
     - 1.02
     - 0.79
     - 8.70
     - 8.70
     - 4.22
   * - net current into mem above V_sw/2 (own row, at most 0 pA)
     - -0.0000
     - -0.0000
     - -0.1679
     - -0.1749
     - -0.0022
   * - linearity error, 0.1 to 10 pA (stretch, at most 10%)
     - 10.3
     - 7.4
     - 100.0
     - 100.0
     - 15.0
   * - energy per spike at 1 pA (stretch, at most 50 fJ)
     - 94
     - 144
     - 18125
     - 28183
     - 109

The area is 364.3 um2 against 400 um2 (317.2 um2 with 14 units of M_ST). Over the mismatch samples at the locked corners the ratio ran from 9.14 to 11.80 (ff_hot sample 12), the refractory period fell to 21.56 ms, fires_1p stayed at 2 or more, fires_10p at 14 or more, and no sample fired at rest. The tool predicts t_int within 9% at every corner (8.7% at ff_hot), reading the hot corners short, because its model does not see the junctions of the split reset stacks (section Rest point). The refractory period at fs_cold_038 is 20.16 ms nominally, where it was 12.2 ms with 14 units of M_ST.

The energy per spike is above its stretch bar at every corner, 22.6 pJ at ff_hot. At tt, ammeters on each supply branch (design review, fourth round, finding 27) put 1092 fJ of the 1181 fJ drawn between the first two spikes at 1 pA in the first inverter's crossover current while mem ramps slowly through V_sw, 118 fJ in the spike buffer and about 100 fJ in the charge of C_k. The crossover is large because the first inverter was widened to carry 4 pA at V_sw at the slow and cold corners. The branches have not been measured at the hot corners, where the static current of the chain (section Topology) adds to the crossover.

The linearity figure is read from the first spike from rest, I times t_int against its value at 1 pA; the steady firing rate departs further, because the refractory period is not proportional to 1/I. The stretch row runs its 0.1 pA case for a fixed 1.5 s and reads 100% where no spike comes in that time. That is the case at ff_hot, its two supply crossings, ff_hot_rchigh and sf_hot, where the net current into mem at rest is about -0.17 pA, larger than the input, so the rest point forbids firing at 0.1 pA. It is met (at most 10%) at tt, ss_cold, ff_cold, fs_cold, fs_cold_038, fs_hot, ss_cold_rclow, ss_cold_042 and ff_cold_rchigh, and fails between 10% and 52% at the other corners, where the leakage shortens or stretches the first spike at 0.1 pA.

Rest point
----------

A neuron that is to stay quiet without input needs a rest point: the net current into mem must cross zero below V_sw/2 and stay negative up to the threshold, or the neuron integrates its own leakage and fires by itself, however long the quiet row's 0.2 s. The idle bench ends with the rest sweep: after its transient, a switch closes onto mem, which a DC source then holds at 0 V to 0.42 V in 5 mV steps, and the source's current is the net current into mem. The sweep shares the idle run because a run of its own cost more in CI than the sweep. The figures of this section come from a sweep in 1 mV steps. The 5 mV steps, which CI takes because each point of the sweep costs about 30 ms, moved no figure of ``signoff sim signoff/lif_neuron.toml idle`` by more than 0.006 pA, and none towards positive values, because the first point above V_sw/2 lies up to 5 mV higher. Two samples at ss_cold, within 0.00004 pA of zero, turned negative, so 12 of its 30 samples read above 0 pA with 5 mV steps, against 14 with 1 mV steps. The post script finds V_sw where na falls through half the rail and prints leak_pa, the largest net current from V_sw/2 up to the point of least current below V_sw. The window ends there because M_Na conducts by design as na falls towards V_sw, so the current rises again just below V_sw, and that rise is the onset of the spike, not leakage. The onset lies at 0.94 to 0.99 V_sw at every corner. The project's own rows rest_leak (every corner) and rest_leak_mc (the five locked corners, 30 samples) ask for at most 0 pA, which tightens the specification.

In this version the net current above V_sw/2 is negative at every corner but ss_cold and ss_cold_rclow, where it reads +0.000014 pA, zero within the simulator's floor (a gmin of 1e-15 S passes 0.0001 pA at 0.1 V), and 16 of its 30 samples read between 0 and +0.0001 pA. At fs_hot it is -0.0065 pA, at ss_hot -0.031 pA (-0.050 to -0.020 pA over the samples) and at ff_hot and sf_hot about -0.17 pA. Over 30 samples at fs_hot, a crossing of the study, it reads above 0 pA in 5 samples (up to +0.0029 pA, section Crossings), so the rest point at fs and 70 C holds nominally but not under mismatch. The other cold corners lie within 0.003 pA of zero.

The rest point (where the net current into mem falls through zero), V_sw and the net currents at every corner of the neuron's configuration, from the rest sweep in 5 mV steps of ``signoff sim signoff/lif_neuron.toml idle`` on the extracted netlist of this version:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rest point (mV)
     - V_sw (mV)
     - Net current at 0 V (pA)
     - Largest net current above V_sw/2 (pA)
   * - tt
     - 41
     - 251
     - +0.0170
     - -0.0086
   * - ss_cold
     - 106
     - 209
     - +0.0022
     - +0.00001
   * - ss_hot
     - 81
     - 228
     - +0.3217
     - -0.0313
   * - ff_cold
     - 48
     - 277
     - +0.0052
     - -0.0025
   * - ff_hot
     - 56
     - 291
     - +0.5197
     - -0.1756
   * - sf_cold
     - 41
     - 156
     - +0.0081
     - -0.0025
   * - sf_hot
     - 49
     - 174
     - +0.6746
     - -0.1746
   * - fs_cold
     - 138
     - 333
     - +0.0018
     - -0.00022
   * - fs_hot
     - 151
     - 347
     - +0.3120
     - -0.0067
   * - ss_cold_rclow
     - 106
     - 209
     - +0.0022
     - +0.00001
   * - ss_hot_rclow
     - 81
     - 228
     - +0.3217
     - -0.0313
   * - ff_cold_rchigh
     - 48
     - 277
     - +0.0052
     - -0.0025
   * - ff_hot_rchigh
     - 56
     - 291
     - +0.5197
     - -0.1756
   * - sf_cold_rclow
     - 41
     - 156
     - +0.0081
     - -0.0025
   * - ss_cold_038
     - 96
     - 199
     - +0.0022
     - -0.00004
   * - ss_cold_042
     - 108
     - 219
     - +0.0023
     - -0.00001
   * - ff_hot_038
     - 55
     - 282
     - +0.5190
     - -0.1719
   * - ff_hot_042
     - 56
     - 300
     - +0.5204
     - -0.1749
   * - fs_cold_038
     - 130
     - 323
     - +0.0017
     - -0.00025
   * - sf_cold_038
     - 41
     - 146
     - +0.0080
     - -0.0024


The rest point at fs_hot and ss_hot came with the layout of the longer replica, not with a change of the circuit. The placer now cuts the stacks of M_K and M_C into single units joined by a wire, so that their middle nodes m_k_1 and m_c_1 carry full contacted diffusions (0.1197 um2 against 0.0441 um2 when the units shared one diffusion). Those junctions pull the middle nodes down at 70 C, so M_C feeds mem less and M_K drains it more. An ngspice operating point of each device's current into mem at fs_hot with mem at V_sw/2 gives -0.126 pA through M_C and -0.148 pA through M_K in this layout, against -0.073 pA and -0.137 pA in the layout with 18 units, and +0.208 pA from M_J and +0.059 pA from M_Na in both, so the net current moved from +0.057 to -0.006 pA. The same shift raised the ratio at ff_hot from 10.55 to 11.32 nominally and to 11.80 in its worst sample. The tool's model takes only the junctions on mem, so it does not see this shift, and a placement that shares the stacks' diffusion again would lose the rest point at fs_hot and ss_hot.

The model of the tool and an ngspice DC sweep of the schematic agree at ff_hot within 20% near 0 V and within 35% from 60 mV up (tests/test_neuron_sim.py), and differ most near the zero crossing, which the model puts at 41 mV against 35 mV.

Attempts on the rest point
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was laid out, extracted and run with ``signoff sim signoff/lif_neuron.toml rest rate --corner fs_hot,sf_hot,ss_hot,ff_hot --samples 30`` (M_ST of 18 units in every case). The rest point at ss_hot and fs_hot needs the net current above V_sw/2 to fall by about 0.06 and 0.11 pA, while the ratio at ff_hot and sf_hot, where that current is already about -0.1 pA and mismatch spreads it by about 0.04 pA, reaches 12 when it falls much further.

.. list-table::
   :header-rows: 1

   * - Design
     - Rest current above V_sw/2, nominal (samples) (pA)
     - Ratio over the samples
     - Kept
   * - this version: 21 units of M_ST, the stacks of M_K and M_C cut into single units by the placer
     - fs_hot -0.0065, ss_hot -0.031 (-0.050 to -0.020), ff_hot -0.172 (-0.211 to -0.134), sf_hot -0.169
     - ff_hot 11.32 nominally (up to 11.80 over its samples), sf_hot 11.24 nominally
     - yes
   * - before: M_J 2.52/0.5, 18 units of M_ST, the stacks drawn on one diffusion
     - fs_hot +0.057 (+0.050 to +0.072), ss_hot +0.032 (+0.022 to +0.052), ff_hot -0.102 (-0.129 to -0.046), sf_hot -0.102 (-0.142 to -0.014)
     - ff_hot 10.03 to 10.82, sf_hot 9.69 to 10.89, ss_hot 9.26 to 9.48, fs_hot 9.19 to 9.38
     - the starting point of the attempts
   * - 1: M_J 2.52/2.0, the same drain with less channel current
     - fs_hot +0.052, ss_hot +0.031, ff_hot -0.104, sf_hot -0.102
     - ff_hot 10.18 to 11.08, sf_hot 9.80 to 11.26
     - no, no effect: M_J feeds mem through its drain junction, whose leakage is the same at fs and sf
   * - 2: a pfet_01v8 of 0.42/0.5 in a well of its own on mem, drain on vss, its drain junction and off current sinking from mem
     - fs_hot -0.075 (-0.137 to -0.048), ss_hot -0.036, ff_hot -0.177, sf_hot -0.160
     - ff_hot 10.90 to 12.05, sf_hot 10.53 to 11.95
     - no, the ratio fails at ff_hot
   * - 3: the same sink at 0.42/1, so that its channel adds less at ff
     - fs_hot -0.015 (-0.031 to -0.002), ss_hot -0.031 (-0.058 to -0.017), ff_hot -0.167, sf_hot -0.160, negative in all 120 samples
     - ff_hot 10.77 to 12.23, sf_hot 10.49 to 12.80
     - no, the ratio fails at ff_hot and sf_hot
   * - 4: M_J 1.26/0.5, the tool's choice when its budget held the rest point at every corner
     - fs_hot -0.023 (-0.038 to -0.014), ss_hot -0.051 (-0.072 to -0.038), ff_hot -0.184, sf_hot -0.185, negative in all 120 samples
     - ff_hot 11.03 to 12.24, sf_hot 10.73 to 12.81
     - no, the ratio fails at ff_hot and sf_hot

The sinks that tracked the pfet did their part at fs_hot (attempt 2 against attempt 3 shows about 0.06 pA from the channel at fs_hot and 0.01 pA at ff_hot), but ss_hot, where both transistors are slow, needs a sink of junction leakage, and junction leakage is the same at ff_hot and sf_hot, where the ratio has little room for it over mismatch. The present layout takes about 0.06 pA of such a sink through the stacks' middle nodes and keeps the ratio below 12 at the locked corners, with 0.2 to spare at ff_hot; the supply crossings at 70 C are in section Crossings. The tool sizes M_J for the ratio's window and reports the rest point beside it, and the rest rows stay open at ss_cold only. A mend needs a feed into mem that follows the nfet at the fast-nfet hot corners, or less mismatch in the reset stack's off current, so that the ratio's tail at ff_hot and sf_hot leaves room for about 0.06 pA more sink. A layout differs from attempt to attempt, so the extracted netlists order their devices differently and the mismatch samples are not the same devices' draws across the attempts.

Crossings
---------

The neuron must hold every binding row at the skewed and passive crossings and at every process corner at 0 C and 70 C on 0.38 V and 0.42 V rails, each with 30 mismatch samples. The skewed, passive and earlier supply crossings and fs_cold_038 are corners of ``signoff/lif_neuron.toml``, so CI measures every row there at the nominal sample. The other supply crossings are corners of ``signoff/lif_neuron_crossings.toml`` only, because 14 more corners would take CI past its hour on two cores. ``make crossings`` builds the block and runs ``signoff sim signoff/lif_neuron_crossings.toml idle rate --samples 30`` at every crossing.

The figures below are from ``signoff sim signoff/lif_neuron_crossings.toml rate --samples 30`` at the 20 supply crossings on the extracted netlist of this version:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Nominal: fires 1p / 10p, ratio, refractory (ms)
     - Mismatch: fires 1p, fires 10p, ratio, refractory (ms)
   * - tt_cold_038
     - 2 / 18, 9.62, 31.4
     - 2, 15 to 20, 9.58 to 9.65, 25.9 to 38.3
   * - tt_cold_042
     - 2 / 16, 9.73, 29.6
     - 2, 14 to 18, 9.70 to 9.75, 25.4 to 33.4
   * - tt_hot_038
     - 3 / 18, 10.37, 23.2
     - 3, 17 to 20, 10.18 to 10.60, 21.0 to 25.9
   * - tt_hot_042
     - 3 / 16, 10.42, 25.7
     - 3, 15 to 18, 10.24 to 10.65, 23.1 to 28.1
   * - ss_cold_038
     - 2 / 16, 9.06, 43.8
     - 2, 14 to 18, 9.00 to 9.13, 36.0 to 60.2
   * - ss_cold_042
     - 2 / 16, 9.31, 33.0
     - 2, 14 to 18, 9.26 to 9.37, 28.3 to 37.8
   * - ss_hot_038
     - 3 / 19, 9.88, 22.0
     - 3, 18 to 21, 9.78 to 10.04, 20.3 to 24.6
   * - ss_hot_042
     - 3 / 17, 9.95, 24.7
     - 3, 16 to 18, 9.85 to 10.11, 22.3 to 27.6
   * - ff_cold_038
     - 2 / 18, 9.87, 27.7
     - 2, 15 to 20, 9.85 to 9.89, 23.8 to 31.2
   * - ff_cold_042
     - 2 / 16, 9.91, 29.2
     - 2, 14 to 18, 9.90 to 9.93, 25.1 to 33.6
   * - ff_hot_038
     - 3 / 17, 11.28, 23.8
     - 3, 16 to 19, 10.86 to 11.77, 21.6 to 26.4
   * - ff_hot_042
     - 3 / 16, 11.34, 26.8
     - 2 to 3, 15 to 17, 10.91 to 11.82, 23.7 to 29.2
   * - sf_cold_038
     - 2 / 10, 8.70, 89.7
     - 2, 7 to 14, 8.60 to 8.79, 65.6 to 148.8
   * - sf_cold_042
     - 2 / 15, 9.06, 47.3
     - 2, 12 to 17, 8.98 to 9.13, 40.8 to 59.8
   * - sf_hot_038
     - 3 / 20, 11.07, 23.7
     - 3 to 4, 18 to 22, 10.47 to 11.80, 21.3 to 26.1
   * - sf_hot_042
     - 3 / 18, 11.41, 25.7
     - 3, 16 to 19, 10.77 to 12.19, 23.2 to 29.3
   * - fs_cold_038
     - 2 / 20, 9.90, 20.2
     - 2, 16 to 26, 9.89 to 9.91, 13.0 to 24.7
   * - fs_cold_042
     - 2 / 16, 9.93, 25.3
     - 2, 14 to 18, 9.92 to 9.93, 21.5 to 29.3
   * - fs_hot_038
     - 3 / 18, 9.81, 21.4
     - 3, 17 to 19, 9.72 to 9.95, 19.3 to 23.2
   * - fs_hot_042
     - 3 / 16, 9.78, 23.7
     - 3, 15 to 17, 9.69 to 9.92, 21.4 to 25.9

Every row holds nominally at all 20, and over the 600 samples fires_1p, fires_10p and the refractory period hold everywhere. The refractory period at fs_cold_038 runs from 13.02 to 24.67 ms, where it fell to 7.96 ms with 14 units of M_ST and to 9.85 ms with 18 (one sample of 30). The ratio exceeds 12 in 2 of 30 samples at sf_hot_042 (up to 12.19), because the layout that gives the rest point at fs_hot and ss_hot lowers the net current on mem at every hot corner (section Rest point). The layout with 18 units held that ratio (9.81 to 11.05 at sf_hot_042) but missed the rest point at fs_hot and ss_hot, and in one sample at sf_cold_038 k was never charged, so the neuron stayed in its first spike with mem at 0.52 V. That sample's draw belongs to another layout, so the present one was not tested on it.

The skewed and passive crossings, corners of the neuron's configuration, ran with 30 samples each (``signoff sim signoff/lif_neuron_crossings.toml idle rate --samples 30 --corner ...``, rest current being the rest sweep's largest net current into mem above V_sw/2):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Nominal: fires 1p / 10p, ratio, refractory (ms), rest current (pA)
     - Mismatch: fires 1p, fires 10p, ratio, refractory (ms), rest current (pA)
   * - sf_cold
     - 2 / 13, 8.89, 61.0, -0.0025
     - 2, 10 to 16, 8.80 to 8.97, 50.1 to 87.8, -0.0035 to -0.0014
   * - sf_hot
     - 3 / 19, 11.24, 25.1, -0.1746
     - 3, 17 to 21, 10.62 to 12.00, 22.5 to 28.0, -0.2311 to -0.1211
   * - fs_cold
     - 2 / 17, 9.91, 23.4, -0.0002
     - 2, 15 to 19, 9.90 to 9.92, 19.6 to 27.3, -0.0003 to -0.0001
   * - fs_hot
     - 3 / 17, 9.79, 22.6, -0.0067
     - 3, 16 to 18, 9.70 to 9.93, 20.5 to 24.5, -0.0236 to +0.0029
   * - ss_cold_rclow
     - 2 / 17, 9.12, 35.4, +0.00001
     - 2, 15 to 19, 9.06 to 9.19, 29.8 to 43.7, -0.0002 to +0.0001
   * - ss_hot_rclow
     - 3 / 19, 9.90, 23.0, -0.0313
     - 3, 17 to 21, 9.81 to 10.07, 20.6 to 25.2, -0.0511 to -0.0198
   * - ff_cold_rchigh
     - 2 / 16, 9.91, 29.1, -0.0025
     - 1 to 2, 14 to 17, 9.90 to 9.92, 25.1 to 33.1, -0.0030 to -0.0018
   * - ff_hot_rchigh
     - 3 / 16, 11.32, 25.8, -0.1756
     - 2 to 3, 15 to 17, 10.90 to 11.81, 23.6 to 28.3, -0.2135 to -0.1343
   * - sf_cold_rclow
     - 2 / 14, 8.84, 59.9, -0.0025
     - 2, 10 to 17, 8.76 to 8.92, 49.2 to 86.3, -0.0035 to -0.0014

No sample fired at rest in 0.2 s. Two rows miss in a few samples, and a third comes within 0.002 of its limit. At ff_cold_rchigh sample 26 the second spike at 1 pA comes just after the 0.5 s window (na at 0.27 V at 0.5 s), because k, charged by the first spike, holds M_K partly on for about 0.44 s at 0 C with the cap high, so fires_1p reads 1. At fs_hot the rest current is above 0 pA in 5 of 30 samples (up to +0.0029 pA), against -0.0067 pA nominally, and at sf_hot the ratio reaches 11.9988 in sample 12, inside the window by 0.0012. At ss_cold_rclow the rest current reads up to +0.0001 pA in 12 samples, the simulator's floor as at ss_cold.

The idle bench with its rest sweep ran with 30 samples at every supply crossing (``signoff sim signoff/lif_neuron_crossings.toml idle --samples 30 --corner ...``), 600 samples. No sample fired in 0.2 s. The rest current holds below 0 pA in every sample at the tt, ff and sf crossings (at most -0.0013 pA at 0 C and -0.059 pA at 70 C), at ss_hot_038 and ss_hot_042 (at most -0.017 pA) and at fs_cold_038 and fs_cold_042 (at most -0.0001 pA). At ss_cold_038 and ss_cold_042 it reads up to +0.00012 pA in 7 and 9 of the 30 samples, the simulator's floor as at ss_cold. At fs_hot_038 in 4 and at fs_hot_042 in 5 of the 30 samples it reads above 0 pA (up to +0.0028 pA), as at fs_hot.

Attempts on the ratio at sf_hot_042
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ratio's tail at sf_hot_042 needs about 0.015 pA less sink on mem during the ramp, while fs_hot, whose rest point holds by 0.0067 pA nominally and fails in some samples, can give up none. In this kit the sf corner has the fast nfet and the slow pfet, so a change of the reset stack or its compensator, which act through the nfet, moves sf_hot four to ten times more than fs_hot. Each attempt was laid out, extracted and run with ``signoff sim signoff/lif_neuron_crossings.toml idle rate`` with 30 samples at the corners named in the table. The tool requires M_C to be a copy of M_K's unit and stack, and the attempts that change only one of them lifted that rule in a scratch copy.

.. list-table::
   :header-rows: 1

   * - Design
     - Ratio over the samples
     - Rest current above V_sw/2 over the samples (pA)
     - Kept
   * - this version: M_K and M_C of two 0.42/4 units each
     - sf_hot_042 10.77 to 12.19 (2 of 30 above 12), ff_hot up to 11.83
     - fs_hot -0.024 to +0.003 (5 of 30 above 0), ss_hot -0.050 to -0.020
     - the starting point
   * - 1: M_C of 0.42/2 units, more compensator current through the nfet
     - sf_hot_042 8.62 to 9.92, ff_hot 9.70 to 10.55
     - fs_hot +0.0001 to +0.034 (30 of 30 above 0), ss_hot 28 of 30 above 0, sf_hot_042 up to +0.137; missed nominally at 18 of the study's 34 corners
     - no, the rest point fails at every hot corner
   * - 2: M_C of 0.55/4 units, a wider compensator
     - sf_hot_042 11.21 to 12.53 (9 of 30 above 12), ff_hot 11.14 to 11.95
     - fs_hot -0.041 to -0.020, ss_hot -0.074 to -0.044
     - no, the ratio fails: the wider middle node m_c_1 sinks more junction current at 70 C than the channel adds
   * - 3: M_K of three units, less off current in the reset
     - sf_hot_042 9.40 to 10.21, ff_hot 9.83 to 10.33
     - fs_hot +0.040 to +0.068 and ss_hot +0.020 to +0.042 (30 of 30 above 0 at both); refractory 7.85 ms at fs_cold_038 nominally
     - no, the rest point and the refractory period fail
   * - 4: M_C of 0.42/3.8 units
     - sf_hot_042 10.48 to 12.02 (1 of 30 above 12), ff_hot 10.79 to 11.64
     - fs_hot -0.020 to +0.012 (10 of 30 above 0), ss_hot -0.044 to -0.007
     - no, the ratio still fails in one sample
   * - 5: M_C of 0.42/3.6 units
     - sf_hot_042 10.36 to 11.83, ff_hot 10.72 to 11.61
     - fs_hot -0.020 to +0.013 (10 of 30 above 0), ss_hot -0.046 to -0.004; every binding row met nominally at the study's 34 corners, and rest_leak too but at ss_cold, ss_cold_042 and ss_cold_rclow, within the simulator's floor
     - not in this version, see below

Attempt 5 holds the ratio at sf_hot_042 over its samples, and its rest point at fs_hot fails in samples as this version's does, though by more (+0.013 against +0.003 pA, with 10 samples above 0 against 5). The samples of two layouts are not the same devices' draws, because the extracted netlists order their devices differently, so that comparison is loose. It is not taken into this version, because it needs the tool to size M_C apart from M_K (the compensator is no longer a copy of the reset stack, so its model must take M_C's own length), and the study's mismatch runs at every crossing again. The pending list names sf_hot_042 with its best figure.

Attempts on fires_1p at ff_cold_rchigh
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1 pA the second spike must come within 0.5 s, and after the first spike k holds M_K partly on while it decays through the replica M_ST, longest at the fast and cold corners with the cap high. More units of M_ST lengthen that decay and the refractory period together, so the row pulls against the refractory period at fs_cold_038, the row that set 21 units. Each attempt changed only the number of M_ST units and was laid out, extracted and run with ``signoff sim signoff/lif_neuron_crossings.toml rate --samples 30 --corner ff_cold_rchigh,fs_cold_038``.

.. list-table::
   :header-rows: 1

   * - M_ST units
     - fires_1p at ff_cold_rchigh over the samples
     - Refractory at fs_cold_038, nominal and over the samples (ms)
     - Kept
   * - 21 (this version)
     - 2 in 29 samples, 1 in sample 26
     - 20.2, 13.02 to 24.67
     - yes
   * - 20
     - 2 in 29 samples, 1 in sample 21
     - 19.1, 10.12 to 24.52
     - no, the miss stays
   * - 19
     - 2 in every sample
     - 18.2, 12.91 to 23.39
     - no, see below
   * - 18
     - 2 in every sample
     - 16.8, 9.85 to 21.65 (1 of 30 below 10 ms)
     - no, the refractory period fails

With 19 units both rows held over these samples, but the refractory period at fs_cold_038 loses 2 ms nominally, and each layout draws its samples on other devices, so a single sample's miss on either side at 19, 20 or 21 units is not resolved by these runs. The two rows share the decay of k, so a mend needs a recovery at 1 pA that does not wait for k's slow tail, which no count of replica units gives. ff_cold_rchigh stays in the pending list with its best figure in this version, 1 spike in 1 of 30 samples.

Input range
-----------

The range bench of the study (``signoff sim signoff/lif_neuron_crossings.toml range``) drives mem from rest with 10, 30, 50, 100 and 300 pA for 200 ms each and counts the spikes, with the highest mem. A neuron that still resets fires at least twice. The figures below are from ``signoff sim signoff/lif_neuron_crossings.toml range`` on the extracted netlist of this version, nominally.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spikes at 10 / 30 / 50 / 100 / 300 pA
     - Highest mem at 10 / 50 / 300 pA (mV)
     - Largest input that resets
   * - tt
     - 6 / 20 / 35 / 71 / 231
     - 285 / 408 / 736
     - 300 pA
   * - ss_cold
     - 6 / 16 / 21 / 1 / 1
     - 548 / 756 / 832
     - 50 pA
   * - ss_hot
     - 7 / 20 / 34 / 71 / 237
     - 250 / 289 / 548
     - 300 pA
   * - ff_cold
     - 7 / 21 / 35 / 72 / 97
     - 350 / 674 / 786
     - 300 pA
   * - ff_hot
     - 7 / 19 / 32 / 67 / 234
     - 303 / 312 / 377
     - 300 pA
   * - sf_cold
     - 5 / 8 / 9 / 9 / 7
     - 663 / 737 / 815
     - 300 pA
   * - sf_hot
     - 8 / 22 / 36 / 73 / 216
     - 200 / 268 / 614
     - 300 pA
   * - fs_cold
     - 7 / 36 / 91 / 1 / 1
     - 374 / 526 / 792
     - 50 pA
   * - fs_hot
     - 7 / 19 / 31 / 65 / 336
     - 353 / 361 / 403
     - 300 pA
   * - ss_cold_038
     - 6 / 12 / 1 / 1 / 1
     - 672 / 746 / 816
     - 30 pA
   * - fs_cold_038
     - 8 / 5 / 1 / 1 / 1
     - 379 / 706 / 775
     - 30 pA
   * - sf_cold_038
     - 4 / 5 / 5 / 4 / 1
     - 655 / 726 / 800
     - 100 pA

The largest input that still resets at every corner run is 30 pA, set by the slow-nfet corners at 0 C on a 0.38 V rail. Above it, mem rises while M_K is still turning on, the pfet drains on mem forward bias into the vdd well, and the neuron stays in its first spike with mem held near 0.75 to 0.8 V. Even at the rated 10 pA mem overshoots the rail during a spike at the slow and cold corners (0.55 V at ss_cold, 0.66 V at sf_cold), because mem keeps rising on the input until k has turned M_K on. The chained neuron of the next release is fed by a current mirror, whose output must therefore be bounded at about 30 pA at the slow-nfet corners on the lowest rail, by its bias or by a clamp in the mirror, not by the neuron.

Rest in time
------------

The hold bench of the study starts mem at V_sw/2 with no input and runs 2 s (``signoff sim signoff/lif_neuron_crossings.toml hold --corner C --at vstart=V``, with V_sw/2 of each corner from the rest sweep). On the extracted netlist of this version no corner fired. mem fell from 126 to 66 mV at tt, from 114 to 81 mV at ss_hot, from 139 to 115 mV at ff_cold, from 146 to 56 mV at ff_hot, from 174 to 152 mV at fs_hot and from 87 to 49 mV at sf_hot, and it stayed at 104 mV at ss_cold, where the net current above V_sw/2 is zero within the simulator's floor. In the version with 18 units of M_ST and the reset stacks on one diffusion, mem rose from 114 to 198 mV at ss_hot, and at fs_hot the neuron fired once within the 2 s.

Margins
-------

Every binding row but model_rate, which waits for the Verilog-A model, is met at the 20 corners of the neuron's configuration and in every mismatch sample at the locked corners, in the whole ``signoff run signoff/lif_neuron.toml`` of this version. The thinnest margins there are fires_1p (2 spikes at 1 pA at tt, ss_cold, ff_cold and in many samples, with no third), the ratio at ff_hot (11.80 in its worst sample, 0.20 below the limit) and at sf_cold_038 (8.70 nominally), and the area (364.3 um2 against 400 um2). The refractory period is at least 20.2 ms at every corner nominally, and at fs_cold_038, the corner that sets it, at least 13.02 ms over 30 samples in the crossings study. Three binding rows miss in single samples at crossings of the study (section Crossings): the ratio at sf_hot_042, fires_1p at ff_cold_rchigh and, of the project's own rows, the rest point at fs_hot and its two supply crossings. rest_leak reads zero within the simulator's floor at ss_cold and its crossings (section Rest point).

Attempts on the leakage, area and refractory rows
-------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - What it gave
   * - 1
     - Sizes set by hand: M_K of 2 units, M_ST of 8, no compensation.
     - Area 347 um2, but a ratio of 13.99 at ff_hot, where M_K leaks about 0.3 pA from mem.
   * - 2
     - The tool sized M_K for a leakage budget of -0.18 pA: 4 units, and M_ST 15 units for the refractory period.
     - Ratio met at every corner but ss_cold, area 648 um2, and 482 um2 once the stacks were folded to the width of the block.
   * - 3
     - A matched compensating leak, an nfet unit of M_K from vdd to mem with its gate on mem.
     - Area 303 um2 but a ratio of 18.7 at ff_hot. Its source sits on mem above the substrate, so the body effect cuts its current as mem rises, and the model then lacked the body effect (46% prediction error).
   * - 4
     - M_J, an off pfet whose drain junction on mem feeds the leakage back, a budget narrowed to -0.14 to +0.08 pA, and stacks that fill the rest of each row.
     - Every binding row met, area 395 um2.
   * - 5
     - M_p2 widened (and, in a second trial, made 0.5 um long and widened) for a second spike at 1 pA by 250 ms at ss_cold.
     - No M_ST of up to 16 units then gave 10 ms at the hot corners, so the tool refused the target and M_p2 stayed at 0.84 / 0.35.
   * - 6
     - t_int at 1 pA raised to 60 ms, for more margin on the ratio at ss_cold, where the lag of na is a fixed 1.1 ms.
     - The longer integration moved the second spike at 1 pA past 0.3 s at ss_cold, the tool widened M_p2, and again no M_ST of up to 16 units gave 10 ms. The target went back to 45 ms.
   * - 7
     - The widths of M_n1 and M_p1 scaled together for 4 pA at V_sw at the drive corners, with V_sw kept at 0.21 V at tt.
     - No lvt length of up to 16 um put V_sw at 0.21 V once M_n1 was wider than 0.42 um, so the target of V_sw was raised to 0.25 V.
   * - 8
     - V_sw of 0.25 V at tt and M_n1 of 0.5 um length: the tool chose both widths at 2.52 um and M_p1 3.585 um long.
     - Every binding row met at the locked corners and the mismatch ratio held (9.24 to 11.85), but M_p1 took a row of its own and the area was 454 um2. Placed in the row of the small devices, it brought the area to 369 um2.
   * - 9
     - The leakage budget widened to -0.12 to +0.16 pA, the crossings added to the tool's sizing corners, and a refractory target of 12.5 ms for margin under mismatch.
     - With sf_hot among the sizing corners the tool chose M_K of 4 units; without it, M_K of 2 units and M_J of 2.52 um. Both times M_p2 was widened to 5.04 um for the second spike at 1 pA at ss_cold_038, the model then gave a single spike at 10 pA at ss_cold, and no M_ST of up to 16 units met the target. The budget went back to -0.14 to +0.08 pA.
   * - 10
     - C_k widened from 5 to 6 um per finger, a refractory target of 10.5 ms, and the kept crossings as sizing corners (M_ST of 9 units, area 387 um2).
     - The refractory period rose at the hot corners, but the larger C_k slowed the charge of k at slow and cold, and fires_1p fell to 1 at ss_cold_038 and in 4 of 150 mismatch samples at ss_cold. C_k went back to 5 um, the target to 10 ms, and the tool sizes at the five locked corners, because its refractory model reads fs_cold 25% low (9.4 ms against 12.5 ms measured) and would have asked for a replica that does not fit.

Attempts on the skewed corners
------------------------------

Each attempt below was run on the schematic with ``signoff sim`` at tt, ss, ff, sf and fs at 0 C and 70 C, and with 30 mismatch samples where a spread is given. The failing cases they found are findings 19 to 24 of the design review.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - What it gave
   * - 11
     - The principles of the last trial of the plan (k-gated M_Nk, the spike buffer, M_p2 from nb with its well on k), with C_k as a plate of 9.4 by 9.8 um under C_mem, M_K of 2 units and M_ST of 10.
     - Every row met at the nine corners, refractory period from 10.6 to 29.9 ms.
   * - 12
     - M_K of one unit and M_ST of 5 or 6, to shrink the replica.
     - Nominally met, but the ratio rose to 11.5 at ff_hot and 11.9 at sf and 70 C, and with 6 units fires_1p fell to 2 at four corners.
   * - 13
     - M_p2 as three lvt fingers.
     - The refractory period collapsed to 0.24 ms at tt (finding 23).
   * - 14
     - M_bp of 0.42/2 and M_p2 of 4 fingers, with one-unit M_K and M_C, under mismatch.
     - 3 of 30 samples at fs and 70 C never fired (finding 19), and the ratio spread from 8.01 to 16.08 at sf and 70 C (finding 21).
   * - 15
     - M_K of 2 units again, M_bn and M_zn of 1/0.15.
     - The ratio held within 7.86 to 9.93 over the hot and skewed corners, but at fs and 0 C the refractory period ran from 8.5 to 182 ms, and one sample at fs and 70 C fired once (finding 20).
   * - 16
     - M_zn and M_bn of 1/0.5, M_zp of 0.42/4, M_C a 2-unit copy of M_K.
     - Every row in 180 samples at six corners but the refractory period at fs and 0 C, 8.06 to 14.19 ms with M_ST of 10 (finding 22).
   * - 17
     - M_ST of 13.
     - Every row in all 180 samples at ff_hot, ss_hot, sf and fs at 0 C and 70 C: refractory period from 11.44 ms, ratio from 8.60 to 11.64.
   * - 18
     - The first run of the sizer with the new model and a refractory target of 10 ms.
     - M_K of 3 units for the leakage budget, M_ST of 11 and one unit of M_p2: the refractory period fell to 4.7 ms at fs and 0 C and the ratio rose to 12.03 at ff_hot. The reset strength and the reset corners were added, and the target raised to 14 ms.
   * - 19
     - This version: the sizer with a reset strength of 4 and a refractory target of 14 ms at the locked and reset corners.
     - M_K of 2 units, M_J of 2.52 um, M_ST of 14 and one unit of M_p2. Every row at all 19 corners, nominally and over the mismatch samples, on the schematic and after extraction, with an area of 317.2 um2 by the project's own generator.

Layout
------

The block is drawn by the project's own generators and router. C_mem is stacked over the plate C_k, whose nwell, diffusion and poly reach 0.1 um past C_mem's capm on every side, and whose contacts, li1 and met1 all lie outside it. The router keeps li1 and met1 out of capm, and no other device lies under it. The met3 bottom plate of C_mem, on vss, shields mem from the plate.

The kit's rule capm.10 says that capm must not straddle nwell, diff, tap, poly, li1 or met1. The deck that signoff runs does not code it. The project checks it as the kit's older KLayout deck codes it: every edge of those layers that lies inside capm is a marker, that is, the edges of capm AND the layer less capm's own edges, so a shape wholly under capm is marked too, and only a shape that covers capm or stays clear of it is clean. ``python3 -m dielectric_sizer.capm GDS --report FILE`` lists each marker with its layer and place and ends with the count, and ``make`` runs it on every built GDS and fails on any marker or on a report without its count. The neuron has no marker. The layout of the version before the skew mend, which placed C_mem over the transistors and their wires, had 142 (45 on met1, 42 on li1, 36 on poly, 9 on diff, 5 on nwell and 5 on tap) by the same check.

Known limits
------------

The model's leakage on mem differs from an ngspice operating point by up to about 0.08 pA at the hot corners (0.085 pA against 0.006 pA into mem at fs and 70 C, with mem at half of V_sw), mostly in the currents of M_K's stack and of M_C, and the test that compares the two at ss_hot stays in as an expected failure. The sizer therefore chose M_J of 2.52 um, where the simulated ratio at the hot corners still lies between 9.3 and 10.6.

The model's refractory period reads the hot corners about 20% high and sf at 0 C about 30% low, because the width of the spike, which the slow pfet stretches there, is integrated with the chain taken as static.

The energy per spike (a stretch row) is above its bar at every corner, at tt mostly through the first inverter's crossover current as mem ramps through V_sw (section Measured figures). The chain's static current, up to about 150 pA at fs and 70 C, adds to it at the hot corners.

The energy figure of the rate bench can come out negative, because the charge drawn from vdd between two spikes can be smaller than what the capacitors on the rail give back. It is a stretch row and gates nothing.

The tool's model has the topology of the schematic built in, so a netlist whose wiring differs (as in the planted fault mk_reset_open) is predicted as if it were right.
