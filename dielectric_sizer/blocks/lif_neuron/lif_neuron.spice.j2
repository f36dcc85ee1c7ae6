* {{ spec.name }}: leaky integrate-and-fire neuron on a {{ spec.vdd }} V rail
* written by dielectric-sizer from {{ spec.source }}; edit the spec, not this file

.subckt {{ spec.name }} {{ spec.ports | join(' ') }}

* membrane capacitor, top plate on mem
{{ inst('C_mem', 'mem', 'vss') }}

* first inverter, mem to na
{{ inst('M_p1', 'na', 'mem', 'vdd', 'vdd') }}
{{ inst('M_n1', 'na', 'mem', 'vss', 'vss') }}

* sodium feedback, cut by k so that the reset does not fight it
{{ inst('M_Nk', 'ns', 'k', 'vdd', 'vdd') }}
{{ inst('M_Na', 'mem', 'na', 'ns', 'vdd') }}

* buffered copy of the spike: y follows na inverted at a low threshold, z is y inverted, nb is z inverted
{{ inst('M_yp', 'y', 'na', 'vdd', 'vdd') }}
{{ inst('M_yn', 'y', 'na', 'vss', 'vss') }}
{{ inst('M_zp', 'z', 'y', 'vdd', 'vdd') }}
{{ inst('M_zn', 'z', 'y', 'vss', 'vss') }}
{{ inst('M_bp', 'nb', 'z', 'vdd', 'vdd') }}
{{ inst('M_bn', 'nb', 'z', 'vss', 'vss') }}

* pull-up of k, fed from nb and so off at rest from both ends, its well on k
{{ inst('M_p2', 'k', 'z', 'nb', 'k') }}

* replica that discharges k once na is high again
{{ inst('M_ST', 'k', 'k', 'kd', 'vss') }}
{{ inst('M_n2', 'kd', 'na', 'vss', 'vss') }}

* potassium reset
{{ inst('M_K', 'mem', 'k', 'vss', 'vss') }}

* compensator: a copy of the reset stack held off, feeding mem from vdd the off current M_K drains
{{ inst('M_C', 'vdd', 'mem', 'mem', 'vss') }}

* junction leak into mem, the pfet held off
{{ inst('M_J', 'mem', 'vdd', 'vdd', 'vdd') }}

* capacitance of k: a pfet plate in accumulation under C_mem, gate on vdd, diffusion and well on k
{{ inst('C_k', 'k', 'vdd', 'k', 'k') }}

.ends {{ spec.name }}
