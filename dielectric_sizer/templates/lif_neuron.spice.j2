* {{ spec.name }}: leaky integrate-and-fire neuron on a {{ spec.vdd }} V rail
* written by dielectric-sizer from {{ spec.source }}; edit the spec, not this file

.subckt {{ spec.name }} {{ spec.ports | join(' ') }}

* membrane capacitor, top plate on mem
{{ inst('C_mem', 'mem', 'vss') }}

* first inverter, mem to na
{{ inst('M_p1', 'na', 'mem', 'vdd', 'vdd') }}
{{ inst('M_n1', 'na', 'mem', 'vss', 'vss') }}

* sodium feedback
{{ inst('M_Na', 'mem', 'na', 'vdd', 'vdd') }}

* second inverter, na to k, discharging k through the replica
{{ inst('M_p2', 'k', 'na', 'vdd', 'vdd') }}
{{ inst('M_ST', 'k', 'k', 'kd', 'vss') }}
{{ inst('M_n2', 'kd', 'na', 'vss', 'vss') }}

* potassium reset
{{ inst('M_K', 'mem', 'k', 'vss', 'vss') }}

* junction leak into mem, the pfet held off
{{ inst('M_J', 'mem', 'vdd', 'vdd', 'vdd') }}

* capacitance of k
{% if spec.devices.C_k.is_mos -%}
{{ inst('C_k', 'k', 'vdd', 'k', 'k') }}
{%- else -%}
{{ inst('C_k', 'k', 'vss') }}
{%- endif %}

.ends {{ spec.name }}
