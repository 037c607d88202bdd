trim inverters' supply current at {{ corner }}
{{ models }}
.include {{ netlist }}
.temp {{ temp }}
{% for level in levels %}
Vdd_{{ level.key }} vdd_{{ level.key }} 0 {{ vdd }}
{% for bit in range(bits) %}
Vtrim_{{ level.key }}_{{ bit }} trim_{{ level.key }}_{{ bit }} 0 {{ level.volts }}
{% endfor %}
Xinv_{{ level.key }} {% for bit in range(bits) %}trim_{{ level.key }}_{{ bit }} {% endfor %}{% for bit in range(bits) %}out_{{ level.key }}_{{ bit }} {% endfor %}vdd_{{ level.key }} 0 {{ cell }}
{% endfor %}
.control
op
{% for level in levels %}
let i_{{ level.key }} = -i(vdd_{{ level.key }})
print i_{{ level.key }}
{% endfor %}
.endc
.end
