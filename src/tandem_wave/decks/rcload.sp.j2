* tandem-wave {{ task }}: {{ cell }} at {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.mos }}
.include sg13g2_stdcell.spice
.temp {{ corner.temp|sn }}
.option method=gear trtol=0.15 reltol=1e-3 klu

* ---- supplies and stimulus
VDD vdd 0 {{ corner.vdd|sn }}
VSS vss 0 0
VIN {{ switch|lower }} 0 pwl(0 0 {{ t0|sn }} 0 {{ (2 * t0)|sn }} {{ corner.vdd|sn }})
{% for pin, level in sides %}
VSIDE_{{ pin }} {{ pin|lower }} 0 {{ level|sn }}
{% endfor %}

* ---- cell and RC load
XDUT {{ ports|join(' ') }} {{ cell }}
C1 {{ output|lower }} 0 1f
{% if pi %}
R1 {{ output|lower }} far 1k
C2 far 0 1f
{% endif %}

* ---- settle flag, whose final level and earliest stop come from sources that alter
* ---- sets, so that a point needs no reset
VFINAL final 0 0
VTEND tend 0 1n
BDONE done 0 V = (abs(v({{ settle_node }})-v(final)) < {{ band|sn }}) && (time > v(tend)) ? 1 : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
{% for point in points %}
alter c1 c={{ point.c1|sn }}
{% if pi %}
alter r1 r={{ point.r|sn }}
alter c2 c={{ point.c2|sn }}
{% endif %}
alter @vin[pwl] = [ {% for time, level in point.pwl %}{{ time|sn }} {{ level|sn }} {% endfor %}]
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
