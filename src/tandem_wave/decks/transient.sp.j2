* tandem-wave {{ task }}: {{ cell }} at {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.mos }}
.include sg13g2_stdcell.spice
.temp {{ corner.temp|sn }}
.option method=gear trtol=0.15 reltol=1e-3 klu

* ---- supplies and stimulus
VDD vdd 0 {{ corner.vdd|sn }}
VSS vss 0 0
VIN {{ switch|lower }} 0 pwl(0 0 {{ t0|sn }} 0 {{ (2 * t0)|sn }} {{ corner.vdd|sn }})
{% for pin in inputs if pin != switch %}
VSIDE_{{ pin }} {{ pin|lower }} 0 0
{% endfor %}

* ---- cell and load
XDUT {{ ports|join(' ') }} {{ cell }}
VSENSE {{ output|lower }} load 0
CLOAD load 0 1f

* ---- settle flag: the final level, its band and the earliest stop come from sources
* that alter sets, so a point needs no reset
VFINAL final 0 0
VBAND band 0 {{ band|sn }}
VTEND tend 0 1n
BDONE done 0 V = (abs(v({{ output|lower }})-v(final)) < v(band)) && (time > v(tend)) ? 1 : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
{% for point in points %}
alter cload c={{ point.cload|sn }}
alter @vin[pwl] = [ {% for time, level in point.pwl %}{{ time|sn }} {{ level|sn }} {% endfor %}]
{% for pin, level in point.sides.items() %}
alter vside_{{ pin|lower }} dc={{ level|sn }}
{% endfor %}
alter vfinal dc={{ point.vfinal|sn }}
alter vtend dc={{ point.tend|sn }}
stop when v(done) > 0.5
tran {{ tstep|sn }} {{ point.tmax|sn }} 0 {{ point.maxstep|sn }}
wrdata {{ point.file }} {{ saves|join(' ') }} v(done)
destroy all
delete all
{% endfor %}
echo "deck complete"
.endc
.end
