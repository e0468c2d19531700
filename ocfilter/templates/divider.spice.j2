{% import '_devices.j2' as dev with context %}
* ocf_divider: the two class-A multiplier/divider halves (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 4, Q_d1..Q_d4) in MOS weak
* inversion. First I_k = I_F*I_X/I_cosh (cell K: A forced I_F at vc = log I_cosh, B at vx, B is
* {{ p.ik_ratio }}x so the copy is {{ p.ik_ratio }}*I_k), mirrored into both halves:
*   D1: A forced {{ p.ik_ratio }}*I_k (gate vx), B gate k  -> i_ma = I_k*i_a/I_X = I_F*i_a/I_cosh
*   D2: A forced {{ p.ik_ratio }}*I_k (gate k),  B gate vx -> i_mb = I_k*I_X/i_a = I_F*i_b/I_cosh
* i_ma is mirrored into the capacitor node p, i_mb is sunk from it: C dv/dt = I_F*(i_a - i_b)/I_cosh.
* B outputs are cascoded (gate vcn) to hold their drains near the A drains, and the A devices are
* cascoded alike (dev.adev): at code 31 the K cell's A drain (its tail's gate) rose with I_F while the B
* drain was held, and DIBL left I_k 8 % low.
.subckt ocf_divider p k vx vc if_in vcn vdd vss
{{ dev.adev('KA', 'if_in', 'vc', 'sk', w=p.kc_w_um) }}
{{ dev.loop('KB', 'ck', 'vx', 'sk', p.ik_ratio) }}
{{ dev.casc('KC', 'ik', 'ck') }}
{{ dev.tail('KT', 'sk', 'if_in') }}
{{ dev.comp('K', 'if_in') }}
{{ dev.ikmir('MID', 'ik', 'ik') }}
{{ dev.ikmir('MI1', 'dd1', 'ik') }}
{{ dev.ikmir('MI2', 'dd2', 'ik') }}
{{ dev.adev('D1A', 'dd1', 'vx', 'sd1', p.ik_ratio) }}
{{ dev.loop('D1B', 'c1', 'k', 'sd1') }}
{{ dev.casc('D1C', 'ima', 'c1') }}
{{ dev.tail('D1T', 'sd1', 'dd1') }}
{{ dev.comp('D1', 'dd1') }}
{{ dev.adev('D2A', 'dd2', 'k', 'sd2', p.ik_ratio) }}
{{ dev.loop('D2B', 'c2', 'vx', 'sd2') }}
{{ dev.casc('D2C', 'p', 'c2') }}
{{ dev.tail('D2T', 'sd2', 'dd2') }}
{{ dev.comp('D2', 'dd2') }}
{{ dev.imamir('MPD', 'ima', 'ima') }}
{{ dev.imamir('MPO', 'p', 'ima') }}
.ends ocf_divider
