{% import '_devices.j2' as dev with context %}
* ocf_dac: one unit-cell array (nfet_01v8 W={{ p.unit_w_um }} L={{ p.unit_l_um }}, weak inversion), gates on the
* reference diode ({{ p.ref_units }} cells) fed by I_REF at pin iref. Offset-binary: one always-on cell per DAC,
* then binary-weighted groups (a group of 2^k cells is one instance with m = mult = 2^k, which has
* the group's mismatch). Each group is steered to its line (bit = 1) or dumped to vdd (bit = 0)
* by an nfet_01v8_lvt pair driven by the bit and its complement (lvt: a switch gate at 1.1 V must still
* conduct at ss -40 C with its source ~0.5 V up; off, its Vgs is negative, so it does not leak);
* I_X is {{ p.i_x_units }} always-on cells.
.subckt ocf_dac iref {% for k in range(p.i_f_bits) %}f{{ k }} {% endfor %}{% for k in range(p.i_z_bits) %}z{{ k }} {% endfor %}if_line iz_line ix_line vdd vss
{{ dev.fet('REF', 'iref', 'iref', 'vss', 'vss', 'nfet_01v8', p.unit_w_um, p.unit_l_um, p.ref_units, scale=1) }}
{% for dac, bits, line in (('f', p.i_f_bits, 'if_line'), ('z', p.i_z_bits, 'iz_line')) %}
* {{ line }}: always-on cell, then bits 0..{{ bits - 1 }}
{{ dev.fet('U' ~ dac ~ 'on', 'n' ~ dac ~ 'on', 'iref', 'vss', 'vss', 'nfet_01v8', p.unit_w_um, p.unit_l_um, scale=1) }}
{{ dev.fet('S' ~ dac ~ 'on', line, 'vdd', 'n' ~ dac ~ 'on', 'vss', 'nfet_01v8_lvt', p.switch_w_um, p.switch_l_um, scale=1) }}
{% for k in range(bits) %}
{{ dev.fet('U' ~ dac ~ k, 'n' ~ dac ~ k, 'iref', 'vss', 'vss', 'nfet_01v8', p.unit_w_um, p.unit_l_um, 2 ** k, scale=1) }}
{{ dev.fet('S' ~ dac ~ k, line, dac ~ k, 'n' ~ dac ~ k, 'vss', 'nfet_01v8_lvt', p.switch_w_um, p.switch_l_um, scale=1) }}
{{ dev.fet('D' ~ dac ~ k, 'vdd', dac ~ k ~ 'b', 'n' ~ dac ~ k, 'vss', 'nfet_01v8_lvt', p.switch_w_um, p.switch_l_um, scale=1) }}
{{ dev.fet('IP' ~ dac ~ k, dac ~ k ~ 'b', dac ~ k, 'vdd', 'vdd', 'pfet_01v8', p.switch_w_um, 0.15, scale=1) }}
{{ dev.fet('IN' ~ dac ~ k, dac ~ k ~ 'b', dac ~ k, 'vss', 'vss', 'nfet_01v8', p.switch_w_um, 0.15, scale=1) }}
{% endfor %}
{% endfor %}
{{ dev.fet('UX', 'nx', 'iref', 'vss', 'vss', 'nfet_01v8', p.unit_w_um, p.unit_l_um, p.i_x_units, scale=1) }}
{{ dev.fet('SX', 'ix_line', 'vdd', 'nx', 'vss', 'nfet_01v8_lvt', p.switch_w_um, p.switch_l_um, scale=1) }}
.ends ocf_dac
