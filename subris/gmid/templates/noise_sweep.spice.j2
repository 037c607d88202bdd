* noise sweep of {{ model }} at process {{ process }}, {{ frequency }} Hz
{{ model_lines }}

* terminal sources with the source grounded, negated for a pfet
Vg g 0 dc 0 ac 1
Vd d 0 {{ polarity * vds }}
Vb b 0 0

* Every drain current flows through Vd, so with a 1 ohm transimpedance each
* instance's share of the output noise is its own drain noise current.
Hout out 0 Vd 1

{% for instance in instances %}
Xd{{ loop.index0 }} d g 0 b {{ model }} l={{ instance.l }} w={{ instance.w }} nf=1
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
{% for point in points %}

* {{ point.temp }} C, VSB {{ point.vsb }} V
option temp={{ point.temp }}
alter vb dc={{ -polarity * point.vsb }}
foreach vgs{% for vgs in vgs_values %} {{ "%.6g" | format(polarity * vgs) }}{% endfor %}

alter vg dc=$vgs
noise v(out) vg lin 1 {{ frequency }} {{ frequency }} 1
wrdata {{ point.file }} {{ columns | join(" ") }}
destroy all
end
{% endfor %}
quit
.endc

.end
