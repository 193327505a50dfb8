{#- Control steps of the bit-cell benches, shared by each bench deck and the sizing deck.
    prefix goes before every printed figure and curve file; temperature names the control
    variable that holds the temperature, and is empty where the deck's .temp holds it. -#}
{% from "benches/cell.sp.j2" import setup %}

{% macro after_reset(temperature) %}{% if temperature %}
option temp=$&{{ temperature }}{% endif %}{% endmacro %}

{% macro butterfly(prefix="", temperature="", values={}) -%}
{{ setup(values, temperature) }}
* write both curves for kosmorad.benches.butterfly, which takes the largest square of the smaller lobe
* sweep Q, read QB
alter rforce_q = 1m
dc vforce_q 0 $&supply {{ step_v }}
wrdata {{ prefix }}butterfly_q.txt v(qb)

* sweep QB, read Q
alter rforce_q = 1e15
alter rforce_qb = 1m
dc vforce_qb 0 $&supply {{ step_v }}
wrdata {{ prefix }}butterfly_qb.txt v(q)
alter rforce_qb = 1e15
{%- endmacro %}

{% macro write_margin(prefix="", temperature="", values={}) -%}
{{ setup(values, temperature) }}
tran {{ write_step_ps }}p {{ settle_ns + ramp_ns }}n 0 {{ write_step_ps }}p

* check the start state before the word line moves
meas tran start_q find v(q) at=$&settle
meas tran start_qb find v(qb) at=$&settle
echo "write start: q $&start_q V, qb $&start_qb V"
if (start_q > 0.9 * supply) & (start_qb < 0.1 * supply)
  meas tran trip find v(wl) when v(q)=v(qb)
  * margin from the asserted level to the trip, negative past it
{%- if wl_asserted == 1 and wl_deasserted == 0 %}
  let margin = (supply - trip) * 1000
{%- elif wl_asserted == 0 and wl_deasserted == 1 %}
  let margin = trip * 1000
{%- elif wl_asserted > wl_deasserted %}
  let margin = (supply * {{ wl_asserted }} - trip) * 1000
{%- else %}
  let margin = (trip - supply * {{ wl_asserted }}) * 1000
{%- endif %}
  echo "{{ prefix }}margin_mv = $&margin"
else
  echo "write: the cell did not start with Q at 1, no figure"
end
{%- endmacro %}

{% macro qcrit_search(prefix="", temperature="") -%}
{% for node, other, state in (("q", "qb", 1), ("qb", "q", 0)) %}

* search at {{ node | upper }}, doubling to a flip and then bisecting, an upset being {{ node | upper }} under vdd/2 {{ upset_ns }} ns after the strike
alterparam start_q = {{ state }}
alterparam charge_{{ other }} = 0
let lower = 0
let upper = 0
let charge = {{ first_fc }}
let steps = 0
let started = 1
while (upper = 0) & (steps < {{ bracket_steps }})
  alterparam charge_{{ node }} = $&charge
  reset{{ after_reset(temperature) }}
  tran {{ qcrit_step_ps }}p $&stop 0 {{ qcrit_step_ps }}p
  meas tran held find v({{ node }}) at=$&before
  meas tran left find v({{ other }}) at=$&before
  if (held < 0.9 * supply) | (left > 0.1 * supply)
    echo "qcrit start at {{ node | upper }}: {{ node }} $&held V, {{ other }} $&left V, not storing 1, no figure"
    let started = 0
    break
  end
  meas tran final find v({{ node }}) at=$&after
  if final < 0.5 * supply
    echo "qcrit bracket at {{ node | upper }}: $&charge fC flipped"
    let upper = charge
  else
    echo "qcrit bracket at {{ node | upper }}: $&charge fC held"
    let lower = charge
    let charge = 2 * charge
  end
  let steps = steps + 1
end
if started = 1
  echo "qcrit start at {{ node | upper }}: {{ node }} $&held V, {{ other }} $&left V"
end
if (started = 1) & (upper = 0)
  echo "qcrit: no flip at {{ node | upper }} up to $&lower fC in {{ bracket_steps }} steps, no figure"
end
if (started = 1) & (upper > 0)
  while upper - lower > {{ resolution_fc }}
    let charge = (upper + lower) / 2
    alterparam charge_{{ node }} = $&charge
    reset{{ after_reset(temperature) }}
    tran {{ qcrit_step_ps }}p $&stop 0 {{ qcrit_step_ps }}p
    meas tran final find v({{ node }}) at=$&after
    if final < 0.5 * supply
      echo "qcrit bisect at {{ node | upper }}: $&charge fC flipped"
      let upper = charge
    else
      echo "qcrit bisect at {{ node | upper }}: $&charge fC held"
      let lower = charge
    end
  end
  echo "{{ prefix }}{{ node }}_fc = $&upper"
end
{% endfor %}
alterparam charge_q = 0
alterparam charge_qb = 0
{%- endmacro %}

{% macro qcrit_check(prefix, temperature, charge_fc) -%}
{% for node, other, state in (("q", "qb", 1), ("qb", "q", 0)) %}

* one strike of {{ charge_fc }} fC at {{ node | upper }}, which must leave the cell as it was
alterparam start_q = {{ state }}
alterparam charge_{{ other }} = 0
alterparam charge_{{ node }} = {{ charge_fc }}
reset{{ after_reset(temperature) }}
tran {{ qcrit_step_ps }}p $&stop 0 {{ qcrit_step_ps }}p
meas tran held find v({{ node }}) at=$&before
meas tran left find v({{ other }}) at=$&before
meas tran final find v({{ node }}) at=$&after
if (held > 0.9 * supply) & (left < 0.1 * supply)
  let kept = 0
  if final > 0.5 * supply
    let kept = 1
  end
  echo "{{ prefix }}{{ node }}_held = $&kept"
else
  echo "qcrit check at {{ node | upper }}: {{ node }} $&held V, {{ other }} $&left V, not storing 1, no figure"
end
{% endfor %}
alterparam charge_q = 0
alterparam charge_qb = 0
{%- endmacro %}

{% macro leakage(prefix="", temperature="") -%}
let worst = 0
let started = 1
{% for node, other, state in (("q", "qb", 1), ("qb", "q", 0)) %}

* {{ node | upper }} storing 1
alterparam start_q = {{ state }}
reset{{ after_reset(temperature) }}
op
let held = v({{ node }})
let left = v({{ other }})
echo "leakage start with {{ node | upper }} at 1: {{ node }} $&held V, {{ other }} $&left V"
if (held < 0.9 * supply) | (left > 0.1 * supply)
  let started = 0
end
let total = -(vvdd#branch + vbl#branch + vblb#branch) * 1e12
echo "leakage with {{ node | upper }} at 1: $&total pA"
if total > worst
  let worst = total
end
{% endfor %}

if started = 1
  echo "{{ prefix }}cell_pa = $&worst"
else
  echo "leakage: the cell did not hold both states, no figure"
end
{%- endmacro %}

{% macro flip(prefix, temperature, values) -%}
{{ setup(values, temperature) }}
tran {{ flip_step_ps }}p {{ flip_stop_ns }}n 0 {{ flip_step_ps }}p

* check the start state, then time the word line at half supply to Q and QB crossing
meas tran start_q find v(q) at={{ flip_start_ns }}n
meas tran start_qb find v(qb) at={{ flip_start_ns }}n
meas tran final_q find v(q) at={{ flip_stop_ns }}n
if (start_q > 0.9 * supply) & (start_qb < 0.1 * supply) & (final_q < 0.5 * supply)
  let half = supply / 2
  meas tran word_line when v(wl)=$&half rise=1
  meas tran crossing when v(q)=v(qb) cross=1
  let flip = (crossing - word_line) * 1e9
  echo "{{ prefix }}flip_ns = $&flip"
else
  echo "flip: q $&start_q V to $&final_q V, qb $&start_qb V, no write, no figure"
end
{%- endmacro %}
