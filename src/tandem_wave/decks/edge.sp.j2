* tandem-wave {{ task }}: {{ title }} at {{ point.name }}
* ==============================================================================
* edge.sp.j2    one output edge per run, settled on its own DC level
* ==============================================================================
.lib cornerMOSlv.lib {{ point.mos }}
.include sg13g2_stdcell.spice
.param{% for name, value in params.items() %} {{ name }}={{ value|sn }}{% endfor %} vfinal=0 band=1m tend={{ tend|sn }}
.temp {{ point.temp|sn }}
.option method=gear trtol=0.15 reltol=1e-3 klu

{% for line in lines %}
{{ line }}
{% endfor %}
BDONE done 0 V = (abs(v({{ settle_node }})-{vfinal}) < {band}) && (time > {tend}) ? 1 : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
{% for wave in waves %}
* ---- {{ wave.label }}: DC levels before and after, then the edge
{% for name, value in wave.initial.items() %}
alterparam {{ name }}={{ value|sn }}
{% endfor %}
reset
op
let level = v({{ settle_node }})
set initial = "$&level"
echo "initial_{{ loop.index0 }} = $&level"
{% for name, value in wave.final.items() %}
alterparam {{ name }}={{ value|sn }}
{% endfor %}
reset
op
let level = v({{ settle_node }})
echo "final_{{ loop.index0 }} = $&level"
let width = {{ settle|sn }} * abs(level - $initial)
alterparam vfinal=$&level
alterparam band=$&width
{% for name, value in wave.edge.items() %}
alterparam {{ name }}={{ value|sn }}
{% endfor %}
reset
stop when v(done) > 0.5
tran {{ tstep|sn }} {{ tmax|sn }} 0 {{ maxstep|sn }}
wrdata w{{ loop.index0 }}.dat {{ saves|join(' ') }} v(done)
destroy all
delete all
{% endfor %}
echo "deck complete"
.endc
.end
