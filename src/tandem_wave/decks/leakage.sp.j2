* tandem-wave leakage: {{ cell }} at {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.mos }}
.include sg13g2_stdcell.spice
.temp {{ corner.temp|sn }}
.option klu

* ---- supplies and inputs
VDD vdd 0 {{ corner.vdd|sn }}
VSS vss 0 0
{% for pin in inputs %}
VIN_{{ pin }} {{ pin|lower }} 0 {{ (corner.vdd if levels[pin] else 0)|sn }}
{% endfor %}

* ---- cell
XDUT {{ ports|join(' ') }} {{ cell }}

.control
set num_threads=1
op
let power = 0
let power = power - {{ corner.vdd|sn }} * i(vdd)
{% for pin in inputs %}
let power = power - v({{ pin|lower }}) * i(vin_{{ pin|lower }})
{% endfor %}
print power
echo "leakage_power = $&power"
.endc
.end
