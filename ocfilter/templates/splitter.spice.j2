{% import '_devices.j2' as dev with context %}
* ocf_splitter: geometric-mean class-AB splitter ("Translinear filters: dynamic range and maximal SNR", Fig. 2; Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 4, left).
* Two translinear cells on the log voltage vx of I_X (bias log diode):
*   S1: A forced I_X (gate vx), B gate/drain k  -> i_a = I_X*exp((k-vx)/nU_T), sunk from k
*   S2: A forced I_X (gate k),  B gate vx       -> i_b = I_X*exp((vx-k)/nU_T), so i_a*i_b = I_X^2
* i_b (and the sinh loop's I3 feedback copy, both sunk from kfeed) is mirrored into k, so KCL at k
* makes i_a - i_b = the input current. Each cell's common source is driven by its nullor tail; B outputs
* are cascoded (gate vcn) so every loop drain sits near its A device's drain (the lvt device's output
* conductance is ~2.5 %/100 mV at any L in weak inversion). A MIM on each A drain (the nullor's
* high-impedance node) makes it the dominant pole: without it the loops ring at ~0.4 MHz under signal.
.subckt ocf_splitter k vx ix1 ix2 kfeed vcn vdd vss
{{ dev.adev('S1A', 'ix1', 'vx', 'ss1') }}
{{ dev.loop('S1B', 'k', 'k', 'ss1') }}
{{ dev.tail('S1T', 'ss1', 'ix1') }}
{{ dev.comp('S1', 'ix1') }}
{{ dev.adev('S2A', 'ix2', 'k', 'ss2') }}
{{ dev.loop('S2B', 'c2', 'vx', 'ss2') }}
{{ dev.casc('S2C', 'kfeed', 'c2') }}
{{ dev.tail('S2T', 'ss2', 'ix2') }}
{{ dev.comp('S2', 'ix2') }}
{{ dev.abmir('MKD', 'kfeed', 'kfeed') }}
{{ dev.abmir('MKO', 'k', 'kfeed') }}
.ends ocf_splitter
