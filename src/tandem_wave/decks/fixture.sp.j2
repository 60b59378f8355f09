* tandem-wave fixture: {{ title }} at {{ point.name }}
* ==============================================================================
* fixture.sp.j2    V-t waveforms into R_fixture to a rail
* ==============================================================================
.lib cornerMOSlv.lib {{ point.mos }}
.include sg13g2_stdcell.spice
.param v0=0 v1=0 t0={{ t0|sn }} tr={{ ramp|sn }} vfix=0 vfinal=0 band=1m tend={{ tend|sn }}
.temp {{ point.temp|sn }}
.option method=gear trtol=0.15 reltol=1e-3 klu

* ---- device
{% for line in lines %}
{{ line }}
{% endfor %}

* ---- switching input and fixture
VIN in_dut 0 pwl(0 {v0} {t0} {v0} {t0+tr} {v1})
RFIX pin_dut fix {{ r_fixture|sn }}
VFIX fix 0 {vfix}
BDONE done 0 V = (abs(v(pin_dut)-{vfinal}) < {band}) && (time > {tend}) ? 1 : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
{% for wave in waves %}
* ---- {{ wave.label }}: DC levels before and after, then the edge
alterparam vfix={{ wave.v_fixture|sn }}
alterparam v0={{ wave.v0|sn }}
alterparam v1={{ wave.v0|sn }}
reset
op
let level = v(pin_dut)
set initial = "$&level"
echo "initial_{{ loop.index0 }} = $&level"
alterparam v0={{ wave.v1|sn }}
alterparam v1={{ wave.v1|sn }}
reset
op
let level = v(pin_dut)
echo "final_{{ loop.index0 }} = $&level"
let width = {{ settle|sn }} * abs(level - $initial)
alterparam vfinal=$&level
alterparam band=$&width
alterparam v0={{ wave.v0|sn }}
reset
stop when v(done) > 0.5
tran {{ tstep|sn }} {{ tmax|sn }} 0 {{ maxstep|sn }}
wrdata w{{ loop.index0 }}.dat v(pin_dut) v(in_dut) v(done)
destroy all
delete all
{% endfor %}
echo "deck complete"
.endc
.end
