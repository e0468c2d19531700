* mim: capacitance of one cap_mim_m3_1 (W = L = {{ w }} um) at {{ corner }} ({{ temp_c }} C), from its current
* at 1 kHz under 1 V AC: C = -Im(I) / (2 pi f). The MIM corners move only this.
.lib "{{ lib }}" {{ corner }}
.temp {{ temp_c }}
V1 a 0 DC 0 AC 1
XC1 a 0 sky130_fd_pr__cap_mim_m3_1 W={{ w }} L={{ w }} m=1
.ac lin 1 1k 1k
.end
