{% import '_devices.j2' as dev with context %}
* ocf_bias: log diodes and bias distribution.
* Log diodes (loop devices, diode-connected) turn I_X, I_Z and I_cosh into the gate voltages vx, vr, vc
* the cells compare; they share the lift node so only differences matter (the capacitor also returns
* to lift). The DAC lines (sinks) are mirrored by pfets into the cells' forced inputs and the diodes.
* Quiet bias: the I_Z log diode LR, its feed BZ3 and the sinh cells' forced feeds BZ1/BZ2 are quiet_m units
* at quiet_m x I_Z (each unit at I_Z's density, so the translinear laws are unchanged and their shot noise
* is 1/sqrt(quiet_m) relative), and MOS-capacitor filters (dev.filt) hold the references: iz_line to vdd (the pfet gate line:
* DAC and BZD noise), vr and vx to lift (the log diodes' common node, which carries the capacitor's current:
* to vss instead, vr would not follow lift and fc falls). Noise on vr moves the sinh output above fc, where
* the loop cannot correct it.
.subckt ocf_bias if_line iz_line ix_line if_in iz1 iz2 ix1 ix2 vx vr vc lift vcn vdd vss
{{ dev.loop('LX', 'vx', 'vx', 'lift') }}
{{ dev.loop('LR', 'vr', 'vr', 'lift', p.quiet_m) }}
{{ dev.loop('LC', 'vc', 'vc', 'lift', w=p.kc_w_um) }}
{{ dev.fet('LL', 'lift', 'lift', 'vss', 'vss', 'nfet_01v8_lvt', p.lift_w_um, p.lift_l_um, p.lift_m) }}
{{ dev.pmir('BFD', 'if_line', 'if_line') }}
{{ dev.pmir('BF1', 'if_in', 'if_line') }}
{{ dev.izmir('BZD', 'iz_line', 'iz_line') }}
{{ dev.izmir('BZ1', 'iz1', 'iz_line', p.quiet_m) }}
{{ dev.izmir('BZ2', 'iz2', 'iz_line', p.quiet_m) }}
{{ dev.izmir('BZ3', 'vr', 'iz_line', p.quiet_m) }}
{{ dev.filt('Z', 'vdd', 'iz_line', p.filt_z_m) }}
{{ dev.filt('R', 'vr', 'lift', p.filt_r_m) }}
{{ dev.filt('X', 'vx', 'lift', p.filt_x_m) }}
{{ dev.pmir('BXD', 'ix_line', 'ix_line') }}
{{ dev.pmir('BX1', 'ix1', 'ix_line') }}
{{ dev.pmir('BX2', 'ix2', 'ix_line') }}
{{ dev.pmir('BX3', 'vx', 'ix_line') }}
{% if p.lift_bias_m > 0 %}
{# one short device of lift_bias_m x the mirror's W/L (its ratio need not be exact: it only stiffens lift) #}
{{ dev.fet('BXL', 'lift', 'ix_line', 'vdd', 'vdd', 'pfet_01v8_lvt', (p.lift_bias_m * p.mirror_w_um * p.lift_bias_l_um / p.mirror_l_um)|round(3), p.lift_bias_l_um) }}
{% endif %}
* cascode gate: a tail replica (diode) under a cascode replica (diode), both at I_X, so cascoded loop
* drains sit at ~ Vgs(tail) like the A drains they are compared with
{{ dev.pmir('BX4', 'vcn', 'ix_line') }}
{{ dev.fet('CR', 'vcn', 'vcn', 'vtr', 'vss', 'nfet_01v8_lvt', p.casc_w_um, p.casc_l_um) }}
{{ dev.tail('TR', 'vtr', 'vtr') }}
.ends ocf_bias
