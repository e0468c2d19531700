* nfet_wi: weak-inversion characterisation of an nfet (the translinear-loop device by default)
* sky130_fd_pr__{{ dev }} W={{ w }} L={{ l }} at Vds = {{ vds }} V, {{ corner }}, {{ temp_c }} C.
* Id(Vgs) -> n = Id/(gm*U_T) and the EKV specific current (ocfilter.benches.nfet_wi).
.lib "{{ lib }}" {{ corner }}
.temp {{ temp_c }}
* default gmin (1e-12) adds ~pA per junction and swamps the loop currents
.option gmin=1e-18 abstol=1e-18
Vg g 0 0
Vd d 0 {{ vds }}
* junction area/perimeter of a single-finger device with 0.29 um diffusion ends
XM1 d g 0 0 sky130_fd_pr__{{ dev }} W={{ w }} L={{ l }} ad={{ 0.29 * w }} as={{ 0.29 * w }} pd={{ 2 * (w + 0.29) }} ps={{ 2 * (w + 0.29) }}
.dc Vg 0 0.7 0.002
.end
