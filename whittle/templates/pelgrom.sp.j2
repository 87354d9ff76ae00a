* whittle pelgrom: {{ device.model }}, {{ pairs }} pairs a geometry, mismatch on, seed {{ seed }}
{#
  Every pair of every geometry in one netlist with the kit's mismatch on. One DC sweep of the shared
  gate in saturation writes each device's drain current to pairs.raw.
#}
{% for line in models %}
{{ line }}
{% endfor %}
.option seed={{ seed }}
.temp {{ corner.temp | g }}
vg g 0 0
vd d 0 {{ (sign * vds) | g }}
{% for name, width, length in instances %}
vp{{ name }} d d{{ name }} 0
x{{ name }} d{{ name }} g 0 0 {{ device.model }} w={{ width | g }} l={{ length | g }}
{% endfor %}
.control
save v(g){% for name, width, length in instances %} i(vp{{ name }}){% endfor +%}
dc vg 0 {{ (sign * 1.8) | g }} {{ (sign * step) | g }}
write pairs.raw
.endc
.end
