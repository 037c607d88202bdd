{{ cell }} into {{ ota_cell }}{% if ramp %}, supply ramped over {{ ramp }} s{% elif ic %}, started from set node voltages{% endif %} at {{ corner }}
{{ models }}
.include {{ ota_netlist }}
.include {{ reference_netlist }}
.temp {{ temp }}
{% if ramp %}
Vdd vdd 0 pwl(0 0 {{ ramp }} {{ vdd }})
{% else %}
Vdd vdd 0 {{ vdd }}
{% endif %}
{% if ic %}
.ic {{ ic }}
{% endif %}
Vsense iref sink 0
Xref sink vdd 0 {{ cell }}
Xdut in_p in_n out_p out_n iref vdd 0 {{ ota_cell }}
.control
{% if stop %}
tran {{ step }} {{ stop }} uic
meas tran i_end_a avg i(vsense) from={{ stop - window }} to={{ stop }}
meas tran vdd_end_v avg v(vdd) from={{ stop - window }} to={{ stop }}
{% else %}
op
let i_dc_a = i(vsense)
print i_dc_a
{% endif %}
.endc
.end
