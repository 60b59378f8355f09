* tandem-wave paths: {{ design }} at {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.mos }}
.include sg13g2_stdcell.spice
.param vdd={{ corner.vdd|sn }} v0=0 v1={{ corner.vdd|sn }} t0={{ t0|sn }} tr=100p
.param band={{ band|sn }} tend=1n
{% for port in outputs %}
.param vfinal_{{ port.node }}=0
{% endfor %}
.temp {{ corner.temp|sn }}
.option method=gear trtol=0.15 reltol=1e-3 klu

* ---- supplies and stimulus
VDD vdd 0 {vdd}
VSS vss 0 0
VIN {{ input_node }} 0 pwl(0 {v0} {t0} {v0} {t0+tr} {v1})

* ---- cells
{% for instance in instances %}
X{{ instance.name }} {{ instance.nodes|join(' ') }} {{ instance.cell }}
{% endfor %}

* ---- parasitics
{% for resistor in resistors %}
R{{ loop.index }} {{ resistor.a }} {{ resistor.b }} {{ resistor.value|sn }}
{% endfor %}
{% for capacitor in capacitors %}
C{{ loop.index }} {{ capacitor.node }} 0 {{ capacitor.value|sn }}
{% endfor %}
BDONE done 0 V = ({% for port in outputs %}(abs(v({{ port.node }})-{vfinal_{{ port.node }}}) < {band}) && {% endfor %}(time > {tend})) ? 1 : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
{% for point in points %}
{% for name, value in point.params.items() %}
alterparam {{ name }}={{ value|sn }}
{% endfor %}
reset
stop when v(done) > 0.5
tran {{ tstep|sn }} {{ point.tmax|sn }} 0 {{ point.maxstep|sn }}
wrdata {{ point.file }} {{ saves|join(' ') }} v(done)
destroy all
delete all
{% endfor %}
echo "deck complete"
.endc
.end
