Design review
=============

The plan was reviewed once before design work began, against the requirements, the plan itself and the locked specification. One pass looked for failures in ordinary operation (A), one for failures at limits, on errors and on mode changes (B), and one for budgets that do not close (C). Every finding below was accepted and the plan was changed to fix it. The last column names the test or the signoff row that covers the finding, or the issue of the plan in which that cover is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The hysteresis has the wrong sense or is four times too small (A, B). With a 1.2 V reference and a 1.5 V trip, shorting a segment of R_top while pgood is low puts the release 20 to 30 mV below the trip, so pgood chatters. Shorting a segment of R_bot sized by the earlier formula gives only 5 to 8 mV.
     - high
     - The lowest segment of R_bot is shorted while pgood is low, and the hysteresis is V_trip R_sw R_top / ((R_top + R_bot)(R_bot - R_sw)).
     - tests/test_brownout_sizing.py: the formula against a hand value, the sense of the release, and a switch across R_top refused; the trip rows hysteresis and clean_edges, met on the schematic at the five corners in the whole run of the monitor (the layout follows).
   * - 2
     - A 1.2 V bandgap compared at 1.2 V has no headroom at the trip (A, B, C). At ss_cold a pfet_01v8 diode needs 0.9 to 1.0 V, an nfet 0.6 V and a pnp 0.72 V, so the core and the comparator stop working before a 1.5 V trip.
     - high
     - A sub-volt current-mode reference near 0.6 to 0.75 V, lvt mirrors and loads, and an nfet pair comparing at that level. Every branch works at 1.30 V at ss_cold, and the tool reports the dropout supply of each branch at every corner.
     - The tool's dropout report of each branch at every corner and at sf and fs (at most 1.186 V, at sf_cold), tests/test_brownout_dropout.py, which compares it with an ngspice DC sweep at ss_cold, and ref_fall_v of the trip bench.
   * - 3
     - pgood can rise at power-up before the reference regulates (B). With the tap at 0.8 vdd above an unsettled reference, pgood rises near 0.8 V, and a startup row with only a maximum would pass.
     - high
     - pgood is low by default and rises only once the reference is ready. The locked rows power_up (startup_v from 1.35 to 1.71 V) and held_low (pgood at most 200 mV for vdd from 0.8 to 1.3 V) have mismatch rows too.
     - The trip rows power_up and held_low, met on the schematic at the five corners and the eight crossings, and their mismatch rows, met in every sample that ran; the keepers M_qr and M_qd hold pgood low until ref stands and the core leaves dropout (brown-out manual, sections Start-up and the ready signal, and Crossings, which also records a start-up too weak at ff_hot that the crossings found and that was mended).
   * - 4
     - Benches fail at their own edges (B). With the net of M_K open the neuron latches after one spike, interval measures fail, the run is voided, and a voided run catches no fault. The clean design can reach the same state at ss_cold.
     - medium
     - Spikes are counted from the waveform with no measure that can fail, and a missing crossing prints a failing figure. Each fault patch is run once before it is entered.
     - Unit tests of the post scripts on runs with one spike and with none (tests/test_post.py), and the faults mk_reset_open and mst_widened, which signoff plants and catches.
   * - 5
     - A wildcard pending row hides regressions (B). While lif_neuron:* stands, a row that was met and is missed again still gives SIGNOFF OPEN.
     - medium
     - After the first whole run of a block the wildcard is replaced by one row for each failing item, and each row is removed where its item passes. The locked list is narrowed at every review.
     - signoff/pending, printed by CI after each run.
   * - 6
     - The refractory equation assumes that k charges to V_DD (A). At ff_hot and 10 pA k peaks near 0.25 V, and the formula gives 15.1 ms where the transient shows 6.9 ms.
     - high
     - t_ref uses V_k,peak and the release tail, with C_k fitted against bias.
     - tests/test_neuron_sim.py compares the tool's interval between the first two spikes and its V_k,peak with a ff_hot transient at 10 pA.
   * - 7
     - The tool predicted the time to V_sw while the bench timed the VDD/2 crossing of mem (A, C). V_sw moves from 0.16 V to 0.27 V over the corners, so the prediction was off by up to 32% at ff_hot.
     - high
     - A spike is the falling edge of na through VDD/2 in the locked rows, in the benches and in the tool, and t_int ends at the first spike. The tool models the onset of M_Na near V_sw.
     - The rate bench counts spikes on na (benches/rate.sp, tests/test_post.py), and the locked row prediction is measured at every corner after extraction.
   * - 8
     - C_mem cannot be connected (A). The MIM top plate is reached only through via3 from met4, and the router uses li1 to met2.
     - medium
     - The MIM generator draws its own met4 strap, a via3 onto a met3 island and a via2 down to a met2 pin outside capm. mem is on the top plate and vss on the met3 bottom plate.
     - signoff lvs of lif_neuron.
   * - 9
     - A rail-gated or off M_ST cannot meet the refractory window (C). Its off current spreads 220 to 290 times from ss_cold to ff_hot, while the rows allow about 45 times.
     - high
     - M_ST is a diode-connected replica of M_K with ratio a, so t_ref = n U_T C_k / (a I_in), and C_k / a is at least 2.9 pF.
     - The locked rows refractory and fires_1p at every corner and mismatch sample.
   * - 10
     - Junction leakage on mem breaks the quiet row at 70 C (C). A single-finger M_Na 4.2 um wide leaks 0.32 pA at ss_hot, a net +0.17 pA against a +0.1 pA budget, so the neuron fires after 104 ms. A survey with zero junction areas hid this.
     - high
     - Devices are characterised with the junction areas and perimeters that Magic extracts. M_Na and M_K are folded around a shared drain on mem, and junction leakage is budgeted at every corner.
     - The locked row quiet at every corner, the device tables with drain junctions per area and sidewall, and tests/test_neuron_sim.py, which compares the leakage on mem with an ngspice operating point at ss_hot and ff_hot. The ss_hot case is a listed miss (see the neuron manual).
   * - 11
     - Both stretch budgets close only at tt (C). The crossover current of the first inverter costs about 70 fJ at tt and 2 pJ at ff_hot per spike. The 0.5 uA of the monitor reaches 0.72 uA at ff_hot with res low.
     - medium
     - The first inverter is current-starved (peak crossover current at most 10 pA at tt). The monitor's current is split at ff_hot with res low, about 0.36 uA at nominal, with a divider of at least 17 MOhm.
     - The stretch row energy_per_spike of the rate bench, measured at every corner and still missed; the stretch row supply_current of the trip bench, met on the schematic at the five corners (0.25 to 0.34 uA), and the tool's current of each branch of the monitor.

Two limits were found after the review in a trial of the replica of finding 9, and the plan states both. A replica built from a unit length other than that of M_K does not track it (0.42/20 units against 0.42/4 units spread 80 times over the corners). A diode-connected M_ST leaves k at rest where its current equals the leakage of M_p2, so M_K then sinks 1/a times that leakage from mem, and with an lvt M_p2 the neuron never fired. The spec reader refuses a replica whose unit differs from that of M_K and an lvt M_p2, and tests/test_spec_netlist.py holds both cases. The leakage of a regular M_p2 at rest enters the tool only through its integrated neuron model.

The CI time, the mismatch of the divider and the offset of the bandgap core were recomputed in the review and close. About 200 ngspice runs of about 9 s each fit into 15 minutes on 2 cores, the divider mismatch moves the trip by about 1.5 mV, and the core offset fits the trip window with mirror and pair devices of at least 10 um2.

Second round
------------

The plan was changed after the first closed neuron failed at the skewed corners, in its treatment of process skew and the crossings of the neuron, of capm.10, of mismatch at every corner and of the order of work. That change was reviewed against the requirements, the plan, the findings above and the locked specification, and every finding below was accepted and fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The fix for capm.10 fails the rule as the kit itself codes it, and without that fix the area does not close. The kit's older KLayout deck marks every edge of nwell, diff, tap, poly, li1 or met1 that lies inside capm, so a diffusion wholly under a 9.6 um capm gives four markers. Moving C_mem off the transistors adds about 98 um2 to a block of 395 um2, against a limit of 400 um2.
     - high
     - The project's rule script codes capm.10 in the same way as the kit's deck. C_mem is stacked over one MOS plate, which is C_k, or a decoupling plate where a larger C_k would slow the charge of k. The nwell, diff and poly of that plate reach past capm on every side, and every contact, li1 and met1 shape lies outside it. The layout step for capm.10 comes after the mend, because the mend may change C_k.
     - The project's capm.10 check (``python3 -m dielectric_sizer.capm``), which ``make`` runs on every built GDS and which fails the build on any marker; its unit tests on small layouts, among them a device wholly under capm, which must fail, and one compared with a hand count; the planted fault capm_offset; and the area row (317.2 um2 with C_mem over C_k).
   * - 13
     - The trip of the monitor cannot stay in its window over mismatch with lvt mirrors of 10 um2. The kit gives pfet_01v8_lvt a matching constant of 10.89 mV um, 3.2 times that of nfet_01v8, so two devices of 10 um2 differ by 4.9 mV. At a gm/I_D of 10 per volt this is about 5% of the mirror current (73 mV on a 1.5 V trip), and in weak inversion about 15%.
     - high
     - The mirrors that set V_ref or the PTAT ratio are sized from the kit's matching constants for a ratio error of at most about 1.5%. The dropout criterion holds at ss_cold and at sf_cold. The crossings of the monitor are run on the schematic before its layout is drawn.
     - The tool's mismatch prediction from the kit's constants, compared with 30 seeds at ss_cold in tests/test_brownout_matching.py, the dropout report at ss_cold and sf_cold, and trip_falling_mc at every corner (trip between 1.434 and 1.528 V in the 148 of 150 samples that ran; the row stays open for the two runs that ngspice breaks). The monitor's crossings on its schematic are recorded in the brown-out manual.
   * - 14
     - The plan had made the cause of the neuron's ratio misses at the slow and cold corners into a design rule. At ss_cold M_n1 (0.42/1) carries 0.47 pA at V_sw, while na needs about 3.6 pA to follow mem at 10 pA. The spike at 10 pA thus lags by about 1.1 ms, and the ratio drops to 7.92 at ss with the passives low at 0 C and to 7.82 at ss_cold on a 0.38 V supply. The rule that capped the crossover current at 10 pA at tt rules out the cure.
     - high
     - The 10 pA cap is dropped, since energy is a stretch row. The first inverter carries at least 1.5 pA at V_sw (4 pA where the area allows) at ss_cold, at sf and 0 C, and on a 0.38 V rail, and its gate is counted in C_par. The mend is accepted only if the ratio holds at the slow and cold crossings and in the mismatch samples at ss_cold.
     - The rows integration_ratio and integration_ratio_mc at every locked corner, the nine crossings kept as corners of the neuron's signoff configuration, and the crossings study with mismatch (``make crossings``, section Crossings of the neuron manual).

Third round
-----------

A later schematic trial of the neuron with a new topology met every row at nine corners without mismatch, and that trial was then reviewed against the plan and the locked specification. The plan keeps the trial as a set of principles with the faults below, and not as a design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The area of the trial cannot close. Laid out by the project's own generator, its devices take about 450 um2 before C_mem is placed, 259 um2 of it in the replica of 13 units of 0.42/8, and C_mem on its plate adds about 157 um2, against a limit of 400 um2. The estimate in the trial had counted only the gate area (62 um2).
     - high
     - Every mend is judged by the area that the generator gives. The replica and the C_k plate are sized together within the area that the other devices leave.
     - The area row, with the area taken from the project's own generator (317.2 um2 for the skew mend, with C_k as the plate under C_mem and a replica of 14 units).
   * - 16
     - The ratio fails at sf and 0 C. It is 7.83 on a 0.38 V rail, and at 0.4 V 7 of 30 mismatch samples fall below 8 (the lowest at 7.82). The first inverter carries only 0.67 pA at V_sw there, and 0.49 pA at 0.38 V.
     - high
     - The first inverter carries at least 1.5 pA at V_sw at these points as well. The crossings gain sf at 0 C on a 0.38 V rail and sf at 0 C with cap low.
     - The rows integration_ratio and fires at sf_cold, sf_cold_038 and sf_cold_rclow, now corners of the neuron's configuration, and the crossings study with mismatch there (``make crossings``).
   * - 17
     - The refractory period fails over mismatch at fs and 0 C. Around its mean of 11.2 ms it has a standard deviation of 1.75 ms, and 10 of 30 samples fall below 10 ms, while at the locked corners it stays at 13.2 ms or more.
     - high
     - The mend aims at a refractory period whose margin covers about three standard deviations at its worst crossing. It also finds the devices that set the spread, and a replica built from a unit length other than that of M_K is the first suspect.
     - refractory_mc at every locked corner, refractory at every corner of the neuron's configuration, and the crossings study with mismatch at fs_cold, fs_hot, ss_hot_rclow and ff_hot_038 (``make crossings``).
   * - 18
     - The last inverter of the trial leaks at rest. Its lvt pfet draws 5.4 nA at fs and 70 C and 1.6 nA at ff_hot, where the landed cell draws 1.7 pA. This costs about 250 pJ between two spikes at 1 pA and holds k at 32 mV, so the claim that no leakage reaches k was wrong.
     - medium
     - That pfet is made long or stacked, and is sized from its static current at fs and 70 C and its charging current at sf and 0 C. The tool reports the static current at every corner.
     - energy_per_spike (stretch), and static_pa, the static current that the tool reports at every corner in sizing.json.

Skew mend
---------

The mend of the neuron at the skewed corners changed its topology (section Topology of the neuron manual). These are the failing cases found while designing it, each from a schematic run of ``signoff sim`` at the corners named, with 30 mismatch samples where a spread is given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - An lvt M_bp of 0.42/2 leaks more at fs and 70 C than an nfet M_bn of 0.42/0.5 can sink. In 3 of 30 samples nb started at 0.25 V with z at the rail, M_p2 then fed k from nb, k settled at 0.23 V, and M_K held mem at 3 mV for the whole 0.5 s, so the neuron never fired.
     - high
     - M_bp is an lvt pfet of 0.42/8, and M_bn an nfet of 1/0.5.
     - fires_1p, fires_10p and refractory at fs_hot, now a corner of the neuron's configuration, and the crossings study with mismatch there.
   * - 20
     - Short nfets are weak at the fs corner. At fs and 0 C an nfet of 1/0.15 carries 85 pA at 0.4 V against 326 pA for 1/0.5, so with M_zn at 1/0.15 z stayed at 0.15 to 0.3 V during a spike, k charged slowly, and mem rose to 0.64 V above the rail. One sample took 182 ms to fire again at 10 pA, and one at fs and 70 C fired only once.
     - high
     - M_zn and M_bn are 1/0.5, and M_zp is an lvt pfet of 0.42/4, so that z falls to 0 V at fs and 0 C and holds the rail at rest.
     - refractory and fires rows at fs_cold and fs_hot, corners of the neuron's configuration, and the crossings study with mismatch.
   * - 21
     - A single unit for M_K, with a single-unit copy as its compensator, would halve the replica, but mismatch spreads M_K's off current against the compensator's. The ratio then ran from 9.29 to 14.44 at ff_hot and from 8.01 to 16.08 at sf and 70 C.
     - high
     - M_K stays a stack of 2 units of 0.42/4, and M_C is an exact copy of that stack.
     - integration_ratio_mc at the locked corners, and the crossings study with mismatch at sf_hot and fs_hot.
   * - 22
     - At fs and 0 C, M_K carries only about 5 times the 10 pA input even with k at the rail, so k's decay from the rail to the release is short, and mismatch between M_K and the replica moves it most there. With a replica of 10 units the refractory period ran from 8.06 to 14.19 ms over 30 samples. A first run of the sizer, which stacked M_K to 3 units for the leakage budget alone, gave 4.7 ms.
     - high
     - The sizer stops adding units to M_K once M_K, with k at the rail and mem at V_sw, would carry less than 4 times the 10 pA input at fs_cold or ss_cold, and it sizes the replica for a refractory period of 14 ms at those corners as well as the locked ones.
     - refractory_mc at the locked corners, refractory at fs_cold, the crossings study with mismatch, and the unit tests of the sizer's stop on the reset strength.
   * - 23
     - An lvt M_p2 charges k quickly, but after the spike, with k near 0.3 V and its gate z at the rail, it is only 0.1 V below turn-on and drains k into nb. The refractory period fell to 0.24 ms at tt and below zero at ff_cold, ff_hot and fs_cold.
     - high
     - M_p2 is a regular pfet_01v8 of 0.42/0.35, one instance for each unit.
     - refractory at every corner of the neuron's configuration.
   * - 24
     - Doubling M_K and its compensator for a stronger reset left the ratio at 19.98 at ff_hot and 23.7 at sf and 70 C. The compensator's source sits on mem, so the body effect cuts its current, and by an ngspice operating point at ff_hot and mem at 0.13 V it returns 16 fA of the 374 fA that M_K's stack drains.
     - medium
     - M_K is not widened. The compensator stays, because without it the ratio at sf and 70 C rose from 10.79 to 11.99.
     - integration_ratio at every corner, and the expected failure of the leakage test that compares the tool's model with an ngspice operating point at ss_hot.

Fourth round
------------

After the neuron was mended at the skewed corners and the monitor was built on its schematic, each block was reviewed once more against the requirements, the plan and the block's manual and netlist, with runs of the sized and extracted netlists for each failing case and a hold-out run at points the project had not run (fresh mismatch seeds, temperatures between the ends, passives against skewed transistors, inputs outside the rated range, fast supply ramps). Every finding below was accepted and the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The refractory period fails under mismatch at fs, 0 C on a 0.38 V rail. Nominally 12.2 ms, and 7 of 30 samples fell below 10 ms (7.96 ms at worst), because the 2-unit M_K carries 52.9 pA with its gate at 0.40 V but only 30.2 pA (3.0 times the input) at 0.38 V, and the reset strength was sized on the 0.40 V rail only.
     - high
     - The replica is sized for 17 ms, about three standard deviations of the mismatch above the limit, also at fs_cold_038 (refractory_corners), which takes M_ST from 14 to 21 units, while M_K keeps its 2 units because more of it adds off current at sf and 70 C. fs_cold_038 is a corner of the neuron's configuration, and every process corner at both temperature ends on 0.38 V and 0.42 V is a crossing of the study, with 30 mismatch samples each.
     - refractory at fs_cold_038 in CI, and the crossings study (neuron manual, section Crossings).
   * - 26
     - The neuron has no rest point at fs and 70 C. On the extracted netlist the net current into mem is +0.33 pA at 0 V and +0.06 pA at 175 mV, against +0.006 pA on the schematic, so from 0.2 V the neuron fired after 0.94 s with no input, while the 0.2 s quiet row passes.
     - high
     - A rest sweep at the end of the idle run holds mem by a DC source, and the project's own rows rest_leak and rest_leak_mc hold the net current into mem negative from V_sw/2 up to the onset of the sodium feedback. The tool reports the mean over the ramp and the rest point from the extracted netlist at every corner.
     - rest_leak and rest_leak_mc, met at every corner and locked sample but ss_cold, where the current is zero within the simulator's floor, after four recorded attempts and a layout whose split reset stacks sink about 0.06 pA more at 70 C (neuron manual, sections Rest point and Attempts on the rest point), and the test of the model's net current against an ngspice DC sweep at ff_hot. Over 30 samples at fs_hot and its supply crossings, outside CI, 4 to 5 of 30 samples still read up to +0.0029 pA (pending list, study:crossings:fs_hot*).
   * - 27
     - The manual gave the wrong cause of the energy per spike. Ammeters on each branch at tt put 1092 of 1181 fJ in the first inverter's crossover, 118 fJ in the buffer and about 100 fJ in C_k's charge.
     - low
     - The manual names the three terms, and the energy row becomes a study.
     - The neuron manual, sections Measured figures and Known limits; the branch bench comes with the energy study.
   * - 28
     - Above the rated input the neuron leaves its rails. At 50 pA mem reached 0.76 V at ss_cold, forward biasing the pfet drains on mem, and at 85 pA it latched after one spike.
     - low
     - The manual gives the largest input that still resets at every corner.
     - The range bench of the crossings study (neuron manual, section Input range).
   * - 29
     - The linearity bench ran 0.6 s, shorter than t_int at 0.1 pA at seven corners, so their 100% recorded the window.
     - low
     - The 0.1 pA run lasts a fixed 1.5 s, and 100 stands where no spike comes.
     - The lin bench at every corner of the configuration (neuron manual, section Measured figures).
   * - 30
     - On a fast fall the monitor trips too late. At 30 V/ms pgood fell at 1.21 V at tt and ff_hot and stood at 1.43 V while vdd passed 1.3 V, and at 10 V/ms the trip was 1.373 to 1.385 V. About half of the 9 us delay was the tap lagging vdd through R_top and the comparator's gate, half the reference drooping while the amplifier sank pg's capacitance to ground, and the comparator and output added about 2.5 us at ss_cold.
     - high
     - C_top, a MIM capacitor of 12 by 12 um across R_top, matches the tap's capacitance, the comparator pair shrinks from 8/8 to 4/4 and M_o2 from 1/4 to 0.42/2. The trip window and held_low hold on a fall of 10 V/ms at every corner and in every mismatch sample, as rows of the project's own. A stronger amplifier, which would cut the droop, made the core oscillate after a restart and was not kept.
     - The slew bench's rows slew_trip, slew_held_low and their mismatch rows (1.377 V at worst over 30 samples at each locked corner), and the fast bench's stretch rows at 30 V/ms, which miss (monitor manual, section Supply transients).
   * - 31
     - On a fast rise power_up read late. M_o1 charges C_o with about 10 nA, so pgood rose 90 to 110 us after the tap passed the reference, and at 3.6 V/ms power_up read 1.80 V. Safe in sense.
     - medium
     - The ready delay is a figure of its own, and power_up is measured on the trip bench's slow ramp.
     - ready_us of the fast bench at every corner (monitor manual, section Supply transients) and the trip bench's power_up row.
   * - 32
     - A core that stops while pgood is high was never restarted, and pgood stayed high. With pg forced to vdd for 5 us at tt, ref stayed at 0 V and pgood stayed high with vdd at 1.2 V. A leakage pull-down on o restarted the core only at ff_hot and fs_hot.
     - medium
     - A stall detector: M_zu, sourced from the tap with its gate on ref, lifts kz once ref has collapsed, and M_qz then pulls o low, so pgood falls and the start-up, sourced from pgb, restarts the core. A copy of the comparator's load current as the source of kz was tried first and failed at ss_cold, where the comparator stops with ref.
     - The recover bench's rows recover_falls, recover_ref and recover_high at every corner (ref back within 1% in 175 to 271 us).
   * - 33
     - The trip bench's reference at the falling trip sampled a kick: at tt it read 0.751 V where ref was 0.738 V before the edge, because ref rose by about 20 mV in the last 25 us as pgb rose.
     - low
     - ref_fall_v is read 100 us before pgood's falling edge.
     - tests/test_brownout_post.py, with kicks of ref inside the last 100 us before the edge and one at 100 us.
   * - 34
     - The rest point and the ratio pull apart at the hot skewed corners. fs_hot needs more sink at V_sw/2, while sf_hot's worst sample already sits near d = -0.12 pA, and more M_K or less M_C acts through the nfet, four times stronger at sf_hot.
     - high
     - The rest point is sought from devices that track the pfet, and each change is accepted only on 30 samples at fs_hot and sf_hot (and ss_hot and ff_hot).
     - The four recorded attempts of the neuron manual (section Attempts on the rest point), which show the ratio's mismatch tail at ff_hot and sf_hot passing 12 wherever they bought the rest point at fs_hot and ss_hot, and the present layout, which holds both at the locked corners with the ratio at 11.80 at worst. At the crossings the pull remains: five recorded attempts on the ratio at sf_hot_042 (neuron manual, section Attempts on the ratio at sf_hot_042) and none of them held both the ratio there and the rest point at fs_hot over their samples.
   * - 36
     - The 30 V/ms fall leaves out the comparator and output delay, about 2.5 us at ss_cold, 75 mV at 30 V/ms, which puts the lowest mismatch samples near 1.355 V even with a compensated divider.
     - medium
     - Binding rows of the project's own at 10 V/ms over mismatch and stretch rows at 30 V/ms. The smaller pair and M_o2 cut the delay without more supply current.
     - The slew bench over 30 samples at each locked corner and the fast bench's stretch rows at every corner.
   * - 37
     - The linearity window conflicts with the rest point. t_int(0.1 pA) = t_int(1 pA)(1 + d)/(0.1 + d), 1.3 s at d = -0.05 pA and no spike below d = -0.1 pA.
     - low
     - A fixed 1.5 s window, 100 where no spike comes, and the manual names the corners.
     - The lin bench (neuron manual, section Measured figures).
   * - 38
     - The new rules push CI past 60 minutes if they run as transients over mismatch.
     - medium
     - The rest point is a DC sweep, and its mismatch row runs at the five locked corners; the crossings stay in the study outside CI.
     - The CPU time of every whole ``.ci/run``, given in the closing note of each change.

A hold-out run of the monitor's schematic added two findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - On a slow power-up at ff_hot the core never started and pgood followed vdd. With a 100 ms ramp pgood rose with vdd from 0.28 V, fell at 1.32 V and rose again at 1.54 V; with 200 ms and 1 s ramps pgood stayed high from 0.25 V to 1.8 V with ref at 0.3 mV. Leakage through M_o1 lifted o, the first inverter held pgb low, and M_ku, whose source is pgb, never lifted kr.
     - high
     - M_ol, a pfet_01v8_lvt of 2/20 with its gate, source and its own n-well on o, leaks o to vss as M_o1 leaks it to vdd, so pgood is low by default without the core. A powerup bench ramps from 0 V in 10 us, 36 ms and 1 s at every corner.
     - The powerup bench's rows (power-up point, held_low and extra edges of each ramp) at every corner.
   * - 40
     - Mismatch runs that give no value are not cured by bench options. The two fixed samples broke on a false operating point at 0 V supply (divider nets near +10 kV) and on an overflow in the kit's res_xhigh_po expression, and two of 30 fresh samples at sf_cold jumped mid-ramp to ref above the rail or to current into vdd, with no ngspice message. Starting vdd at 1 or 10 mV, .nodeset 0, uic with .ic 0, gear, smaller steps, other rescap files and include orders each left or moved failures.
     - high
     - The trip, fast, powerup and recover benches start from 0 V and reach the core's start on a 10 us ramp, with steps of at most 50 us on the trip bench's slow windows, the slew bench starts its operating point from the working point, and the post scripts refuse a run that leaves the rails, drives current into vdd, or draws too much or finds ref off the reference while the supply holds. The structures tried are recorded with their counts of runs without a value; the rest stays open in the pending list with the samples' figures, because no structure tried gave a value in every run.
     - The trip bench's mismatch rows, open with the runs that give no value (2 of 150); the monitor manual, section Numerical failures, with the structures tried and their counts; tests/test_brownout_post.py and tests/test_brownout_transients.py for the refusals.
A check of the benches' time steps on the extracted layout added one finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - Benches stepped over pgood's rise on 10 us ramps: held low read 2 to 50 mV, not 166 to 297 mV.
     - high
     - held_low read on the ramp alone in steps of at most 25 ns; M_i4 low-V_T.
     - held_low, held_low_mc, powerup_held_low_10us.
