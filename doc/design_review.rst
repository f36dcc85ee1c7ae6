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
     - To come with the brown-out monitor (order of work, step 4): a unit test of the formula against a hand value in both senses, and the trip rows hysteresis and clean_edges.
   * - 2
     - A 1.2 V bandgap compared at 1.2 V has no headroom at the trip (A, B, C). At ss_cold a pfet_01v8 diode needs 0.9 to 1.0 V, an nfet 0.6 V and a pnp 0.72 V, so the core and the comparator stop working before a 1.5 V trip.
     - high
     - A sub-volt current-mode reference near 0.6 to 0.75 V, lvt mirrors and loads, and an nfet pair comparing at that level. Every branch works at 1.30 V at ss_cold, and the tool reports the dropout supply of each branch at every corner.
     - To come with the brown-out monitor (step 4): the dropout report with its unit test, and the reference printed by the trip bench at the falling trip.
   * - 3
     - pgood can rise at power-up before the reference regulates (B). With the tap at 0.8 vdd above an unsettled reference, pgood rises near 0.8 V, and a startup row with only a maximum would pass.
     - high
     - pgood is low by default and rises only once the reference is ready. The locked rows power_up (startup_v from 1.35 to 1.71 V) and held_low (pgood at most 200 mV for vdd from 0.8 to 1.3 V) have mismatch rows too.
     - To come with the brown-out monitor (step 4): the trip rows power_up, held_low and their mismatch rows.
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
     - The stretch row energy_per_spike of the rate bench, measured at every corner and still missed; supply_current comes with the trip bench of the monitor.

Two limits were found after the review in a trial of the replica of finding 9, and the plan states both. A replica built from a unit length other than that of M_K does not track it (0.42/20 units against 0.42/4 units spread 80 times over the corners). A diode-connected M_ST leaves k at rest where its current equals the leakage of M_p2, so M_K then sinks 1/a times that leakage from mem, and with an lvt M_p2 the neuron never fired. The spec reader refuses a replica whose unit differs from that of M_K and an lvt M_p2, and tests/test_spec_netlist.py holds both cases. The leakage of a regular M_p2 at rest enters the tool only through its integrated neuron model.

The CI time, the mismatch of the divider and the offset of the bandgap core were recomputed in the review and close. About 200 ngspice runs of about 9 s each fit into 15 minutes on 2 cores, the divider mismatch moves the trip by about 1.5 mV, and the core offset fits the trip window with mirror and pair devices of at least 10 um2.
