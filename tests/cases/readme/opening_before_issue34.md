<!-- The README's opening as it stood before issue 34 (commit 69c74df): it says MIM filters of 5 pF each where the
     netlist holds pfet_01v8 MOS capacitors of 28, 14 and 6 fingers, and W/L 4/2 for every loop device where KA and
     LC are 16/2. tests/test_readme_netlist.py must find both. -->
A tunable audio-band low-pass filter IP for sensor microcontrollers on SkyWater SKY130 at 1.2 V:
a class-AB dynamic-translinear (log-domain) first-order low-pass — a companding integrator (sinh/cosh
loop, one integrating MIM capacitor) in unity feedback, fed by a geometric-mean class-AB splitter
(Serdijn et al., *Design of High Dynamic Range Fully Integratable Translinear Filters*, Fig. 4). Current in, current out. A 5-bit current DAC sets the cutoff current I_F
(fc = I_F / (2π n U_T C)), a 4-bit DAC from the same unit-cell array sets the noise-optimisation
current I_Z. The bias is quiet by construction (issue 14): the I_Z log diode and the sinh cells' forced
sides are `quiet_m` units at `quiet_m` × I_Z, the references iz_line, vr and vx are held by MIM filters
(5 pF each, over the devices), every translinear cell's forced (A) device is cascoded like its outputs, and
the loop devices are nfet_01v8_lvt W/L 4/2.
