* bias filters: every MOS capacitor of the block netlist as rendered (its line, nets renamed), alone at the
* voltages the closed block's op gives its two nodes ({{ corner }}, {{ temp_c }} C). Ideal sources only here:
* DC on each terminal, 1 V AC on the gate; C = -Im(I_gate) / (2 pi f) at {{ f_hz }} Hz.
.lib "{{ lib }}" {{ corner }}
.temp {{ temp_c }}
.option gmin=1e-15 abstol=1e-16
{% for c in caps %}
V{{ c.name }}G g_{{ c.name }} 0 DC {{ '%.9g' % c.v_gate }} AC 1
V{{ c.name }}L l_{{ c.name }} 0 DC {{ '%.9g' % c.v_low }}
{{ c.line }}
{% endfor %}
.control
op
{% for c in caps %}
print {{ c.cgg }} >> {{ out }}
{% endfor %}
ac lin 1 {{ f_hz }} {{ f_hz }}
{% for c in caps %}
let c_{{ c.name|lower }} = -imag(i(v{{ c.name|lower }}g)) / (2 * pi * {{ f_hz }})
print c_{{ c.name|lower }} >> {{ out }}
{% endfor %}
quit
.endc
.end
