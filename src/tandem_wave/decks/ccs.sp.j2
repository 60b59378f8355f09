* tandem-wave ccs playback: {{ title }} at {{ corner.name }}
* ==============================================================================
* ccs.sp.j2    CCS current surface into an RC load
* ==============================================================================
.option method=gear trtol=0.15 reltol=1e-3 klu

* ---- time in ns beside the deck's own, zero at the vector's reference time
VCLOCK clock 0 pwl(0 {{ (-offset * 1e9)|sn }} {{ tmax|sn }} {{ ((tmax - offset) * 1e9)|sn }})

* ---- driver: current of the surface at the pin voltage and time, into the pin's own
* ---- capacitance and the load
ADRIVE %v(out) %v(clock) %id(0 out) surface
.model surface table2D (offset=0.0 gain=1.0 order=2 file="{{ table }}")
{% if own > 0 %}
COWN out 0 {{ own|sn }}
{% endif %}

* ---- load
{% for line in load_lines %}
{{ line }}
{% endfor %}
.ic{% for node in nodes %} v({{ node }})={{ v_start|sn }}{% endfor %}

BDONE done 0 V = (v(out) {{ ">" if rising else "<" }} {{ last|sn }}) && (time > {{ tend|sn }}) ? 1 : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
stop when v(done) > 0.5
tran {{ tstep|sn }} {{ tmax|sn }} 0 {{ maxstep|sn }} uic
wrdata playback.dat v(out) v(done)
echo "deck complete"
.endc
.end
