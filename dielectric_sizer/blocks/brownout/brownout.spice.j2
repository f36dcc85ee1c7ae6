* {{ spec.name }}: brown-out monitor of the {{ spec.vdd }} V supply, pgood high while vdd is above its release point
* written by dielectric-sizer from {{ spec.source }}; edit the spec, not this file

.subckt {{ spec.name }} {{ spec.ports | join(' ') }}

* core: equal lvt mirrors into Q_1 beside R_2a and into R_1 over eight Q_2 beside R_2b; the amplifier
* holds a at b, so each branch carries U_T ln(8) / R_1 + V_BE1 / R_2a, and the third mirror gives
* ref = R_3 (U_T ln(8) / R_1 + V_BE1 / R_2a)
{{ inst('M_p1', 'a', 'pg', 'vdd', 'vdd') }}
{{ inst('M_p2', 'b', 'pg', 'vdd', 'vdd') }}
{{ inst('M_p3', 'ref', 'pg', 'vdd', 'vdd') }}
{{ inst('Q_1', 'vss', 'vss', 'a') }}
{{ inst('R_2a', 'a', 'vss', 'vss') }}
{{ inst('R_1', 'b', 'e2', 'vss') }}
{{ inst('Q_2', 'vss', 'vss', 'e2') }}
{{ inst('R_2b', 'b', 'vss', 'vss') }}
{{ inst('R_3', 'ref', 'vss', 'vss') }}

* core amplifier: holds a at b through pg, its tail a resistor so that it works before the core does;
* C_c on pg sets its dominant pole and slows the core's turn-on at start-up
{{ inst('M_a1', 'd1', 'b', 't', 'vss') }}
{{ inst('M_a2', 'pg', 'a', 't', 'vss') }}
{{ inst('M_l1', 'd1', 'd1', 'vdd', 'vdd') }}
{{ inst('M_l2', 'pg', 'd1', 'vdd', 'vdd') }}
{{ inst('R_at', 't', 'vss', 'vss') }}
{{ inst('C_c', 'vdd', 'pg', 'vdd', 'vdd') }}

* start-up: while pgood is low and ref has not risen, M_ku lifts kr and M_s pulls pg down; once ref
* stands, M_kd holds kr at 0 V and M_ku, its source on pgb, draws nothing while pgood is high
{{ inst('M_ku', 'kr', 'ref', 'pgb', 'vdd') }}
{{ inst('M_kd', 'kr', 'ref', 'vss', 'vss') }}
{{ inst('M_s', 'pg', 'kr', 'vss', 'vss') }}

* dropout detector: kp, an inverter of pg on a copy of the core current, is high while the amplifier has
* pulled pg low because the mirrors lack headroom
{{ inst('M_du', 'kp', 'pg', 'vdd', 'vdd') }}
{{ inst('M_dd', 'kp', 'pg', 'vss', 'vss') }}

* divider of equal segments; R_sw, its lowest segment, is shorted while pgood is low; C_top across R_top
* matches the capacitance of the tap, so that the tap follows a falling supply instead of lagging it
{{ inst('R_top', 'vdd', 'tap', 'vss') }}
{{ inst('C_top', 'tap', 'vdd') }}
{{ inst('R_bot', 'tap', 's1', 'vss') }}
{{ inst('R_sw', 's1', 'vss', 'vss') }}
{{ inst('M_h', 's1', 'pgb', 'vss', 'vss') }}

* comparator: c falls when tap rises above ref
{{ inst('M_c1', 'c1', 'ref', 'ct', 'vss') }}
{{ inst('M_c2', 'c', 'tap', 'ct', 'vss') }}
{{ inst('M_cl1', 'c1', 'c1', 'vdd', 'vdd') }}
{{ inst('M_cl2', 'c', 'c1', 'vdd', 'vdd') }}
{{ inst('R_ct', 'ct', 'vss', 'vss') }}

* output: o rises on a copy of the core current, slowed by C_o; M_qr holds it low while kr is high
* (ref not risen) and M_qd while kp is high (core in dropout)
{{ inst('M_o1', 'o', 'pg', 'vdd', 'vdd') }}
{{ inst('M_o2', 'o', 'c', 'vss', 'vss') }}
{{ inst('M_qr', 'o', 'kr', 'vss', 'vss') }}
{{ inst('M_qd', 'o', 'kp', 'vss', 'vss') }}

* M_ol, off with gate, source and its own well on o, leaks o to vss as M_o1 leaks it to vdd, so that o stays
* low while the core has not started and pg sits near vdd
{{ inst('M_ol', 'vss', 'o', 'o', 'o') }}

* stall detector: M_zu, sourced from the tap with its gate on ref, is off while ref stands within a threshold
* of the tap and lifts kz once ref has collapsed; M_zd holds kz at 0 V while ref stands. If the core stops,
* M_qz pulls o low, pgood falls and the start-up, sourced from pgb, lifts kr again
{{ inst('M_zu', 'kz', 'ref', 'tap', 'vdd') }}
{{ inst('M_zd', 'kz', 'ref', 'vss', 'vss') }}
{{ inst('M_qz', 'o', 'kz', 'vss', 'vss') }}
{{ inst('C_o', 'vss', 'o', 'vss', 'vss') }}

* inverters to pgood; the first reads o as low until o is near the rail. M_i4 is a low-V_T nfet, so that it holds
* pgood low against pgb's rise at a supply of 0.8 V already, where the slow nfets are nearly off
{{ inst('M_i1', 'pgb', 'o', 'vdd', 'vdd') }}
{{ inst('M_i2', 'pgb', 'o', 'vss', 'vss') }}
{{ inst('M_i3', 'pgood', 'pgb', 'vdd', 'vdd') }}
{{ inst('M_i4', 'pgood', 'pgb', 'vss', 'vss') }}

.ends {{ spec.name }}
