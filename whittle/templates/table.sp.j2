* whittle table: {{ device.model }} at {{ corner.name }} ({{ corner.process }}, {{ corner.temp | g }} C), finger width {{ wf | g }} um
{#
  One instance per length on shared gate, drain and bulk sources. Each drain current is sensed by a
  zero-volt source and summed into the noise output through a unit H source, so the noise summary
  reads A^2/Hz. For each VSB the DC sweep writes dc{k}.raw and the one-point noise loop noise{k}.txt.
#}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ corner.temp | g }}
vg g 0 0
vd d 0 0
vb b 0 0
vin ref 0 dc 0 ac 1
{# drain and source areas as the layout netlists give a single finger #}
{% set area, perimeter, squares = (wf * 0.29) | g, (2 * (wf + 0.29)) | g, (0.29 / wf) | g %}
{% for length in lengths %}
vs{{ loop.index0 }} d d{{ loop.index0 }} 0
x{{ loop.index0 }} d{{ loop.index0 }} g 0 b {{ device.model }} l={{ length | g }} w={{ wf | g }} nf=1 ad={{ area }} as={{ area }} pd={{ perimeter }} ps={{ perimeter }} nrd={{ squares }} nrs={{ squares }}
h{{ loop.index0 }} o{{ loop.index0 }} {{ "o%d" % (loop.index0 - 1) if loop.index0 else "ref" }} vs{{ loop.index0 }} 1
{% endfor %}
{% set out = "o%d" % (lengths | length - 1) %}
.control
set sqrnoise
set appendwrite
set wr_singlescale
{# wrdata of the whole plot costs a tenth of naming its vectors; names.txt gives their order once #}
noise v({{ out }}) vin lin 1 1 1 1
set wr_vecnames
wrdata names.txt all
unset wr_vecnames
destroy all
{# a save list would strip the noise plots too, so it stands for each sweep and is deleted after it #}
{% set saves %}
v(g) v(d)
{%- for length in lengths %}
{% set index = loop.index0 %}
 i(vs{{ index }})
{%- for name in op %} @m.x{{ index }}.m{{ device.model }}[{{ name }}]{% endfor %}
{% endfor %}
{% endset %}
{% for vsb in vsbs %}
alter vb dc = {{ (-sign * vsb) | g }}
save {{ saves }}
dc vg 0 {{ (sign * vmax) | g }} {{ (sign * vgs_step) | g }} vd 0 {{ (sign * vmax) | g }} {{ (sign * vds_step) | g }}
write dc{{ loop.index0 }}.raw
destroy all
delete all
foreach vdv {{ vds | map("g") | join(" ") }}
alter vd dc = $vdv
foreach vgv {{ vgs | map("g") | join(" ") }}
alter vg dc = $vgv
noise v({{ out }}) vin lin 1 1 1 1
wrdata noise{{ loop.index0 }}.txt all
destroy all
end
end
{% endfor %}
.endc
.end
