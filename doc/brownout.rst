Brown-out monitor
=================

The monitor watches its own 1.8 V supply and drives pgood low while the supply lies below its trip point. It needs no reference or bias from outside. A divider of equal res_xhigh_po segments gives a fraction of the supply on tap, a current-mode bandgap core gives the reference ref near 0.6 V, and a comparator with an nfet input pair and lvt loads compares the two. The lowest segment of the divider is shorted while pgood is low, which sets the hysteresis.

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
     - high while the supply is above the release point

Circuit
-------

The core runs three equal pfet_01v8_lvt mirrors from one gate line pg. The first feeds Q_1, a single vertical pnp, at node a. The second feeds R_1 over Q_2, eight such pnp in parallel, at node b. An amplifier of an nfet pair with an lvt mirror load holds a at b through pg, so R_1 carries I = U_T ln(8) / R_1, a current proportional to absolute temperature. Its tail is a resistor, so that it works before the core does. The third mirror feeds ref, where R_5 to ground lies beside R_4 over Q_3, which gives

    V_ref = R_5 / (R_4 + R_5) (V_BE3 + I R_4).

The sum in the bracket is the classic bandgap voltage near 1.2 V when R_4 / R_1 is about 10.6, so that the rise of I R_4 with temperature cancels the fall of V_BE3, and R_5 / (R_4 + R_5) scales it to about 0.6 V. Each branch of the core needs only one mirror's saturation voltage above a base-emitter voltage, about 0.85 V at 0 C, which leaves room below the trip.

The start-up pulls pg down through M_s2 while kr is low. kr sits on six nfet diodes fed by a copy of the core current, so it rises to the rail once the core runs and turns M_s2 off, after which the start-up draws nothing. The output stage pulls o up with another copy of the core current and down with M_o2 from the comparator, and M_q2 holds o low while kr is low. C_o slows the rise of o to about 100 us, so pgood waits for ref to settle at start-up. The first inverter after o reads o as low until o is near the rail, so pgood stays low while the supply is too low for any of this to work.

The falling trip point is

    V_trip = V_ref (R_top + R_bot) / R_bot,

where R_bot includes R_sw. While pgood is low, R_sw is shorted, so the release point is V_ref (R_top + R_bot - R_sw) / (R_bot - R_sw), and the hysteresis is

    V_trip R_sw R_top / ((R_top + R_bot) (R_bot - R_sw)).

Shorting a segment of R_top instead would put the release below the trip, and the tool refuses it.

Sizing
------

``dielectric-sizer size spec/brownout.toml`` splits the divider's equal segments into R_top, R_bot and R_sw so that the hysteresis reaches ``hysteresis_mv`` with the trip nearest ``v_trip_v`` for a reference of ``v_ref_v``. It then reads ref and the supply current from an ngspice operating point of the netlist at every corner at 1.8 V, and predicts the trip, release and hysteresis there. The divider and the comparator input pair and the core's mirrors use one unit device each, and the spec reader refuses a replica of another unit. The mismatch sizing of the mirrors and of the pair from the kit's matching constants, the dropout report of each branch and the supply current of each branch are not part of the tool yet, and the sizes of the core, comparator and output stage are set by hand in the spec.
