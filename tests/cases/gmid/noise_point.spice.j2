* noise of {{ fingers }} fingers of {{ model }} at {{ process }}, {{ temp }} C
{{ model_lines }}
.temp {{ temp }}

Vg g 0 dc {{ polarity * vgs_low }} ac 1
Vd d 0 dc {{ polarity * vds }}
Vb b 0 dc {{ -polarity * vsb }}
Hout out 0 Vd 1
{% for index in range(fingers) %}
Xf{{ index }} d g 0 b {{ model }} l={{ length }} w={{ width }} nf=1
{% endfor %}

.control
* gate bias for the wanted drain current, then the gain-referred noise there
dc vg {{ polarity * vgs_low }} {{ polarity * vgs_high }} {{ polarity * 0.001 }}
let current = abs(i(vd))
meas dc bias_vg find v(g) when current={{ current }}
alter vg dc=$&bias_vg
op
let op_current = abs(i(vd))
print op_current
noise v(out) vg lin 1 {{ frequency }} {{ frequency }}
print inoise_spectrum
quit
.endc

.end
