{#- Sources and probes of the array benches -#}
{% macro pwl(points, high="{vdd}") -%}
{% if points | length == 1 %}{{ high if points[0][1] else 0 }}{% else %}pwl(
{%- for batch in points | batch(6) %}
+ {% for time, level in batch %}{{ time }}n {{ high if level else 0 }}{{ " " if not loop.last }}{% endfor %}
{%- endfor %}
+ ){% endif %}
{%- endmacro %}

{#- Supplies, word lines at their pins, and the bit-line drivers -#}
{% macro sources(points) -%}
.csparam supply={vdd}
Vvdd vdd 0 {vdd}
Vvss vss 0 0
{%- for row in range(size) %}
Vwl{{ row }} wl{{ row }} 0 {{ pwl(points["wl%d" % row]) }}
{%- endfor %}

* bit-line drivers, {{ driver_ohm }} ohm to their data while enable is high, let go for a read
Venable enable 0 {{ pwl(points["enable"], 1) }}
{%- for net in ("bl", "blb") %}
{%- for column in range(size) %}
Vdata_{{ net }}{{ column }} data_{{ net }}{{ column }} 0 {{ pwl(points["%s%d" % (net, column)]) }}
Bdrive_{{ net }}{{ column }} {{ net }}{{ column }} 0 i = v(enable) * (v({{ net }}{{ column }}) - v(data_{{ net }}{{ column }})) / {{ driver_ohm }}
{%- endfor %}
{%- endfor %}
{%- endmacro %}

{#- Every cell of the given rows set by .ic without uic, so that every piece of an extracted net starts there -#}
{% macro start_state(start, rows, prefix) -%}
{%- for row in rows %}
{%- for column in range(size) %}
{%- set cell = "%sxr%dc%d" % (prefix, row, column) %}
.ic v({{ cell }}_q)={{ "{vdd}" if start[row][column] else 0 }} v({{ cell }}_qb)={{ 0 if start[row][column] else "{vdd}" }}
{%- endfor %}
{%- endfor %}
{%- endmacro %}

{#- Print q less qb of every cell of the given rows at a time, a row a line -#}
{% macro states(label, time_ns, rows, prefix) -%}
{%- for row in rows %}
{%- for column in range(size) %}
{%- set cell = "r%dc%d" % (row, column) %}
meas tran q_{{ cell }} find v({{ prefix }}x{{ cell }}_q) at={{ time_ns }}n
meas tran qb_{{ cell }} find v({{ prefix }}x{{ cell }}_qb) at={{ time_ns }}n
let state_{{ cell }} = q_{{ cell }} - qb_{{ cell }}
{%- endfor %}
echo "{{ label }} row {{ row }}:{% for column in range(size) %} $&state_r{{ row }}c{{ column }}{% endfor %}"
{%- endfor %}
{%- endmacro %}

{#- Time each timed write of the far cell: word line at 50 % at its pin to Q and QB crossing -#}
{% macro timed_writes(sequence, far) -%}
let half = supply / 2
{%- for cycle in sequence.cycles if cycle.timed %}
{%- set index = loop.index0 %}

* timed write {{ index }}, far cell before the word line rises and at the end of the cycle
meas tran before_q_{{ index }} find v({{ far }}_q) at={{ cycle.at(before_probe_ns) }}n
meas tran before_qb_{{ index }} find v({{ far }}_qb) at={{ cycle.at(before_probe_ns) }}n
meas tran after_q_{{ index }} find v({{ far }}_q) at={{ cycle.at(cycle_probe_ns) }}n
meas tran after_qb_{{ index }} find v({{ far }}_qb) at={{ cycle.at(cycle_probe_ns) }}n
let before_{{ index }} = before_q_{{ index }} - before_qb_{{ index }}
let after_{{ index }} = after_q_{{ index }} - after_qb_{{ index }}
meas tran word_line_{{ index }} when v(wl{{ far_row }})=$&half rise=1 td={{ cycle.at(0) }}n
meas tran crossing_{{ index }} when v({{ far }}_q)=v({{ far }}_qb) cross=1 td={{ cycle.at(word_line_ns) }}n
let flip_{{ index }} = (crossing_{{ index }} - word_line_{{ index }}) * 1e9
echo "write_time write {{ index }} to {{ cycle.bits[far_column] }}: before $&before_{{ index }} after $&after_{{ index }} flip $&flip_{{ index }}"
{%- endfor %}
{%- endmacro %}
