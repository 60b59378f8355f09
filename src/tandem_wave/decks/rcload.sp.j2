* tandem-wave {{ task }}: {{ cell }} at {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.mos }}
.include sg13g2_stdcell.spice
.param vdd={{ corner.vdd|sn }} v0=0 v1={{ corner.vdd|sn }} t0={{ t0|sn }} tr=100p
.param c1=1f vfinal=0 band={{ band|sn }} tend=1n
{% if pi %}
.param rpi=1k c2=1f
{% endif %}
{% for pin, level in sides %}
.param lvl_{{ pin|lower }}=0
{% endfor %}
.temp {{ corner.temp|sn }}
.option method=gear trtol=0.15 reltol=1e-3 klu

* ---- supplies and stimulus
VDD vdd 0 {vdd}
VSS vss 0 0
VIN {{ switch|lower }} 0 pwl(0 {v0} {t0} {v0} {t0+tr} {v1})
{% for pin, level in sides %}
VSIDE_{{ pin }} {{ pin|lower }} 0 {lvl_{{ pin|lower }}}
{% endfor %}

* ---- cell and RC load
XDUT {{ ports|join(' ') }} {{ cell }}
C1 {{ output|lower }} 0 {c1}
{% if pi %}
R1 {{ output|lower }} far {rpi}
C2 far 0 {c2}
{% endif %}
BDONE done 0 V = (abs(v({{ settle_node }})-{vfinal}) < {band}) && (time > {tend}) ? 1 : 0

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
