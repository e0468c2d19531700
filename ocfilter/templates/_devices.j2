{# Device instances with junction area/perimeter (single finger, 0.29 um diffusion ends) so leakage is
   modelled before layout; m > 1 also sets mult so the mismatch sigma scales as 1/sqrt(m) (combined
   library: delvto ~ AGAUSS/sqrt(l*w*mult)). #}
{% macro fet(name, d, g, s, b, type, w, l, m=1) -%}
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
{# Noise filter of a bias line: filt_mim_m cells of the integrator's MIM unit from node to ref (the node
   that moves with the line's own reference, so the filter keeps fc). #}
{% macro filt(name, node, ref) -%}
{% if p.filt_mim_m > 0 %}XCF{{ name }} {{ node }} {{ ref }} sky130_fd_pr__cap_mim_m3_1 W={{ p.mim_w_um }} L={{ p.mim_w_um }} m={{ p.filt_mim_m }}{% endif %}
{%- endmacro %}
{% macro comp(name, node) -%}
XCC{{ name }} {{ node }} vss sky130_fd_pr__cap_mim_m3_1 W={{ p.comp_mim_w_um }} L={{ p.comp_mim_w_um }} m=1
{%- endmacro %}
