{# Device instances with junction area/perimeter (single finger, 0.29 um diffusion ends) so leakage is
   modelled before layout; m > 1 also sets mult so the mismatch sigma scales as 1/sqrt(m) (combined
   library: delvto ~ AGAUSS/sqrt(l*w*mult)). #}
{% macro fet(name, d, g, s, b, type, w, l, m=1) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ type }} W={{ w }} L={{ l }} ad={{ '%.4g' % (0.29 * w) }} as={{ '%.4g' % (0.29 * w) }} pd={{ '%.4g' % (2 * (w + 0.29)) }} ps={{ '%.4g' % (2 * (w + 0.29)) }}{% if m > 1 %} m={{ m }} mult={{ m }}{% endif %}
{%- endmacro %}
{% macro loop(name, d, g, s, m=1) -%}{{ fet(name, d, g, s, 'vss', 'nfet_01v8_lvt', p.nfet_w_um, p.nfet_l_um, m) }}{%- endmacro %}
{% macro tail(name, s, gate) -%}{{ fet(name, s, gate, 'vss', 'vss', 'nfet_01v8', p.tail_w_um, p.tail_l_um) }}{%- endmacro %}
{% macro pmir(name, d, g, m=1) -%}{{ fet(name, d, g, 'vdd', 'vdd', 'pfet_01v8_lvt', p.mirror_w_um, p.mirror_l_um, m) }}{%- endmacro %}
{% macro casc(name, d, s) -%}{{ fet(name, d, 'vcn', s, 'vss', 'nfet_01v8_lvt', p.casc_w_um, p.casc_l_um) }}{%- endmacro %}
{% macro comp(name, node) -%}
XCC{{ name }} {{ node }} vss sky130_fd_pr__cap_mim_m3_1 W={{ p.comp_mim_w_um }} L={{ p.comp_mim_w_um }} m=1
{%- endmacro %}
