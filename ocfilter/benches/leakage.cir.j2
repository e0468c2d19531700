* leakage: off-state drain current (Vgs = 0, |Vds| = {{ vdd }} V, S = B) of the device types the
* block may use, {{ corner }}, {{ temp_c }} C -- where each type may sit (spec/rationale.md).
.lib "{{ lib }}" {{ corner }}
.temp {{ temp_c }}
.option gmin=1e-18 abstol=1e-18
{% for d in devices %}
{% set pol = -1 if d.type.startswith('p') else 1 %}
Vd{{ loop.index }} d{{ loop.index }} 0 {{ pol * vdd }}
XM{{ loop.index }} d{{ loop.index }} 0 0 0 sky130_fd_pr__{{ d.type }} W={{ d.w }} L={{ d.l }} ad={{ 0.29 * d.w }} as={{ 0.29 * d.w }} pd={{ 2 * (d.w + 0.29) }} ps={{ 2 * (d.w + 0.29) }}
{% endfor %}
.op
.end
