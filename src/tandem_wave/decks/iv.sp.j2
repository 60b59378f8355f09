* tandem-wave iv: {{ title }} at {{ point.name }}
* ==============================================================================
* iv.sp.j2    output pin swept beyond both rails
* ==============================================================================
.lib cornerMOSlv.lib {{ point.mos }}
.include sg13g2_stdcell.spice
.temp {{ point.temp|sn }}
.option klu

* ---- row index; each stage maps it onto its own pin voltage
VROW row 0 0

{% for stage in stages %}
* ---- {{ stage.name }}
{% for line in stage.lines %}
{{ line }}
{% endfor %}
VSENSE_{{ stage.name }} pin_{{ stage.name }} force_{{ stage.name }} 0
BFORCE_{{ stage.name }} force_{{ stage.name }} 0 V = pwl(v(row),
{% for volts in stage.pin_voltages %}
+ {{ loop.index0 }}, {{ volts|sn }}{{ "," if not loop.last else ")" }}
{% endfor %}

{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VROW 0 {{ rows - 1 }} 1
wrdata iv.dat{% for stage in stages %} v(pin_{{ stage.name }}) i(vsense_{{ stage.name }}) i(vdd_{{ stage.name }}) i(vss_{{ stage.name }}){% endfor %}

echo "deck complete"
.endc
.end
