{# Device instances with junction area/perimeter (single finger, 0.29 um diffusion ends) so leakage is
   modelled before layout; m > 1 also sets mult so the mismatch sigma scales as 1/sqrt(m) (combined
   library: delvto ~ AGAUSS/sqrt(l*w*mult)). #}
{# scale: the core's uniform scale (p.core_m) multiplies every device outside ocf_dac (the DAC passes scale=1), so
   every current density and node voltage stays as k grows and the noise floor falls by 10 log10(k). #}
{% macro fet(name, d, g, s, b, type, w, l, m=1, scale=none) -%}
{% set m = m * (p.core_m if scale is none else scale) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ type }} W={{ w }} L={{ l }} ad={{ '%.4g' % (0.29 * w) }} as={{ '%.4g' % (0.29 * w) }} pd={{ '%.4g' % (2 * (w + 0.29)) }} ps={{ '%.4g' % (2 * (w + 0.29)) }}{% if m > 1 %} m={{ m }} mult={{ m }}{% endif %}
{%- if devnoise and name|lower in devnoise %}{% set nz = devnoise[name|lower] %}

* noise bench only (benches/noise.py): the device's white channel noise, a band-limited numpy stream of
* its quiescent PSD played from a file{% if nz.sign %}, scaled by sqrt(Id/Id_q) = exp((Vgs - Vgs_q)/(2 n U_T))
* so it stays shot noise of the instantaneous current (weak inversion) as the class-AB currents swing{% endif %}

ANZ{{ name }} %vd([nz_{{ name }} 0]) nzsrc_{{ name }}
.model nzsrc_{{ name }} filesource(file="{{ nz.file }}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
{% if nz.sign %}
BNZ{{ name }} {{ d }} {{ s }} I=v(nz_{{ name }})*exp(min(({{ nz.sign }}*(v({{ g }})-v({{ s }}))-{{ '%.6g' % nz.vgs_q }})/{{ '%.6g' % nz.two_nut }}, 10))
{% else %}
GNZ{{ name }} {{ d }} {{ s }} nz_{{ name }} 0 1
{% endif %}
{%- endif %}
{%- endmacro %}
{% macro loop(name, d, g, s, m=1, w=none) -%}{{ fet(name, d, g, s, 'vss', 'nfet_01v8_lvt', p.nfet_w_um if w is none else w, p.nfet_l_um, m) }}{%- endmacro %}
{% macro tail(name, s, gate) -%}{{ fet(name, s, gate, 'vss', 'vss', 'nfet_01v8', p.tail_w_um, p.tail_l_um) }}{%- endmacro %}
{% macro pmir(name, d, g, m=1) -%}{{ fet(name, d, g, 'vdd', 'vdd', 'pfet_01v8_lvt', p.mirror_w_um, p.mirror_l_um, m) }}{%- endmacro %}
{# the divider's signal mirrors, each its own geometry: fast enough to follow the signal cold, off-current
   small enough hot. I_k (MID/MI1/MI2, ik_mirror_m parallel) and i_ma (MPD/MPO). #}
{% macro ikmir(name, d, g) -%}{{ fet(name, d, g, 'vdd', 'vdd', 'pfet_01v8_lvt', p.ik_mirror_w_um, p.ik_mirror_l_um, p.ik_mirror_m) }}{%- endmacro %}
{# the I_Z line's mirror (BZD and the quiet feeds BZ1/BZ2/BZ3): the mirror's W/L at a quarter of the gate
   area; its ratio errors and mismatch move I_Z alone (both sinh cells' feeds alike, or vr), which the cutoff
   law and the loop's feedback copy do not see #}
{% macro izmir(name, d, g, m=1) -%}{{ fet(name, d, g, 'vdd', 'vdd', 'pfet_01v8_lvt', p.iz_mirror_w_um, p.iz_mirror_l_um, m) }}{%- endmacro %}
{% macro imamir(name, d, g) -%}{{ fet(name, d, g, 'vdd', 'vdd', 'pfet_01v8_lvt', p.ima_mirror_w_um, p.ima_mirror_l_um) }}{%- endmacro %}
{# the class-AB mirrors (splitter MKD/MKO, cosh MCD/MCO, output MOD/MOO) carry the class-AB peaks: their own
   geometry, so their Vsg at the peaks can be lowered without widening the bias mirrors (code-0 leakage) #}
{% macro abmir(name, d, g, m=1) -%}{{ fet(name, d, g, 'vdd', 'vdd', 'pfet_01v8_lvt', p.ab_mirror_w_um, p.ab_mirror_l_um, m) }}{%- endmacro %}
{% macro casc(name, d, s) -%}{{ fet(name, d, 'vcn', s, 'vss', 'nfet_01v8_lvt', p.casc_w_um, p.casc_l_um) }}{%- endmacro %}
{# A (forced) device of a translinear cell: with p.a_casc its drain is cascoded (gate vcn, the same m so the
   cascode's source sits where the cell's cascoded B drains sit: the A and B devices see one Vds, no DIBL
   error between them -- without it the A drain is the tail's gate and rises with current); the forced
   node stays the tail's gate. #}
{% macro adev(name, forced, g, s, m=1, w=none) -%}
{% if p.a_casc %}{{ loop(name, 'a' ~ name|lower, g, s, m, w) }}
{{ fet(name ~ 'K', forced, 'vcn', 'a' ~ name|lower, 'vss', 'nfet_01v8_lvt', p.casc_w_um, p.casc_l_um, m) }}
{%- else %}{{ loop(name, forced, g, s, m, w) }}{% endif %}
{%- endmacro %}
{# Noise filter of a bias line: a pfet_01v8 accumulation capacitor (m x filt_w_um/filt_l_um, x core_m) from
   node to ref, the gate on the higher of the two, source, drain and n-well on the lower ("SKY130 toolchain
   facts for the log-domain filter", sec. 11: 6.9-7.7 fF/um^2 at the filters' tt/ss bias, 4.5 at ff 85 C):
   ~0.7 pF per finger at tt in 2.4 x less area than a MIM. ref is the node that moves with the line's own
   reference (so the filter keeps fc). #}
{% macro filt(name, hi, lo, m) -%}
{% if m > 0 %}{{ fet('CF' ~ name, lo, hi, lo, lo, 'pfet_01v8', p.filt_w_um, p.filt_l_um, m) }}{% endif %}
{%- endmacro %}
{% macro comp(name, node) -%}
XCC{{ name }} {{ node }} vss sky130_fd_pr__cap_mim_m3_1 W={{ p.comp_mim_w_um }} L={{ p.comp_mim_w_um }}{% if p.core_m > 1 %} m={{ p.core_m }}{% endif %}
{%- endmacro %}
