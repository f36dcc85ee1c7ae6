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
     - high while the supply is above the release point, low below the trip point and during power-up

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

The output node o is pulled up by M_o1, a copy of the core current, and down by M_o2 from the comparator. Two keepers hold o low until the reference is ready. M_qr does so while kr is high, that is while ref has not risen. M_qd does so while kp is high. kp is an inverter of pg (M_du, a copy of the core current, against M_dd), and it is high while the amplifier has pulled pg low because the mirrors lack headroom, which is the case in dropout although ref may already have risen part of the way. C_o slows the rise of o. The first inverter after o (M_i1 over the long M_i2) reads o as low until o is near the rail, and M_i3 with M_i4 drives pgood.

Divider and comparator
~~~~~~~~~~~~~~~~~~~~~~

The divider is R_top over R_bot over R_sw, all of one unit segment. M_h shorts R_sw while pgood is low. The comparator's c falls when tap rises above ref, and o then rises.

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
   * - M_c1, M_c2
     - nfet_01v8
     - 8/8
   * - M_cl1, M_cl2
     - pfet_01v8_lvt
     - 2/20
   * - M_o1, M_o2, M_qr, M_qd, C_o
     - lvt pfet and nfet_01v8
     - 0.5/20 stack of 4, 1/4, 1/0.5, 1/0.5, 12/12
   * - M_i1, M_i2, M_i3, M_i4
     - pfet_01v8, nfet_01v8
     - 4/0.35, 0.42/8, 0.42/1, 0.42/1

The flattening step tried 22 and 26 segments of R_2a, whose slopes of ref from 0 C to 70 C at tt were -0.48 mV and +10.2 mV, and kept 22. The matching step predicted a trip sigma of 23.8 mV at ss_cold with the starting sizes, 6.3 sigma inside the window, so no device grew.

Measured figures
----------------

The figures below come from the whole ``signoff run signoff/brownout.toml`` of this version on the extracted layout, with the trip bench at 0.05 V/ms. Predicted figures are those of ``dielectric-sizer size`` in the same build, which works on the schematic.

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
     - 1.476 / 1.484
     - 1.533 / 1.543
     - 56.8 / 59.3
     - 1.543
     - 0.027
     - 0.288 / 0.287
   * - ss_cold
     - 1.477 / 1.481
     - 1.534 / 1.542
     - 56.8 / 60.7
     - 1.542
     - 0.029
     - 0.246 / 0.246
   * - ss_hot
     - 1.476 / 1.482
     - 1.532 / 1.544
     - 56.8 / 61.9
     - 1.544
     - 7.21
     - 0.248 / 0.248
   * - ff_cold
     - 1.473 / 1.479
     - 1.530 / 1.539
     - 56.7 / 60.0
     - 1.539
     - 1.40
     - 0.341 / 0.341
   * - ff_hot
     - 1.472 / 1.482
     - 1.529 / 1.541
     - 56.6 / 59.1
     - 1.541
     - 4.02
     - 0.343 / 0.343

Over the 30 mismatch samples at each corner, the 148 runs that gave a value met every row: the trip lay between 1.442 V and 1.522 V, the release between 1.502 V and 1.585 V, the hysteresis between 56.0 mV and 63.8 mV, the power-up point between 1.502 V and 1.585 V and held low at most 6.7 mV, with no extra edge. Two runs gave no value (section Numerical failures). On the schematic of the previous version the same rows read 1.481 V to 1.484 V for the trip and 57.4 mV to 60.7 mV for the hysteresis, so the extracted wiring moves the trip by at most 3 mV.

No corner shows an extra edge of pgood. The bench trips 4 to 10 mV above the prediction, which takes the comparator as ideal. The supply current is that of the settled operating point against the mean over the hold at the top of the bench's first ramp.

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

At ss_cold the supply current of 0.246 uA splits into 42 nA in each of the three core branches, 31 nA in the amplifier, 33 nA in the comparator, 10 nA in the dropout detector and 47 nA in the divider. The start-up, the output copy and the inverters draw below 0.1 nA. At ff_hot the split is 57 nA in each core branch, 36 nA in the amplifier, 57 nA in the comparator, 16 nA in the detector and 64 nA in the divider.

Crossings
~~~~~~~~~

The crossings of ``signoff/brownout_crossings.toml`` were run on the schematic with ``make crossings-brownout`` (outside CI), nominally and with 30 mismatch samples each. Every row is met nominally at all eight:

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
     - 1.479
     - 1.537
     - 58.0
     - 1.537
     - 0.009
     - 0.293
   * - sf_hot
     - 1.484
     - 1.542
     - 58.0
     - 1.542
     - 0.012
     - 0.295
   * - fs_cold
     - 1.481
     - 1.541
     - 59.8
     - 1.541
     - 0.011
     - 0.281
   * - fs_hot
     - 1.484
     - 1.542
     - 58.5
     - 1.542
     - 0.015
     - 0.283
   * - ss_cold_rclow
     - 1.479
     - 1.536
     - 57.8
     - 1.536
     - 0.012
     - 0.330
   * - ss_hot_rclow
     - 1.478
     - 1.538
     - 60.1
     - 1.539
     - 1.65
     - 0.331
   * - ff_cold_rchigh
     - 1.481
     - 1.542
     - 61.1
     - 1.542
     - 1.50
     - 0.255
   * - ff_hot_rchigh
     - 1.489
     - 1.546
     - 57.4
     - 1.546
     - 0.012
     - 0.258

Over the 240 mismatch samples, every sample that ran to the end met every row except ss_cold_rclow sample 4, whose run ended drawing 1.46 mA with ref at 0 V, about 4000 times the monitor's normal current, and which is counted as a failure with the broken runs below; the post script's checks of the rails and of current driven back into the supply do not catch it. The trip lay between 1.430 V and 1.526 V, the release between 1.488 V and 1.588 V, the hysteresis between 54.9 mV and 63.0 mV and the power-up point between 1.488 V and 1.588 V. Five more runs gave no value: four stopped on a time step too small and one left the rails.

The first run of the crossings found the start-up too weak at ff_hot with the passives high: nominally and in 10 of 30 samples the core stayed near zero current, because M_kd, then 4/1, sank more leakage at that corner than M_ku could source while ref was near 0.1 V, so kr stayed low, and pgood rose at 0.9 V on the stalled core. The same failure had shown in two ff_hot samples of the locked corners, and a third failure there left the core at full current. M_kd was made 0.42/4, which still holds kr at 0 V once ref stands, and all 14 failing cases then ran clean.

Mismatch
~~~~~~~~

The predicted sigma of ref at ss_cold was compared with 30 seeds of ngspice's own mismatch at that corner (tests/test_brownout_matching.py): 9.18 mV predicted against 9.06 mV measured. The predicted sigma of the trip point is 18.5 mV (ff_hot) to 21.9 mV (ss_cold). The largest shares of the spread of ref at ss_cold are those of M_p2, M_p3, Q_1 and M_p1, followed by the amplifier's loads and pair.

Numerical failures
~~~~~~~~~~~~~~~~~~

A few mismatch runs leave the physical solution in ngspice: within one time step some nets jump far outside the rails, or the run stops on a time step too small, often at the start-up or at a comparator edge. In one such run the nets of R_top stood 11 kV below ground, where the voltage coefficient of the kit's res_xhigh_po model makes its resistance negative, and with the kit's resistors replaced by linear ones the failing runs all ran clean. A tighter tolerance (reltol of 1e-4) and a time step of at most 50 us brought the share of such runs from about 6% to 1 to 2.5% (2 of 150 at the locked corners, 6 of 240 at the crossings); a step of 20 us, gear integration, rshunt and trtol did not remove the rest. The post script refuses a run whose pgood or ref leaves the rails by more than 0.1 V or that drives more than 1 uA back into the supply, so such a run gives no value rather than a figure. The mismatch rows therefore stay open, with the broken runs named in the pending list. On the extracted netlist of this version, 2 of the 150 runs at the locked corners stop in this way (ss_cold sample 1 and ss_hot sample 6, each on an overflow in a power of the res_xhigh_po model's expression), and no run stops on a time step or leaves the rails.

Layout
------

The monitor is drawn by the project's own generators, placer and router (``dielectric-sizer layout build/brownout/sized.toml``), and measures 81.1 by 226.3 um (18352 um2). From the top down it holds the resistor rows, the pnp array beside the comparator pair, the nfet rows and the pfet rows of the vdd well.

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

The pnp array holds Q_1 in the centre of the eight units of Q_2, at a pitch of 3.43 um (nwell.2a between the bases), where the collector rings of neighbouring units merge. Li1 bridges join every base ring to its collector ring and to the next unit's, so all bases and collectors of the array are one pin on vss. The comparator pair is a cross-quad of half-width units (two nfet_01v8 of 4/8 for each of M_c1 and M_c2, on the diagonals), with a dummy of the same size at both ends of each row, every terminal of a dummy on vss, inside a p tap guard ring. In sections wider than two tap reaches, the placer draws the substrate and well taps as strips across the section, so every diffusion lies within 14 um of a tap.

Every device instance carries its schematic instance name as GDS property 1 (``R_top_3``, ``Q_2_5``, ``M_c1``), and dummies, links and fills carry names of their own. The project's common-centroid check reads them:

    ``python3 -m dielectric_sizer.centroid GDS --pair M_c1=M_c2 --pair R_top=R_bot,R_sw [--report FILE]``

The centroid of a group is the mean of its instances' bounding-box centres in top coordinates, weighted by the boxes' areas, and a pair fails where its centroids lie more than one grid step (5 nm) apart. The check prints one line a pair and the count of violations, and exits with 1 on a violation and with 2 on a GDS that can't be read, a device without an instance or an instance without a name. ``make`` runs it on the built monitor for the comparator pair, the divider's halves, R_2a against R_2b and Q_1 against Q_2, and every offset is 0.000 nm in this version. The planted fault divider_centroid_offset moves the divider's lower half one column to the right, and the check reports an offset of 1400 nm.

The monitor has no MIM capacitor, so the capm.10 check does not apply to it.

Known limits
------------

- While pgood is high the start-up is off, because M_ku takes its source from pgb. A core that stops while pgood is high is never restarted, and pgood stays high, because o then floats near the rail and none of its pull-downs turns on (design review, fourth round, finding 32). A trial that took M_ku's source to vdd raised the failures to 18 of 155 samples and was not kept.
- 1 to 2.5% of the mismatch runs break in ngspice with the kit's res_xhigh_po model (above).
- The bench trips 4 to 10 mV above the prediction because the prediction takes the comparator as ideal.
- The sizer works on the schematic, and the extracted wiring is not fed back into its predictions.
- No Verilog-A model of the monitor exists yet, so model_trip and model_hysteresis are not measured.
