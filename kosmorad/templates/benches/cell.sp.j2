{#- Cell under test and every source of the bit-cell benches, shared by each bench deck and the sizing deck -#}
{% macro fixture(cell, start_q=1, bl_level=1, wl_level=0, wl_rise=0, wl_start_ns=1, wl_edge_ns=1) -%}
* levels, edges, state and charges, altered by the control block
.param bl_level={{ bl_level }}
.param wl_level={{ wl_level }}
.param wl_rise={{ wl_rise }}
.param wl_start={{ wl_start_ns }}n
.param wl_edge={{ wl_edge_ns }}n
.param start_q={{ start_q }}
.param charge_q=0
.param charge_qb=0

* cell under test
Xdut bl blb wl vdd vss q qb {{ cell }}
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vbl bl 0 {vdd * bl_level}
Vblb blb 0 {vdd}
Vwl wl 0 dc {vdd * wl_level} pwl(0 {vdd * wl_level} {wl_start} {vdd * wl_level} {wl_start + wl_edge} {vdd * (wl_level + wl_rise)})

* forcing sources of the butterflies, open through 1e15 ohm until a sweep closes one, so they add no leakage
Vforce_q force_q 0 0
Rforce_q force_q q 1e15
Vforce_qb force_qb 0 0
Rforce_qb force_qb qb 1e15

* strikes, drawing current out of the node, each charge the peak-scale current times the difference of the time constants
Istrike_q q 0 exp(0 {charge_q * 1e-15 / {{ (tau_fall_ps - tau_rise_ps) }}e-12} {{ strike_ps }}p {{ tau_rise_ps }}p {{ strike_ps }}p {{ tau_fall_ps }}p)
Istrike_qb qb 0 exp(0 {charge_qb * 1e-15 / {{ (tau_fall_ps - tau_rise_ps) }}e-12} {{ strike_ps }}p {{ tau_rise_ps }}p {{ strike_ps }}p {{ tau_fall_ps }}p)

* start state, by .ic for a transient and .nodeset for an operating point
.ic v(q)={vdd * start_q} v(qb)={vdd * (1 - start_q)}
.nodeset v(q)={vdd * start_q} v(qb)={vdd * (1 - start_q)}
{%- endmacro %}

{#- Set the deck's parameters for one bench. Drop the plots first, so that the bench's
    own vectors land in the const plot where every later plot sees them; a reset drops
    a temperature set by option, so set it again -#}
{% macro setup(values, temperature) -%}
{% if temperature %}
destroy all
{% for name, value in values.items() %}
alterparam {{ name }} = {{ value }}
{% endfor %}
reset
option temp=$&{{ temperature }}
{% endif %}
{%- endmacro %}
