Leaky integrate-and-fire neuron
===============================

The neuron follows section II and Fig. 1 of "Tunneling-based CMOS Floating Gate Synapse for Low Power Spike Timing Dependent Plasticity". The membrane capacitor C_mem integrates the input current on mem until the first inverter switches and na falls. M_Na then pulls mem to the rail, the second inverter raises k, and M_K resets mem. After the spike, k discharges through M_ST, a diode-connected replica of M_K, so M_K holds mem for the refractory period and releases it when its current falls to the input.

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

The sizes below are those that ``dielectric-sizer size spec/lif_neuron.toml`` chose for this version. A stack of n units is n equal devices in series with one gate.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size (um)
     - Nets (d g s b, or top bottom)
     - Role
   * - C_mem
     - cap_mim_m3_1
     - 8.82 x 8.82
     - mem vss
     - membrane capacitor, placed over the transistors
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
   * - M_Na
     - pfet_01v8
     - 2 x 1.0 / 0.5, folded on mem
     - mem na vdd vdd
     - sodium feedback
   * - M_p2
     - pfet_01v8
     - 0.84 / 0.35
     - k na vdd vdd
     - charges k during a spike
   * - M_ST
     - nfet_01v8
     - 9 x 0.42 / 4
     - k k kd vss
     - replica of M_K that discharges k
   * - M_n2
     - nfet_01v8
     - 0.42 / 0.5
     - kd na vss vss
     - opens the discharge of k during a spike
   * - M_K
     - nfet_01v8
     - 3 x 0.42 / 4
     - mem k vss vss
     - potassium reset
   * - M_J
     - pfet_01v8
     - 0.84 / 0.5
     - mem vdd vdd vdd
     - held off; its drain junction feeds back part of M_K's leakage at 70 C
   * - C_k
     - pfet_01v8
     - 4 x 5 / 4
     - k vdd k k
     - capacitance of k, in accumulation (gate on vdd, well on k)

Design equations
----------------

Each transistor follows the EKV form fitted to the device tables, which in weak inversion is I = I_0 (W/L) exp((V_GS - V_T + sigma V_DS)/(n U_T)) (1 - exp(-V_DS/U_T)). A source above the body raises the threshold by (n - 1) V_SB. The first inverter switches where its two currents are equal with na at VDD/2. With equal slope factors this is V_sw = (V_DD + V_Tn - \|V_Tp\| + n U_T ln(I_0p (W/L)_p / (I_0n (W/L)_n))) / 2, and the tool solves the general case numerically.

In weak inversion the current of the first inverter at V_sw is I_sw = sqrt(I_0n (W/L)_n I_0p (W/L)_p) exp((V_DD - V_Tn - \|V_Tp\|)/(2 n U_T)) for equal slope factors, so scaling both widths by s raises I_sw by s and leaves V_sw where it was. At 10 pA, mem rises by n U_T about every 0.84 ms, and na must move about 3 fC in that time to follow it, which takes about 3.6 pA. A weaker inverter delays the spike at 10 pA by a fixed lag and pulls the ratio down at the slow and cold corners. The tool therefore scales the two widths until I_sw reaches 4 pA at ss_cold and sf at 0 C, each also on a 0.38 V rail, and sets the length of M_p1 for V_sw of 0.25 V at tt. With V_sw at 0.21 V no lvt length of up to 16 um balanced an M_n1 wider than 0.42 um, so the threshold was raised to 0.25 V. The larger gates on mem enter C_par through the measured node capacitance, and C_mem shrinks to keep t_int.

The integration time is close to (C_mem + C_par) V_sw / (I_in + I_leak). The tool integrates mem, na and k with node capacitances measured by an ngspice AC analysis of the netlist (after extraction, of the extracted netlist), so t_int includes the onset of M_Na, the leakage on mem at each voltage of the ramp, and the lag of na behind mem. That lag made t_int at 10 pA about 1.1 ms longer than a tenth of t_int at 1 pA at ss_cold with the earlier 0.42/1 M_n1, and is about 0.4 ms with the present first inverter.

The integration ratio r = t_int(1 pA) / t_int(10 pA) equals (10 + d)/(1 + d) for a net leakage d into mem in pA, so the window of 8 to 12 allows d from -0.18 to +0.29 pA, and the quiet row bounds it to about +0.1 pA. M_K's off current grows with the process corner, while the drain junctions grow with temperature alone. M_J adds a p+ junction on mem that takes back part of M_K's leakage at ff_hot without raising mem at ss_hot or the cold corners. The tool holds d inside -0.14 to +0.08 pA at four points of the ramp at every corner, because the fitted model reads the off current of the reset stack 10 to 12% low at 70 C.

The replica discharges k with a current a I_K(k), where a is the ratio of M_K's units to M_ST's. In weak inversion the release takes t_ref = n U_T C_k / (a I_in) (1 - I_in / I_K(V_k,peak)), with V_k,peak near 0.3 V rather than V_DD, because na rises again as soon as M_K overcomes M_Na and the input. The measured refractory figure also holds the width of the spike and the slower second integration while M_K's current decays. The tool therefore takes the refractory period from the integrated interval between the first two spikes.

Sizing
------

M_ST must use the unit device of M_K (type, W and L), and the spec reader refuses any other. A replica built from 0.42/20 units against 0.42/4 units spread 80 times over the corners, because the two lengths have different thresholds and temperature slopes. The tool scales the widths of M_n1 and M_p1 together for 4 pA at V_sw at the drive corners (ss_cold, ss_cold_038, sf_cold and sf_cold_038 of the crossings configuration) and sets the length of M_p1 for V_sw of 0.25 V at tt, then sets the fewest M_K units and the width of M_J for the leakage budget, the side of C_mem for t_int of 45 ms at 1 pA at tt, the width of M_p2 for a second spike at 1 pA within 0.3 s at every corner, and the fewest M_ST units for 10 ms of refractory period at every corner. It sizes at the five locked corners, lays the block out to find its area, and after extraction predicts every row at every corner of the crossings configuration, printing each row it predicts to miss.

Measured figures
----------------

All figures are from the extracted netlist, in the whole ``signoff run signoff/lif_neuron.toml`` (signoff 1.6c) of the version that added the crossings study. The mismatch rows ran 30 fixed seeds at each of the five locked corners.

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
   * - peak of mem at rest (mV)
     - 2.0
     - 1.1
     - 38.4
     - 1.2
     - 17.2
   * - fires_1p, spikes in 0.5 s (at least 2)
     - 3
     - 2
     - 4
     - 3
     - 3
   * - fires_10p, spikes in 0.5 s (at least 2)
     - 33
     - 11
     - 32
     - 39
     - 30
   * - t_int at 1 pA (ms)
     - 51.21
     - 48.00
     - 51.68
     - 50.51
     - 64.18
   * - t_int at 10 pA (ms)
     - 5.137
     - 5.165
     - 5.198
     - 5.090
     - 5.608
   * - integration_ratio (8 to 12)
     - 9.97
     - 9.29
     - 9.94
     - 9.92
     - 11.44
   * - refractory at 10 pA (at least 10 ms)
     - 18.3
     - 186.7
     - 10.8
     - 44.0
     - 11.0
   * - prediction error of t_int (at most 25%)
     - 1.0
     - 0.8
     - 2.6
     - 1.4
     - 5.7
   * - energy per spike at 1 pA (stretch, at most 50 fJ)
     - 934
     - 56
     - 2175
     - 869
     - 17792
   * - linearity, 0.1 to 10 pA (stretch, at most 10%)
     - 6.9
     - 7.6
     - 100.0
     - 1.5
     - 100.0

The area is 369.3 um2 against 400 um2. The first inverter carries 5.7 pA at V_sw at ss_cold and sf at 0 C, and 4.2 pA at both on a 0.38 V rail, by the tool's prediction. Over the mismatch samples the ratio ran from 9.24 to 9.35 at ss_cold and from 11.18 to 11.85 at ff_hot, the refractory period fell to 10.07 ms at ss_hot and 10.09 ms at ff_hot, fires_1p stayed at 2 or more (2 at ss_cold), and no sample fired at rest.

The linearity figure of 100% means that no spike came at 0.1 pA within 0.6 s, because the net leakage at 70 C is near the input. The energy per spike is far above its stretch bar, and higher than with the earlier current-starved first inverter, because the stronger inverter conducts a larger crossover current for the whole ramp (17.8 pJ at ff_hot against 3.1 pJ before).

Crossings
---------

The crossings are run outside CI by ``make crossings``, which builds the block and runs ``signoff sim signoff/lif_neuron_crossings.toml idle rate --samples 30`` at each crossing, so every row is measured once at the nominal sample and the mismatch rows over 30 fixed seeds. The configuration includes the neuron's own, so it adds corners but no limits. The same study of the earlier version (first inverter 0.42/1 and 0.42/14.48, V_sw of 0.21 V) is given for comparison, from a nominal run of ``signoff sim`` on its extracted netlist.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Earlier version: fires 1p / 10p, ratio, refractory (ms)
     - This version: fires 1p / 10p, ratio, refractory (ms)
     - Mismatch, this version
     - Status
   * - sf_cold
     - 1 / 1, 7.40, none
     - 1 / 1, 9.03, none
     - 30 of 30 fire once at 1 pA
     - listed, k charges at 0.35 mV/ms
   * - sf_hot
     - 4 / 34, 11.85, 13.5
     - 4 / 32, 12.51, 13.3
     - ratio 12.02 to 13.30
     - listed, ratio
   * - fs_cold
     - 3 / 40, 9.71, 15.2
     - 3 / 56, 9.93, 12.5
     - refractory from 9.97 ms
     - kept
   * - fs_hot
     - 1 / 1, 9.74, none
     - 3 / 29, 9.62, 9.8
     - 20 of 30 below 10 ms, one latch
     - listed, refractory
   * - ss_cold_rclow
     - 2 / 9, 7.92, 194.7
     - 3 / 12, 9.22, 185.9
     - all met
     - kept
   * - ss_hot_rclow
     - 4 / 35, 9.69, 11.1
     - 4 / 36, 9.92, 10.5
     - refractory from 9.69 ms
     - kept
   * - ff_cold_rchigh
     - 3 / 28, 9.70, 48.4
     - 3 / 37, 9.93, 43.9
     - all met
     - kept
   * - ff_hot_rchigh
     - 3 / 26, 11.79, 12.5
     - 3 / 28, 11.51, 11.4
     - all met (ratio to 11.93)
     - kept
   * - ss_cold_038
     - 2 / 4, 7.82, 352.7
     - 2 / 5, 9.17, 339.3
     - 12 of 30 fire once at 1 pA
     - kept
   * - ss_cold_042
     - 3 / 13, 8.24, 113.1
     - 3 / 18, 9.40, 106.0
     - all met
     - kept
   * - ff_hot_038
     - 3 / 30, 11.68, 11.6
     - 3 / 32, 11.44, 10.6
     - refractory from 9.80 ms
     - kept
   * - ff_hot_042
     - 3 / 28, 11.73, 12.5
     - 3 / 29, 11.46, 11.4
     - all met
     - kept
   * - sf_cold_038
     - 1 / 1, 7.08, none
     - 1 / 1, 8.85, none
     - every sample fires once
     - listed, k charges slowly
   * - sf_cold_rclow
     - 1 / 1, 7.33, none
     - 1 / 1, 8.99, none
     - 30 of 30 fire once at 1 pA
     - listed, k charges slowly

Every crossing marked kept is a corner of ``signoff/lif_neuron.toml``, so CI measures every row there at the nominal sample. The others are listed in ``signoff/pending`` with their figures, and so is every kept crossing whose mismatch samples miss a row. No crossing fired at rest, and the prediction error of t_int stayed at or below 9% at every crossing.

The stronger first inverter lifted the ratio at the slow and cold crossings from 7.08 to 8.24 up to 8.85 to 9.40, and the latch at fs and 70 C is gone in the nominal run. There M_K could not pull mem below the earlier V_sw of 0.32 V against M_Na, and V_sw is now 0.35 V, so M_K has less far to pull. At sf and 0 C the neuron still stays in its first spike, because M_p2 charges k at about 0.35 mV/ms (the transient holds na at 0 V and mem at 0.46 V while k rises to 0.17 V in 0.5 s). The ratio at sf and 70 C rises above 12 because M_K leaks most where the nfet is fast and hot, while M_J's junction gives back only what it gives at ss_hot. The refractory period at the hot crossings and at fs and 0 C is met nominally with 0.5 to 2.5 ms to spare, which mismatch of the replica against M_K uses up. These are the subject of the mend at the skewed corners.

Margins
-------

Every binding row but model_rate, which waits for the Verilog-A model, is met at the five locked corners, at every mismatch sample there and at the nine kept crossings. The thinnest margins are fires_1p at ss_cold and ss_cold_038 (2 spikes, the second at 1 pA near 390 ms of the 500 ms), the refractory period at ss_hot_rclow (10.47 ms) and in the mismatch samples at ss_hot and ff_hot (10.07 ms), and the ratio at ff_hot_rchigh under mismatch (11.93).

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

Known limits
------------

The MIM capacitor sits over the transistors, and its edge crosses diffusion, poly, li1 and met1 there. The kit's rule capm.10 forbids that, but neither the KLayout deck nor Magic's rules check it, so it is not enforced here yet.

The model reads M_K's off current 10 to 12% low at 70 C, so at ss_hot, where M_J's junction cancels most of it, the predicted net leakage on mem is 0.02 pA too high. The test that compares it with an ngspice operating point stays in as an expected failure.

The tool's refractory model reads the fs corner at 0 C about 25% low (9.4 ms predicted against 12.5 ms measured), so it predicts a refractory miss at fs_cold that the run does not show.

The energy figure of the rate bench can come out negative (-30 fJ at ss_cold_038 for the earlier version), because the charge drawn from vdd between two spikes is then smaller than what the capacitors on the rail give back. It is a stretch row and gates nothing.

The tool's model has the topology of the schematic built in, so a netlist whose wiring differs (as in the planted fault mk_reset_open) is predicted as if it were right.
