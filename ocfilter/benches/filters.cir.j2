* bias filters: every filter of the block netlist as rendered (layout.filtcap.filters: its line, nets renamed),
* alone at the voltages the closed block's op gives its two nodes ({{ corner }}, {{ temp_c }} C). Ideal sources
* only here: DC on each terminal, 1 V AC on the gate; C = -Im(I_gate) / (2 pi f) at {{ f_hz }} Hz.
.lib "{{ lib }}" {{ corner }}
.temp {{ temp_c }}
.option gmin=1e-15 abstol=1e-16
{% for f in filters %}
VCF{{ f.name }}G g_{{ f.name }} 0 DC {{ '%.9g' % volts[f.gate] }} AC 1
VCF{{ f.name }}L l_{{ f.name }} 0 DC {{ '%.9g' % volts[f.low] }}
XCF{{ f.name }} l_{{ f.name }} g_{{ f.name }} l_{{ f.name }} l_{{ f.name }} {{ f.line.split()[5:]|join(' ') }}
{% endfor %}
.control
op
{% for f in filters %}
print @m.xcf{{ f.name|lower }}.msky130_fd_pr__{{ kind }}[cgg] >> {{ out }}
{% endfor %}
ac lin 1 {{ f_hz }} {{ f_hz }}
{% for f in filters %}
let c_cf{{ f.name|lower }} = -imag(i(vcf{{ f.name|lower }}g)) / (2 * pi * {{ f_hz }})
print c_cf{{ f.name|lower }} >> {{ out }}
{% endfor %}
quit
.endc
.end
