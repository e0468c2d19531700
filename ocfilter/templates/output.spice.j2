{% import '_devices.j2' as dev with context %}
* ocf_output: output stage. I2's copy is sunk from out directly (o2 = out); I3's copy is mirrored and
* sourced into out, so the pin carries I_out = I2 - I3 (sink positive).
.subckt ocf_output out o3 vdd vss
{{ dev.abmir('MOD', 'o3', 'o3') }}
{{ dev.abmir('MOO', 'out', 'o3') }}
.ends ocf_output
