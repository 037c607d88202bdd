* gm/ID sweep of {{ model }} at process {{ process }}
{{ model_lines }}

* terminal sources with the source grounded, negated for a pfet
Vg g 0 0
Vd d 0 {{ polarity * vds_start }}
Vb b 0 0

{% for length in lengths %}
Xd{{ loop.index0 }} d g 0 b {{ model }} l={{ length }} w={{ finger_w }} nf=1
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
save v(g) v(d) v(b)
{% for index in range(lengths | length) %}
save{% for param in params %} {{ probe(index, param) }}{% endfor %}

{% endfor %}
{% for point in points %}

* {{ point.temp }} C, VSB {{ point.vsb }} V
option temp={{ point.temp }}
alter vb dc={{ -polarity * point.vsb }}
dc vg 0 {{ polarity * vgs_stop }} {{ polarity * vgs_step }} vd {{ polarity * vds_start }} {{ polarity * vds_stop }} {{ polarity * vds_step }}
wrdata {{ point.file }} v(g) v(d) v(b){% for index in range(lengths | length) %}{% for param in params %} {{ probe(index, param) }}{% endfor %}{% endfor %}

destroy all
{% endfor %}
quit
.endc

.end
