{% import '_devices.j2' as dev with context %}
* ocf_sinhcosh: the sinh/cosh translinear loop (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 4, Q1..Q4; eq. (33), (34)).
* The capacitor voltage p (against lift) and vr = log I_Z set
*   E1: A forced I_Z (gate vr), B gate p  -> I2 = I_Z*exp((p-vr)/nU_T)
*   E2: A forced I_Z (gate p),  B gate vr -> I3 = I_Z*exp((vr-p)/nU_T)
* so I2 - I3 = 2 I_Z sinh(v/V_T) is the output and I2 + I3 = V_T dF/dv = I_cosh goes back to the
* dividers (through the cosh mirror into the log diode at vc). Same-source copies of I2 and I3 feed
* the feedback node (kfb sinks I2, kfeed collects I3) and the output stage (o2, o3), each cascoded
* (gate vcn) so the output copy and the feedback copy see the same drain voltage (DC gain).
* The A devices are quiet_m units forced with quiet_m x I_Z (bias: quiet_m feeds), so their shot noise on
* the exponent is 1/sqrt(quiet_m) relative, and cascoded like the B outputs (dev.adev).
.subckt ocf_sinhcosh p vr vc iz1 iz2 kfb kfeed o2 o3 vcn vdd vss
{{ dev.adev('E1A', 'iz1', 'vr', 'se1', p.quiet_m) }}
{{ dev.loop('E1C', 'c1c', 'p', 'se1') }}
{{ dev.casc('E1KC', 'icosh', 'c1c') }}
{{ dev.loop('E1F', 'c1f', 'p', 'se1') }}
{{ dev.casc('E1KF', 'kfb', 'c1f') }}
{{ dev.loop('E1O', 'c1o', 'p', 'se1') }}
{{ dev.casc('E1KO', 'o2', 'c1o') }}
{{ dev.tail('E1T', 'se1', 'iz1') }}
{{ dev.comp('E1', 'iz1') }}
{{ dev.adev('E2A', 'iz2', 'p', 'se2', p.quiet_m) }}
{{ dev.loop('E2C', 'c2c', 'vr', 'se2') }}
{{ dev.casc('E2KC', 'icosh', 'c2c') }}
{{ dev.loop('E2F', 'c2f', 'vr', 'se2') }}
{{ dev.casc('E2KF', 'kfeed', 'c2f') }}
{{ dev.loop('E2O', 'c2o', 'vr', 'se2') }}
{{ dev.casc('E2KO', 'o3', 'c2o') }}
{{ dev.tail('E2T', 'se2', 'iz2') }}
{{ dev.comp('E2', 'iz2') }}
{{ dev.abmir('MCD', 'icosh', 'icosh') }}
{{ dev.abmir('MCO', 'vc', 'icosh') }}
.ends ocf_sinhcosh
