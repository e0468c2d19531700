{% import '_devices.j2' as dev with context %}
* ocf_bias: log diodes and bias distribution.
* Log diodes (loop devices, diode-connected) turn I_X, I_Z and I_cosh into the gate voltages vx, vr, vc
* the cells compare; they share the lift node so only differences matter (the capacitor also returns
* to lift). The DAC lines (sinks) are mirrored by pfets into the cells' forced inputs and the diodes.
.subckt ocf_bias if_line iz_line ix_line if_in iz1 iz2 ix1 ix2 vx vr vc lift vcn vdd vss
{{ dev.loop('LX', 'vx', 'vx', 'lift') }}
{{ dev.loop('LR', 'vr', 'vr', 'lift') }}
{{ dev.loop('LC', 'vc', 'vc', 'lift') }}
{{ dev.fet('LL', 'lift', 'lift', 'vss', 'vss', 'nfet_01v8_lvt', p.lift_w_um, p.lift_l_um, p.lift_m) }}
{{ dev.pmir('BFD', 'if_line', 'if_line') }}
{{ dev.pmir('BF1', 'if_in', 'if_line') }}
{{ dev.pmir('BZD', 'iz_line', 'iz_line') }}
{{ dev.pmir('BZ1', 'iz1', 'iz_line') }}
{{ dev.pmir('BZ2', 'iz2', 'iz_line') }}
{{ dev.pmir('BZ3', 'vr', 'iz_line') }}
{{ dev.pmir('BXD', 'ix_line', 'ix_line') }}
{{ dev.pmir('BX1', 'ix1', 'ix_line') }}
{{ dev.pmir('BX2', 'ix2', 'ix_line') }}
{{ dev.pmir('BX3', 'vx', 'ix_line') }}
{% if p.lift_bias_m > 0 %}
{{ dev.pmir('BXL', 'lift', 'ix_line', p.lift_bias_m) }}
{% endif %}
* cascode gate: a tail replica (diode) under a cascode replica (diode), both at I_X, so cascoded loop
* drains sit at ~ Vgs(tail) like the A drains they are compared with
{{ dev.pmir('BX4', 'vcn', 'ix_line') }}
{{ dev.fet('CR', 'vcn', 'vcn', 'vtr', 'vss', 'nfet_01v8_lvt', p.casc_w_um, p.casc_l_um) }}
{{ dev.tail('TR', 'vtr', 'vtr') }}
.ends ocf_bias
