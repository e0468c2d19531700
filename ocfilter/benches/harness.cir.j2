* {{ title }}
* {{ corner }}, {{ temp_c }} C, VDD = {{ vdd }} V; {{ copies|length }} copies of the block, each at its own pins.
* Ideal sources only here, at the pins: supply, I_REF (PTAT), code levels, input current, output held at {{ vout }} V
* (and, for .noise, a unity transresistance that reads the output pin's current as a voltage).
.lib "{{ lib }}" {{ corner }}
{% if seed %}
* Monte Carlo sample: process and mismatch (combined library section mc), fixed seed
.param MC_MM_SWITCH=1
.option seed={{ seed }}
{% endif %}
.temp {{ temp_c }}
* default gmin (1e-12) adds ~pA per junction and swamps the loop currents
.option gmin=1e-15 abstol=1e-16 reltol={{ reltol|default(1e-4) }}
.include {{ netlist }}
{# a pin level: DC, or with ramp_s (power-up, benches/startup.py) a ramp from zero #}
{% macro level(x) %}{% if ramp_s %}PWL(0 0 {{ '%.6g' % ramp_s }} {{ x }}){% else %}{{ x }}{% endif %}{% endmacro %}
{% if ramp_s %}
* power-up (benches/startup.py): the supply, I_REF, the output level and the code levels ramp from zero together
{% endif %}
VDD vdd 0 {{ level(vdd) }}
{% for c in copies %}
{% set k = loop.index %}
IREF{{ k }} vdd iref{{ k }} {{ level('%.6g' % c.iref) }}
VOUT{{ k }} out{{ k }} 0 {{ level(vout) }}
IIN{{ k }} 0 in{{ k }} {{ c.input }}
{% for b in range(p.i_f_bits) %}
VF{{ k }}_{{ b }} f{{ k }}_{{ b }} 0 {{ level(vdd) if c.f_bits[b] else 0 }}
{% endfor %}
{% for b in range(p.i_z_bits) %}
VZ{{ k }}_{{ b }} z{{ k }}_{{ b }} 0 {{ level(vdd) if c.z_bits[b] else 0 }}
{% endfor %}
X{{ k }} vdd 0 in{{ k }} out{{ k }} iref{{ k }} {% for b in range(p.i_f_bits) %}f{{ k }}_{{ b }} {% endfor %}{% for b in range(p.i_z_bits) %}z{{ k }}_{{ b }} {% endfor %}{{ subckt }}
{% endfor %}
{% if extra %}
{{ extra }}
{% endif %}
{% if nodeset %}
.nodeset {{ nodeset }}
{% endif %}
.control
{{ control }}
.endc
.end
