* {{ spec.name }}: brown-out monitor of the {{ spec.vdd }} V supply, pgood high while vdd is above its release point
* written by dielectric-sizer from {{ spec.source }}; edit the spec, not this file

.subckt {{ spec.name }} {{ spec.ports | join(' ') }}

* core: equal lvt mirrors into Q_1 and into R_1 over eight Q_2, and the scaled bandgap branch into R_5
* beside R_4 over Q_3, so that ref = R_5 / (R_4 + R_5) (V_BE3 + I R_4)
{{ inst('M_p1', 'a', 'pg', 'vdd', 'vdd') }}
{{ inst('M_p2', 'b', 'pg', 'vdd', 'vdd') }}
{{ inst('M_p3', 'ref', 'pg', 'vdd', 'vdd') }}
{{ inst('Q_1', 'vss', 'vss', 'a') }}
{{ inst('R_1', 'b', 'e2', 'vss') }}
{{ inst('Q_2', 'vss', 'vss', 'e2') }}
{{ inst('R_4', 'ref', 'e3', 'vss') }}
{{ inst('Q_3', 'vss', 'vss', 'e3') }}
{{ inst('R_5', 'ref', 'vss', 'vss') }}

* core amplifier: holds a at b through pg, its tail a resistor so that it works before the core does
{{ inst('M_a1', 'd1', 'b', 't', 'vss') }}
{{ inst('M_a2', 'pg', 'a', 't', 'vss') }}
{{ inst('M_l1', 'd1', 'd1', 'vdd', 'vdd') }}
{{ inst('M_l2', 'pg', 'd1', 'vdd', 'vdd') }}
{{ inst('R_at', 't', 'vss', 'vss') }}

* bias copy of the core current
{{ inst('M_p4', 'nb', 'pg', 'vdd', 'vdd') }}
{{ inst('M_nb', 'nb', 'nb', 'vss', 'vss') }}

* start-up: pulls pg down until kr, six diodes on a copy of the core current, turns M_s2 off
{{ inst('M_p6', 'kr', 'pg', 'vdd', 'vdd') }}
{{ inst('M_k1', 'kr', 'kr', 'k2', 'vss') }}
{{ inst('M_k2', 'k2', 'k2', 'k3', 'vss') }}
{{ inst('M_k3', 'k3', 'k3', 'k4', 'vss') }}
{{ inst('M_k4', 'k4', 'k4', 'k5', 'vss') }}
{{ inst('M_k5', 'k5', 'k5', 'k6', 'vss') }}
{{ inst('M_k6', 'k6', 'k6', 'vss', 'vss') }}
{{ inst('M_s2', 'sm', 'kr', 'pg', 'vdd') }}
{{ inst('M_s1', 'sm', 'vdd', 'vss', 'vss') }}

* divider of equal segments; R_sw, its lowest segment, is shorted while pgood is low
{{ inst('R_top', 'vdd', 'tap', 'vss') }}
{{ inst('R_bot', 'tap', 's1', 'vss') }}
{{ inst('R_sw', 's1', 'vss', 'vss') }}
{{ inst('M_h', 's1', 'pgb', 'vss', 'vss') }}

* comparator: c falls when tap rises above ref
{{ inst('M_c1', 'c1', 'ref', 'ct', 'vss') }}
{{ inst('M_c2', 'c', 'tap', 'ct', 'vss') }}
{{ inst('M_cl1', 'c1', 'c1', 'vdd', 'vdd') }}
{{ inst('M_cl2', 'c', 'c1', 'vdd', 'vdd') }}
{{ inst('R_ct', 'ct', 'vss', 'vss') }}

* output: o rises on a copy of the core current, slowed by C_o, and is held low while kr is low
{{ inst('M_o1', 'o', 'pg', 'vdd', 'vdd') }}
{{ inst('M_o2', 'o', 'c', 'vss', 'vss') }}
{{ inst('M_q2', 'qm', 'kr', 'o', 'vdd') }}
{{ inst('M_q1', 'qm', 'vdd', 'vss', 'vss') }}
{{ inst('C_o', 'vss', 'o', 'vss', 'vss') }}

* inverters to pgood; the first reads o as low until o is near the rail
{{ inst('M_i1', 'pgb', 'o', 'vdd', 'vdd') }}
{{ inst('M_i2', 'pgb', 'o', 'vss', 'vss') }}
{{ inst('M_i3', 'pgood', 'pgb', 'vdd', 'vdd') }}
{{ inst('M_i4', 'pgood', 'pgb', 'vss', 'vss') }}

.ends {{ spec.name }}
