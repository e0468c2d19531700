* device noise: drain-current noise of sky130_fd_pr__{{ dev }} W={{ w }} L={{ l }},
* diode-connected at {{ i_d }} A ({{ corner }}, {{ temp_c }} C): the gate-node noise is i_n/gm.
.lib "{{ lib }}" {{ corner }}
.temp {{ temp_c }}
.option gmin=1e-18 abstol=1e-18
{% if 'pfet' in dev %}
* pfet diode from vdd, its current sunk by the input source
V1 vdd 0 1.2
I1 g 0 DC {{ i_d }} AC 1
XM1 g g vdd vdd sky130_fd_pr__{{ dev }} W={{ w }} L={{ l }} ad={{ 0.29 * w }} as={{ 0.29 * w }} pd={{ 2 * (w + 0.29) }} ps={{ 2 * (w + 0.29) }}
{% else %}
* .noise needs an AC value on its input source
I1 0 g DC {{ i_d }} AC 1
XM1 g g 0 0 sky130_fd_pr__{{ dev }} W={{ w }} L={{ l }} ad={{ 0.29 * w }} as={{ 0.29 * w }} pd={{ 2 * (w + 0.29) }} ps={{ 2 * (w + 0.29) }}
{% endif %}
.noise v(g) I1 dec 10 10 1e6
.end
