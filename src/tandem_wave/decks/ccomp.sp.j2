* tandem-wave ccomp: {{ title }} at {{ point.name }}
* ==============================================================================
* ccomp.sp.j2    output pin capacitance by AC analysis
* ==============================================================================
.lib cornerMOSlv.lib {{ point.mos }}
.include sg13g2_stdcell.spice
.temp {{ point.temp|sn }}
.option klu

{% for stage in stages %}
* ---- {{ stage.name }}
{% for line in stage.lines %}
{{ line }}
{% endfor %}
VPIN_{{ stage.name }} pin_{{ stage.name }} 0 dc {{ stage.bias|sn }} ac {{ amplitude|sn }}

{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 {{ frequency|sn }} {{ frequency|sn }}
{% for stage in stages %}
let real_{{ stage.name }} = real(i(vpin_{{ stage.name }}))
let imag_{{ stage.name }} = imag(i(vpin_{{ stage.name }}))
{% endfor %}
wrdata {{ result }}{% for stage in stages %} real_{{ stage.name }} imag_{{ stage.name }}{% endfor %}

.endc
.end
