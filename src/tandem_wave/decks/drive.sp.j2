* tandem-wave drive: {{ cell }} at {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.mos }}
.include sg13g2_stdcell.spice
.temp {{ corner.temp|sn }}
.option klu

* ---- supplies
VDD vdd 0 {{ corner.vdd|sn }}
VSS vss 0 0
{% for pin, level in sides %}
VSIDE_{{ pin }} {{ pin|lower }} 0 {{ (corner.vdd if level else 0)|sn }}
{% endfor %}

* ---- output held low, output forced to mid-swing
VIN_DOWN in_down 0 {{ level_down|sn }}
XDOWN {{ ports_down|join(' ') }} {{ cell }}
VFORCE_DOWN out_down 0 {{ (corner.vdd / 2)|sn }}

* ---- output held high, output forced to mid-swing
VIN_UP in_up 0 {{ level_up|sn }}
XUP {{ ports_up|join(' ') }} {{ cell }}
VFORCE_UP out_up 0 {{ (corner.vdd / 2)|sn }}

.control
set num_threads=1
op
let pull_down = i(vforce_down)
let pull_up = i(vforce_up)
echo "pull_down = $&pull_down"
echo "pull_up = $&pull_up"
.endc
.end
