Brown-out monitor
=================

The monitor watches its own 1.8 V supply and drives pgood low while the supply lies below its trip point. It needs no reference or bias from outside. A divider of equal res_xhigh_po segments gives a fraction of the supply on tap, a current-mode bandgap core gives the reference ref near 0.74 V, and a comparator with an nfet input pair and lvt loads compares the two. The lowest segment of the divider is shorted while pgood is low, which sets the hysteresis.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - the monitored 1.8 V supply, also the block supply
   * - vss
     - ground
     - ground
   * - pgood
     - output
     - high while the supply is above the release point; low below the trip point, and during a power-up of 10 us or slower once the supply exceeds 0.8 V

Circuit
-------

Core
~~~~

The core is a current-mode (Banba) bandgap. Three equal pfet_01v8_lvt mirrors M_p1, M_p2 and M_p3 share the gate line pg. M_p1 feeds node a, where Q_1, a single vertical pnp_05v5_W0p68L0p68, lies beside R_2a. M_p2 feeds node b, where R_1 over Q_2, eight such pnp in parallel, lies beside R_2b. The amplifier, an nfet pair M_a1 and M_a2 with the lvt mirror load M_l1 and M_l2 and the resistor tail R_at, holds a at b through pg. Each branch then carries

    I = U_T ln(8) / R_1 + V_BE1 / R_2a,

a current proportional to absolute temperature through R_1 and one that falls with temperature through R_2a. M_p3 copies it into R_3, so that

    V_ref = R_3 (U_T ln(8) / R_1 + V_BE1 / R_2a).

The two terms cancel in temperature when R_2a / R_1 is near 10. The resistor tail lets the amplifier work before the core does. C_c, an lvt pfet used as a capacitor on pg, sets the amplifier's dominant pole and slows the turn-on of the core at start-up.

Each branch needs one base-emitter voltage and the drop of its mirror stack, so the core regulates from about 1.1 V at ss_cold. The comparator compares at ref, well below the trip.

Start-up and the ready signal
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core also holds a stable state with no current. While pgood is low, M_ku, a long pfet_01v8 with its source on pgb and its gate on ref, lifts kr as long as ref has not risen, and M_s then pulls pg down until the core runs. Once ref stands, M_kd holds kr at 0 V. Because the source of M_ku is pgb, the start-up draws nothing while pgood is high.

The output node o is pulled up by M_o1, a copy of the core current, and down by M_o2 from the comparator. Three keepers hold o low while the reference is not ready. M_qr does so while kr is high, that is while ref has not risen. M_qd does so while kp is high. kp is an inverter of pg (M_du, a copy of the core current, against M_dd), and it is high while the amplifier has pulled pg low because the mirrors lack headroom, which is the case in dropout although ref may already have risen part of the way. M_qz does so while kz is high, which marks a core that has stopped (below). C_o slows the rise of o. The first inverter after o (M_i1 over the long M_i2) reads o as low until o is near the rail, and M_i3 with M_i4 drives pgood. While the supply rises, pgb follows it once M_i1 turns on, and the wiring between pgb and pgood (3.5 fF in the extraction, against 1.2 fF from pgood to vss) and M_i3 lift pgood until M_i4 holds it. At the slow-nfet cold corners a regular nfet takes hold only near 0.8 V of supply, so M_i4 is a low-V_T nfet_01v8_lvt, which takes hold below 0.8 V of supply at ss_cold on the benches' ramps. A power-up faster than 10 us is not covered: there pgb lags the supply for longer, and M_i3 and the wiring lift pgood further.

Before the core starts, pg sits near vdd and M_o1 only leaks. M_ol, a pfet_01v8_lvt of the same kind with its gate, source and its own n-well on o and its drain on vss, leaks o towards vss by about as much, so o stays low until the core runs. Without it, on a ramp of 100 ms or longer at ff_hot, the leakage of M_o1 lifted o before the core started, the first inverter held pgb low, M_ku had no source and the core never started, while pgood followed vdd from 0.25 V. M_ol draws 37 pA at ff_hot and 136 pA at fs_hot (schematic trial), against the 10 nA of M_o1 in operation.

The stall detector restarts a core that stops while pgood is high, when the start-up has no source. M_zu, a pfet_01v8 of 0.42/1 with its source on tap and its gate on ref, is off while ref stands within a threshold of the tap (tap less ref is at most about 0.16 V at the full supply). Once ref has collapsed, it lifts kz from the tap, and M_zd, an nfet with its gate on ref, no longer holds kz at 0 V. M_qz then pulls o low, pgood falls, pgb rises, and M_ku lifts kr and restarts the core. M_zu draws only leakage while the core runs, from the tap, and adds no gate to it.

Divider and comparator
~~~~~~~~~~~~~~~~~~~~~~

The divider is R_top over R_bot over R_sw, all of one unit segment. M_h shorts R_sw while pgood is low. The comparator's c falls when tap rises above ref, and o then rises.

C_top, a MIM capacitor of 12 by 12 um across R_top, matches the capacitance of the tap (mostly the gate of M_c2 and the poly of the segments), so that the tap follows a falling supply instead of lagging it through R_top. Without it the tap lagged by about 30 mV of supply at 10 V/ms. The comparator pair is 4/4, small enough that its gates load the tap and ref little, and M_o2 is 0.42/2, so that the comparator's output swings fast at its small tail current.

The falling trip point is

    V_trip = V_ref (R_top + R_bot) / R_bot,

where R_bot includes R_sw. While pgood is low, R_sw is shorted, so the release point is V_ref (R_top + R_bot - R_sw) / (R_bot - R_sw), and the hysteresis is

    V_trip R_sw R_top / ((R_top + R_bot) (R_bot - R_sw)).

Shorting a segment of R_top instead would put the release below the trip, and the tool refuses it.

Sizing
------

``dielectric-sizer size spec/brownout.toml`` sizes the monitor in four steps.

1. Flat reference: the counts of R_2a and R_2b (equal) are set by secant steps so that ref is equal at 0 C and 70 C at tt. Each trial settles the netlist after a power-up ramp at both temperatures.
2. Matching: the spread of ref and the comparator's input offset are predicted from the kit's matching constants (the parameters sw_mm_* of the kit's models_global.spice). A probed copy of the netlist has a 0 V source in series with the gate of every MOS, at the first end of every resistor stack and at the emitter of every pnp, and ngspice's DC sensitivity analysis gives the derivative of ref and of c to each source. Each derivative is multiplied by the device's own sigma (A_VT over the square root of its gate area, the resistor's relative sigma times the voltage across it, U_T times the pnp's relative saturation-current sigma) and the products are added in squares. The comparator is probed with its tap input moved onto ref, so that it sits balanced. The spread of the trip point adds the divider's own mismatch. At ss_cold, where the spread is widest, the mirrors M_p1 to M_p3 and M_l1, M_l2 and the comparator loads grow in stack and the pairs M_a1, M_a2 and M_c1, M_c2 in width, the largest share first, until the trip window holds four sigma of the trip point.
3. Trip point: R_3 and the divider split are chosen together, ref staying between 0.6 V and 0.75 V, for the trip nearest ``v_trip_v`` with at least ``hysteresis_mv`` of hysteresis. A segment of R_3 moves the trip by less than a segment of the divider, so the two together land closer than the divider alone.
4. Report: at every corner of the limits file the tool settles the netlist, and writes to ``build/brownout/sizing.json`` ref, the trip, release and hysteresis, the supply current and that of each branch, the spread of ref, of the comparator offset and of the trip point, and the dropout supply of each branch. At the sf and fs corners of ``signoff/brownout_crossings.toml`` it reports the dropout and the currents too. It prints one line for each corner and the rows it expects to miss.

The dropout supply of a branch is the lowest supply at which the branch keeps its headroom, read from the settled node voltages and the saturation voltages of its devices: the mirror's output node plus the drop across its stack, and for the amplifier the larger of the load's gate voltage and the mirror's gate voltage, each above the tail and the input pair's saturation voltage. The core branches and the amplifier form one loop and take the largest of their figures, and ref and the comparator take that of the loop too.

The operating points are taken from a short power-up ramp (5 ms up, 2 ms held), because ngspice's operating point at gmin=1e-15 can settle on a solution with nets below ground, which no supply ramp reaches. Every net must lie within 0.1 V of the rails.

Sizes
-----

The spec gives the starting sizes and the sizer sets the segment counts of R_2a, R_2b, R_3 and the divider. The sized design (``build/brownout/sized.toml`` of this version) has these sizes, lengths in um:

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - Size
   * - M_p1, M_p2, M_p3
     - pfet_01v8_lvt
     - 2/20, stack of 4
   * - M_l1, M_l2
     - pfet_01v8_lvt
     - 2/20, stack of 4
   * - M_a1, M_a2
     - nfet_01v8
     - 20/10
   * - Q_1, Q_2
     - pnp_05v5_W0p68L0p68
     - one against eight
   * - R_1, R_2a, R_2b, R_3
     - res_xhigh_po
     - segments of 0.35/160: 2, 22, 22 and 13
   * - R_at, R_ct
     - res_xhigh_po
     - 5 segments of 0.35/160 each
   * - C_c
     - pfet_01v8_lvt
     - 10/10
   * - M_ku, M_kd, M_s
     - pfet_01v8, nfet_01v8
     - 0.42/16, 0.42/4, 0.42/8
   * - M_du, M_dd
     - pfet_01v8_lvt, nfet_01v8
     - 0.5/20 stack of 4, 0.42/1
   * - R_top, R_bot, R_sw
     - res_xhigh_po
     - segments of 0.35/160: 14, 13 and 1
   * - C_top
     - cap_mim_m3_1
     - 12 by 12
   * - M_c1, M_c2
     - nfet_01v8
     - 4/4
   * - M_cl1, M_cl2
     - pfet_01v8_lvt
     - 2/20
   * - M_o1, M_o2, M_qr, M_qd, C_o
     - lvt pfet and nfet_01v8
     - 0.5/20 stack of 4, 0.42/2, 1/0.5, 1/0.5, 12/12
   * - M_ol
     - pfet_01v8_lvt, own well on o
     - 2/20
   * - M_zu, M_zd, M_qz
     - pfet_01v8, nfet_01v8
     - 0.42/1, 0.42/4, 1/0.5
   * - M_i1, M_i2, M_i3, M_i4
     - pfet_01v8, nfet_01v8, pfet_01v8, nfet_01v8_lvt
     - 4/0.35, 0.42/8, 0.42/1, 0.42/1

The flattening step tried 22 and 26 segments of R_2a, whose slopes of ref from 0 C to 70 C at tt were -0.48 mV and +10.2 mV, and kept 22. The matching step predicted a trip sigma of 23.8 mV at ss_cold with the starting sizes, 6.3 sigma inside the window, so no device grew.

Measured figures
----------------

The figures below come from ``signoff sim signoff/brownout.toml trip --samples 30`` on the extracted layout of this version, whose trip bench is the one that CI runs. The bench ramps at 0.05 V/ms between 1.35 V and 1.71 V and fast elsewhere, and reaches 1.35 V from 0 V in 10 us, where the core starts. pgood rises and falls back within a microsecond on that first ramp, as pgb follows the supply, so held low is read there from a run of the first ramp alone in steps of at most 12.5 ns (the figures move by under 0.2% at 6.25 ns), with pgood read where vdd passes 0.8 V and 1.3 V between two points, and from the whole run after it. Predicted figures are those of ``dielectric-sizer size`` in the same build, which works on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip, predicted / bench (V)
     - Release, predicted / bench (V)
     - Hysteresis, predicted / bench (mV)
     - Power-up (V)
     - Held low (mV)
     - Supply, predicted / bench (uA)
   * - tt
     - 1.476 / 1.486
     - 1.533 / 1.542
     - 56.8 / 56.7
     - 1.542
     - 0.03
     - 0.286 / 0.286
   * - ss_cold
     - 1.477 / 1.481
     - 1.534 / 1.541
     - 56.8 / 60.3
     - 1.541
     - 1.31
     - 0.245 / 0.244
   * - ss_hot
     - 1.476 / 1.484
     - 1.532 / 1.544
     - 56.8 / 59.4
     - 1.544
     - 0.04
     - 0.247 / 0.246
   * - ff_cold
     - 1.473 / 1.480
     - 1.530 / 1.539
     - 56.7 / 58.5
     - 1.539
     - 0.06
     - 0.339 / 0.339
   * - ff_hot
     - 1.472 / 1.484
     - 1.529 / 1.542
     - 56.6 / 57.1
     - 1.542
     - 0.03
     - 0.342 / 0.341

Over the 30 mismatch samples at each corner, the 149 runs that gave a value met every row: the trip lay between 1.439 V and 1.541 V, the release between 1.498 V and 1.602 V, the hysteresis between 52.8 mV and 62.2 mV, the power-up point between 1.498 V and 1.602 V and held low at most 2.60 mV (ss_cold sample 6), with no extra edge. One run gave no value (section Numerical failures).

No corner shows an extra edge of pgood. The bench trips 4 to 13 mV above the prediction, which takes the comparator as ideal. The supply current is that of the settled operating point against the mean over the hold at the top of the bench's first ramp.

Supply transients
~~~~~~~~~~~~~~~~~

Four benches of the project's own check the monitor on a moving supply, each with pgood driving 10 fF. The slew bench starts at 1.8 V and lets vdd fall to 0 V at 10 V/ms from 20 us. Its operating point starts from the working point at tt (``.nodeset`` of the core, comparator and output nets), so that ngspice settles on the running core and not on its stopped or saturated states, and a power-up of its own in every mismatch run took CI past its hour (62 minutes on two cores). The fast bench raises vdd to 1.8 V in 10 us, lets the core settle until 300 us, lets vdd fall to 0 V at 30 V/ms and then raises it back to 1.8 V at 3.6 V/ms, where it reads the ready delay from the tap rising through ref to pgood rising. The powerup bench ramps vdd from 0 V to 1.8 V in 10 us and in 36 ms, and the powerup_slow bench in 1 s, each run held for 20 ms; the 1 s ramp is a bench of its own, so that a run that ngspice breaks there leaves the figures of the faster ramps. As in the trip bench, held low on the 10 us ramp is read from a run of the ramp alone, in steps of at most 25 ns (the figures move by under 1% at 12.5 ns). Ramps faster than 10 us are not covered. The recover bench raises vdd in 10 us and, from 500 us to 505 us, ties pg to vdd through a switch, which stops the core while pgood is high.

The rows of these benches are the project's own, in ``signoff/brownout.toml``, and tighten the specification: the trip window and held_low on the 10 V/ms fall at every corner and in every mismatch sample, the power-up point (1.35 to 1.71 V on the slow ramps, at most the full supply on the 10 us ramp), held_low and the extra edges of each ramp at every corner, and on the stop that pgood falls, that ref returns within 1% in at most 1 ms and that pgood is high again at the end. The trip window and held_low on the 30 V/ms fall are stretch rows at every corner, and the fast bench runs nominally only, because a second fall in every mismatch run would take CI past its hour.

The figures below are those of ``signoff sim signoff/brownout.toml trip slew fast powerup powerup_slow recover --samples 30`` on the extracted layout of this version, which also ran 30 mismatch samples of the fast, powerup, powerup_slow and recover benches at tt; the 1 s ramp comes from a second run of ``trip powerup_slow`` with the bench's present tolerances. A slew bench that powered up in 10 us and settled for 300 us before the fall read the same trips within 1.5 mV nominally.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip at 10 V/ms, nominal / over 30 samples (V)
     - Trip at 30 V/ms (V)
     - Held low at 30 V/ms (mV)
     - Ready delay (us)
     - Power-up at 36 ms / 1 s (V)
     - Held low at 10 us (mV)
     - ref back after the stop (us)
   * - tt
     - 1.428 / 1.393 to 1.475
     - 1.304
     - 0.032
     - 62.4
     - 1.542 / 1.537
     - 0.04
     - 217.0
   * - ss_cold
     - 1.427 / 1.388 to 1.478
     - 1.291
     - 1356
     - 73.2
     - 1.541 / 1.536
     - 51.9
     - 170.3
   * - ss_hot
     - 1.407 / 1.370 to 1.459
     - 1.280
     - 1309
     - 92.5
     - 1.544 / 1.537
     - 0.05
     - 274.0
   * - ff_cold
     - 1.438 / 1.403 to 1.482
     - 1.323
     - 0.032
     - 43.6
     - 1.538 / 1.534
     - 0.23
     - 182.1
   * - ff_hot
     - 1.424 / 1.393 to 1.471
     - 1.320
     - 0.0041
     - 60.1
     - 1.542 / 1.538
     - 0.03
     - 195.5

On the 10 V/ms fall held_low stays at most 1.34 mV in every sample, and the worst trip, 1.370 V at ss_hot sample 16, lies 20 mV inside the window. On the 10 us ramp held low is highest at ss_cold (51.9 mV), where pgb follows the supply last, and below 0.3 mV at the other corners; over 30 samples at tt it stays below 0.05 mV. Over the same samples at tt the 1 s ramp gave no value in 2 runs (ref jumped far below 0 V while the core started) and rose at 1.500 to 1.590 V in the other 28. The trip on a fast fall is lower than on the slow ramp because the comparator, with its tail of 33 to 57 nA, needs about 3 us to swing c at 5 mV/us of overdrive, and because ref droops by 7 to 18 mV while the amplifier sinks pg's capacitance to ground as pg follows vdd down. At 30 V/ms both rows miss: the trip lies at 1.28 to 1.32 V, and at ss_cold and ss_hot pgood stays high on its own charge while vdd falls through 1.3 V. The 10 us ramp gives no extra edge anywhere, and pgood rises about 100 us after the ramp at the full supply. pgood falls after the stop at every corner, within 7 us of its end, and stands high again within the run.

Reference and dropout
~~~~~~~~~~~~~~~~~~~~~

The predicted reference lies between 0.7362 V (ff_hot) and 0.7385 V (ss_cold) at the five corners and between 0.7366 V and 0.7376 V at sf and fs. The dropout supply of the core, which the amplifier sets, and of the comparator:

.. list-table::
   :header-rows: 1

   * - Corner
     - Core and amplifier (V)
     - ref and comparator (V)
   * - tt
     - 0.999
     - 1.014
   * - ss_cold
     - 1.096
     - 1.096
   * - ss_hot
     - 0.972
     - 1.015
   * - ff_cold
     - 1.002
     - 1.023
   * - ff_hot
     - 0.889
     - 1.071
   * - sf_cold
     - 1.186
     - 1.186
   * - sf_hot
     - 1.062
     - 1.062
   * - fs_cold
     - 0.977
     - 1.021
   * - fs_hot
     - 0.884
     - 1.066

Every branch works at 1.30 V at ss_cold and sf_cold. The report was compared with an ngspice DC sweep of the supply at ss_cold, where each branch's current left a 5% band of its value at 1.8 V within 0.05 V of the reported supply.

At ss_cold the supply current of 0.245 uA splits into 42 nA in each of the three core branches, 31 nA in the amplifier, 31 nA in the comparator, 10 nA in the dropout detector and 47 nA in the divider. The start-up, the output copy, the stall detector and the inverters draw below 0.1 nA. At ff_hot the split is 57 nA in each core branch, 36 nA in the amplifier, 55 nA in the comparator, 16 nA in the detector, 64 nA in the divider and 0.9 nA in the output copy.

Crossings
~~~~~~~~~

The crossings of ``signoff/brownout_crossings.toml`` were run on the extracted layout of this version with ``make crossings-brownout`` (outside CI): the trip and slew benches nominally and with 30 mismatch samples each, the fast, powerup and recover benches nominally. Every row of the trip bench is met nominally at all eight:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trip (V)
     - Release (V)
     - Hysteresis (mV)
     - Power-up (V)
     - Held low (mV)
     - Supply (uA)
   * - sf_cold
     - 1.478
     - 1.537
     - 58.7
     - 1.537
     - 5.70
     - 0.290
   * - sf_hot
     - 1.485
     - 1.543
     - 57.9
     - 1.543
     - 0.03
     - 0.294
   * - fs_cold
     - 1.483
     - 1.541
     - 58.3
     - 1.541
     - 0.03
     - 0.278
   * - fs_hot
     - 1.484
     - 1.543
     - 59.3
     - 1.543
     - 0.04
     - 0.280
   * - ss_cold_rclow
     - 1.478
     - 1.537
     - 59.1
     - 1.537
     - 1.32
     - 0.327
   * - ss_hot_rclow
     - 1.482
     - 1.539
     - 56.8
     - 1.539
     - 0.04
     - 0.329
   * - ff_cold_rchigh
     - 1.483
     - 1.543
     - 59.5
     - 1.543
     - 0.06
     - 0.253
   * - ff_hot_rchigh
     - 1.489
     - 1.547
     - 58.0
     - 1.547
     - 0.03
     - 0.256

Over the 240 mismatch samples of the trip bench, the 239 runs that gave a value met every row: the trip lay between 1.436 V and 1.545 V, the release between 1.493 V and 1.604 V, the hysteresis between 53.8 mV and 61.4 mV, the power-up point between 1.493 V and 1.604 V and held low at most 59.0 mV (sf_cold sample 1; the slow-nfet cold corners are where pgb's rise lifts pgood most), with no extra edge. ff_cold_rchigh sample 1 left the physical solution in its operating point at 0 V (5.6 mA into vdd at 0 ms).

The supply transients at the crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trip at 10 V/ms, nominal / lowest of 30 samples (V)
     - Trip at 30 V/ms (V)
     - Held low at 30 V/ms (mV)
     - Ready delay (us)
     - Power-up at 36 ms / 1 s (V)
     - Held low at 10 us (mV)
     - ref back after the stop (us)
   * - sf_cold
     - 1.439 / 1.397
     - 1.312
     - 0.06
     - 52.9
     - 1.537 / 1.529
     - 78.4
     - 152
   * - sf_hot
     - 1.425 / 1.389
     - 1.308
     - 0.04
     - 80.1
     - 1.542 / 1.535
     - 0.04
     - 235
   * - fs_cold
     - 1.423 / 1.389
     - 1.289
     - 1347
     - 59.6
     - 1.541 / 1.536
     - 0.04
     - 247
   * - fs_hot
     - 1.406 / 1.373
     - 1.296
     - 1314
     - 78.0
     - 1.543 / 1.539
     - 0.05
     - 236
   * - ss_cold_rclow
     - 1.430 / 1.404
     - 1.362
     - 0.016
     - 50.0
     - 1.537 / 1.533
     - 52.6
     - 209
   * - ss_hot_rclow
     - 1.415 / 1.380
     - 1.296
     - 1324
     - 68.3
     - 1.539 / 1.535
     - 0.05
     - 215
   * - ff_cold_rchigh
     - 1.437 / 1.399
     - 1.307
     - 0.0038
     - 60.9
     - 1.543 / no value
     - 0.23
     - 231
   * - ff_hot_rchigh
     - 1.418 / 1.383
     - 1.313
     - 0.0014
     - 84.2
     - 1.547 / 1.542
     - 0.03
     - 247

The transients at the crossings come from ``signoff sim signoff/brownout_crossings.toml slew fast powerup powerup_slow recover`` at the eight crossings, and the 1 s ramp from a second run of powerup_slow with the bench's present tolerances. Held low on the 10 V/ms fall stays at most 2.63 mV in every one of the 240 samples, held low on the 10 us ramp is highest at sf_cold (78.4 mV) and ss_cold_rclow (52.6 mV), and pgood falls and the core restarts at every crossing. As at the locked corners, both rows at 30 V/ms miss. The 1 s ramp gave no value at ff_cold_rchigh, where ref jumped to 1.21 V at 0.70 V of supply while the core started; it stays open in the pending list (``study:crossings:brownout``).

The first run of the crossings, on the schematic of an earlier version, found the start-up too weak at ff_hot with the passives high: nominally and in 10 of 30 samples the core stayed near zero current, because M_kd, then 4/1, sank more leakage at that corner than M_ku could source while ref was near 0.1 V, so kr stayed low, and pgood rose at 0.9 V on the stalled core. The same failure had shown in two ff_hot samples of the locked corners, and a third failure there left the core at full current. M_kd was made 0.42/4, which still holds kr at 0 V once ref stands, and all 14 failing cases then ran clean.

Mismatch
~~~~~~~~

The predicted sigma of ref at ss_cold was compared with 30 seeds of ngspice's own mismatch at that corner (tests/test_brownout_matching.py): 9.18 mV predicted against 9.06 mV measured. The predicted sigma of the trip point is 18.5 mV (ff_hot) to 21.9 mV (ss_cold). The largest shares of the spread of ref at ss_cold are those of M_p2, M_p3, Q_1 and M_p1, followed by the amplifier's loads and pair.

Numerical failures
~~~~~~~~~~~~~~~~~~

A few runs leave the physical solution in ngspice: within one time step some nets jump far outside the rails, or the run stops on a time step too small or on an overflow in the kit's res_xhigh_po expression, most often while the core starts or at a comparator edge. In the broken runs of this version the nodes between the segments of a resistor chain stood at about 13 MV, alternating in sign. Far outside the rails the voltage coefficient of the res_xhigh_po model turns each segment into a source of a bounded current (about 1.4 uA) whatever its voltage, so such a state solves ngspice's equations. With the kit's resistors replaced by linear ones, the failing runs of an earlier version all ran clean. The post scripts refuse a run whose pgood or ref leaves the rails by more than 0.5 V, which no physical excursion reaches (pgood stands at most 0.12 V above vdd on a 30 V/ms fall, and the stop of the recover bench lifts ref 0.12 V above it), that drives more than 1 uA back into the supply, or that draws more than 5 uA (a settled monitor draws 0.24 to 0.35 uA) or finds ref outside 0.6 to 0.8 V while the supply holds at its top, before each fall, before the stop and at the end of each run. The last two catch a run that ends in a wrong state with clean edges, as one with uic did, which drew 1.27 mA to its end. Such a run gives no value rather than a figure, and the rows it belongs to stay open.

The trip bench's structure was chosen on the 150 fixed samples and 5 corners of the previous version, whose M_i4 was a regular nfet (``signoff sim ... trip --samples 30`` on the extracted layout); the last row is this version:

.. list-table::
   :header-rows: 1

   * - First ramp to 1.3 or 1.35 V
     - Slow windows
     - Largest step
     - Runs without a value
     - CPU time of one run at ss_hot
   * - 0.05 V/ms from 0 V (the previous bench)
     - 0 to 1.8 V
     - 50 us
     - not run on the previous version (2 of 155 on the one before)
     - 16.9 s
   * - 1 V/ms
     - 1.3 to 1.8 V
     - 100 us
     - 10 of 155 (6 jumps while the core starts at 0.64 to 0.70 V)
     - 7.5 s
   * - 1 V/ms
     - 1.3 to 1.8 V
     - 50 us
     - 3 of 155
     - 12.6 s
   * - 10 us
     - 1.35 to 1.71 V
     - 100 us
     - 4 of the first 93 (then stopped; one run ran 6 CPU-minutes without ending)
     -
   * - 10 us (the previous version)
     - 1.35 to 1.71 V
     - 50 us
     - 2 of 155 (tt sample 11, an overflow in the res_xhigh_po expression, and ss_hot sample 10, 1.1 mA into vdd at 3.35 ms)
     - 8.1 s
   * - 10 us, with M_i4 an nfet_01v8_lvt
     - 1.35 to 1.71 V
     - 50 us
     - 4 of 155 (tt sample 15 and ff_cold samples 19 and 29 jumped at pgood's edges, ss_cold sample 26 broke in its operating point)
     - 5.7 s (with the 12 us run of the first ramp)
   * - 10 us, trtol=1 (this version)
     - 1.35 to 1.71 V
     - 50 us
     - 1 of 155 (ss_cold sample 26, an overflow in the res_xhigh_po expression in its operating point at 0 V, from which ngspice recovers by gmin stepping); 1 of 240 at the crossings (ff_cold_rchigh sample 1, 5.6 mA into vdd from its operating point)
     - 11.0 s (with the 12 us run of the first ramp in steps of 12.5 ns)

The slew bench gave a value in all 155 runs with its operating point started from the working point; with a power-up of 10 us and 300 us of settling before the fall instead, tt sample 11 stopped on an overflow in the res_xhigh_po expression, as in the trip bench. On 30 fresh samples each at sf_cold and ff_hot (``--seed 7``, samples 70001 to 70030), the trip bench and the slew bench with the power-up gave a value in all 120 runs and met every row. On the 1 s ramp, nominally at the five corners and the eight crossings of this version, ngspice left the physical solution or ran 20 CPU-minutes without ending at ff_cold and ff_cold_rchigh with steps of at most 2 ms; at four corners with 1 ms, at two with 4 ms, at four with reltol 1e-3, and at two with gear integration; with trtol=1, which the powerup_slow bench uses, at ff_cold_rchigh only. Gear integration ran one nominal 1 s ramp for 16 CPU-minutes without ending and left the rails in another, and ngspice's KLU solver made the trip bench slower, so neither is used. An operating point taken at the full supply from ngspice's own first guess can land on the core's other equilibria, so the slew bench gives it the working point at tt as its start, and the other benches start from 0 V.

Layout
------

The monitor is drawn by the project's own generators, placer and router (``dielectric-sizer layout build/brownout/sized.toml``), and measures 81.1 by 227.5 um (18442 um2). From the top down it holds the resistor rows, the pnp array beside the comparator pair, C_top and M_ol, the nfet rows and the pfet rows of the vdd well. C_top lies 3 um beyond the comparator's guard ring, and the box around its plates is kept clear of every other shape, so that no li1 or met1 runs under its capm. M_ol stands over an n-tap on o in a well of its own, at least nwell.2a from every other well.

Every res_xhigh_po segment is one straight bar 0.35 um wide, with a 0.19 by 2.0 um contact slot in each head. The poly resistor marker runs from one slot to the other, so it is exactly the segment's length, and Magic extracts sky130_fd_pr__res_xhigh_po_0p35 with the netlist's l. The netlist names the resistor by its width for the same reason. The segments stand side by side at a pitch of 0.70 um, which licon.2c sets between the facing slots, under one urpm, psdm and npc each, because separate implants of single segments at that pitch break npc.2. A chain runs up its even segments and down its odd ones. Neighbouring columns are joined on li1 between their heads, and every other link leaves both heads on li1 stubs to a met1 bar on a level of its own chain, so the links of two chains cross only as li1 under met1. Links of nets that only the chain uses are hidden from the router.

.. list-table::
   :header-rows: 1

   * - Row
     - Columns, left to right
   * - divider
     - two dummies, R_top against R_bot and R_sw in the pattern A B B A seven times, two dummies
   * - core
     - two dummies, R_2a against R_2b in the pattern A B B A eleven times, R_3, R_1, R_at, R_ct, two dummies

Each half of an A B B A interleave has the same mean column, so the halves share their centroid. The dummies are full segments with both heads on vss.

The pnp array holds Q_1 in the centre of the eight units of Q_2, at a pitch of 3.43 um (nwell.2a between the bases), where the collector rings of neighbouring units merge. Li1 bridges join every base ring to its collector ring and to the next unit's, so all bases and collectors of the array are one pin on vss. The comparator pair is a cross-quad of half-width units (two nfet_01v8 of 2/4 for each of M_c1 and M_c2, on the diagonals), with a dummy of the same size at both ends of each row, every terminal of a dummy on vss, inside a p tap guard ring. In sections wider than two tap reaches, the placer draws the substrate and well taps as strips across the section, so every diffusion lies within 14 um of a tap.

Every device instance carries its schematic instance name as GDS property 1 (``R_top_3``, ``Q_2_5``, ``M_c1``), and dummies, links and fills carry names of their own. The project's common-centroid check reads them:

    ``python3 -m dielectric_sizer.centroid GDS --pair M_c1=M_c2 --pair R_top=R_bot,R_sw [--report FILE]``

The centroid of a group is the mean of its instances' bounding-box centres in top coordinates, weighted by the boxes' areas, and a pair fails where its centroids lie more than one grid step (5 nm) apart. The check prints one line a pair and the count of violations, and exits with 1 on a violation and with 2 on a GDS that can't be read, a device without an instance or an instance without a name. ``make`` runs it on the built monitor for the comparator pair, the divider's halves, R_2a against R_2b and Q_1 against Q_2, and every offset is 0.000 nm in this version. The planted fault divider_centroid_offset moves the divider's lower half one column to the right, and the check reports an offset of 1400 nm.

``make`` also runs the project's capm.10 check on the monitor for C_top, and it reports no marker in this version.

Known limits
------------

- On a fall of 30 V/ms the trip lies at 1.28 to 1.32 V, and at ss_cold and ss_hot pgood stays high on its own charge while vdd falls through 1.3 V (stretch rows fast_trip and fast_held_low). A stronger core amplifier, which would cut the droop of ref, made the core oscillate after a restart.
- The core has a third equilibrium besides the stopped one and the working one, with ref near the rail (1.73 V at tt, pg at 0.44 V, 8.4 uA drawn), which ngspice's operating point at 1.8 V found in a trial of the stall detector. pgood is low there. No bench that starts from 0 V reached it, nor did the stop of the recover bench.
- The stall detector needs the tap a pfet threshold above the collapsed ref. The stop was run at 1.8 V at every corner and at 1.55 V and 1.65 V at tt and ss_cold (harness runs on the extracted netlist of the previous version, whose M_i4 was a regular nfet; M_i4 only drives pgood), and each time pgood fell and ref returned within 175 to 297 us. It was not run between the trip and 1.55 V.
- A power-up in 10 us lifts pgood while pgb follows the supply, through the wiring between pgb and pgood and through M_i3, most at the slow-nfet cold corners: held low on the powerup bench reads 51.9 mV at ss_cold and 78.4 mV at sf_cold nominally, and at most 108 mV over the 29 of 30 mismatch samples that ran at each (sample 1 of each; ``signoff sim signoff/brownout_crossings.toml powerup --samples 30 --corner ss_cold,sf_cold``, outside CI, where ss_cold sample 26 broke in its operating point and sf_cold sample 9 left the rails on the 36 ms ramp), and on the trip bench's first ramp up to 59.0 mV over the samples at sf_cold, against the limit of 200 mV. The 36 ms and 1 s ramps keep it below 0.1 mV. Ramps faster than 10 us are not covered: on a 5 us ramp into a logic gate at ss_cold, pgood stood at about 0.35 V with the supply at 0.8 V (harness run on this version's extracted netlist).
- 1 of the 155 runs of the trip bench breaks in ngspice with the kit's res_xhigh_po model, so its mismatch rows stay open (above).
- The trip bench trips 4 to 13 mV above the prediction because the prediction takes the comparator as ideal.
- The sizer works on the schematic, and the extracted wiring is not fed back into its predictions.
- No Verilog-A model of the monitor exists yet, so model_trip and model_hysteresis are not measured.
