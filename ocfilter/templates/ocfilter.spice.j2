* ocfilter: class-AB dynamic-translinear first-order low-pass (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 4 in unity feedback), SKY130.
* Pins: vdd vss in out iref f0..f{{ p.i_f_bits - 1 }} (I_F code) z0..z{{ p.i_z_bits - 1 }} (I_Z code).
* in: current input (node k, ~0.6 V); out: current output I2 - I3 (sink positive); iref: I_REF = {{ '%.3g' % (p.i_ref_a * 1e9) }} nA in.
* Rendered from ocfilter/templates with ocfilter/params.toml; do not edit.
{% include 'dac.spice.j2' %}
{% include 'bias.spice.j2' %}
{% include 'splitter.spice.j2' %}
{% include 'divider.spice.j2' %}
{% include 'sinhcosh.spice.j2' %}
{% include 'output.spice.j2' %}

{% set top = 'ocfilter_opbrk' if op_break|default(false) else 'ocfilter' %}
.subckt {{ top }} vdd vss in out iref {% for k in range(p.i_f_bits) %}f{{ k }} {% endfor %}{% for k in range(p.i_z_bits) %}z{{ k }} {% endfor %}


XDAC iref {% for k in range(p.i_f_bits) %}f{{ k }} {% endfor %}{% for k in range(p.i_z_bits) %}z{{ k }} {% endfor %}if_line iz_line ix_line vdd vss ocf_dac
XBIAS if_line iz_line ix_line if_in iz1 iz2 ix1 ix2 vx vr vc lift vcn vdd vss ocf_bias
XSPLIT in vx ix1 ix2 kfeed vcn vdd vss ocf_splitter
XDIV p in vx vc if_in vcn vdd vss ocf_divider
XSC p vr vc iz1 iz2 in kfeed out o3 vcn vdd vss ocf_sinhcosh
XOUT out o3 vdd vss ocf_output
{% if op_break|default(false) %}
* operating-point finder only (benches/harness.py): the capacitor is replaced by a source whose value
* is bisected until it carries no current; the closed block then starts from that exact solution
Vbrk p lift DC 0.45
{% else %}
* integrating capacitor, bottom plate (c1, met3) on lift: the state is v(p) - v(lift)
XC p lift sky130_fd_pr__cap_mim_m3_1 W={{ p.mim_w_um }} L={{ p.mim_w_um }} m={{ p.mim_m }}
{% endif %}
.ends {{ top }}
