* {{ title }}
* {{ corner }}, {{ temp_c }} C, VDD = {{ vdd }} V. One ocf_dac; each line held at VDD - {{ v_drop }} V by a source
* (the pfet mirror diode that sits there in the block), so the line current is read as the source's current.
{% if seeds %}
* Monte Carlo: section mc with mismatch on; seeds {{ seeds|join(', ') }} (setseed + mc_source re-draws the
* mismatch in this process without reloading the library).
{% endif %}
.lib "{{ lib }}" {{ corner }}
{% if seeds %}
.param MC_MM_SWITCH=1
{% endif %}
.temp {{ temp_c }}
* default gmin (1e-12) adds ~pA per junction, a sizeable part of one LSB (0.34 nA)
.option gmin=1e-15 abstol=1e-16 reltol=1e-4
.include {{ netlist }}
VDD vdd 0 {{ vdd }}
IREF vdd iref {{ '%.6g' % iref }}
{% for b in range(p.i_f_bits) %}
VF{{ b }} f{{ b }} 0 0
{% endfor %}
{% for b in range(p.i_z_bits) %}
VZ{{ b }} z{{ b }} 0 0
{% endfor %}
VIF vdd if_line {{ v_drop }}
VIZ vdd iz_line {{ v_drop }}
VIX vdd ix_line {{ v_drop }}
XDAC iref {% for b in range(p.i_f_bits) %}f{{ b }} {% endfor %}{% for b in range(p.i_z_bits) %}z{{ b }} {% endfor %}if_line iz_line ix_line vdd 0 ocf_dac
.control
set numdgt=12
{% if seeds %}
foreach s {{ seeds|join(' ') }}
setseed $s
mc_source
echo "seed $s" >> {{ out }}
{% else %}
echo "seed 0" >> {{ out }}
{% endif %}
{% for fb, zb in codes %}
{% for b in range(p.i_f_bits) %}
alter vf{{ b }} dc = {{ vdd if fb[b] else 0 }}
{% endfor %}
{% for b in range(p.i_z_bits) %}
alter vz{{ b }} dc = {{ vdd if zb[b] else 0 }}
{% endfor %}
op
print i(vif) i(viz) i(vix) >> {{ out }}
destroy all
{% endfor %}
{% if seeds %}
end
{% endif %}
.endc
.end
