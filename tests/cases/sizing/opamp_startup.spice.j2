{% if ramp %}supply ramp{% else %}latched operating point{% endif %} of {{ cell }} closed around R1 at {{ corner }}
{{ models }}
.include {{ netlist }}
.temp {{ temp }}
{% if ramp %}
Vdd vdd 0 pwl(0 0 {{ ramp }} {{ vdd }})
{% else %}
Vdd vdd 0 {{ vdd }}
* the operating point is searched from the latch: outputs and inputs at vss, first-stage drains at vdd
.nodeset v(out_p)=0 v(out_n)=0 v(in_p)=0 v(in_n)=0 v(xdut.d1_p)={{ vdd }} v(xdut.d1_n)={{ vdd }}
{% endif %}
* The bias block is not built yet: iref follows the supply up to its value,
* from {{ delay }} s on, which stands in for a reference that starts late.
Vlate late 0 pwl(0 0 {{ delay }} 0 {{ delay + 1e-7 }} 1)
Biref vdd iref i = {{ iref }} * min(max(v(vdd), 0) / {{ vdd }}, 1) * v(late)
Xdut in_p in_n out_p out_n iref vdd 0 {{ cell }}
R1p out_p in_p {{ r1 }}
R1n out_n in_n {{ r1 }}
{% if release %}
* both outputs held at vss until {{ release }} s, as by an overload, then let go
Vhold hold 0 pwl(0 1 {{ release }} 1 {{ release + 1e-7 }} 0)
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e12
Sholdp out_p 0 hold 0 clamp
Sholdn out_n 0 hold 0 clamp
{% endif %}
.control
tran {{ step }} {{ stop }}{% if ramp %} uic{% endif %}

let out_cm = (v(out_p) + v(out_n)) / 2
let out_dm = v(out_p) - v(out_n)
let supply = -i(vdd)
meas tran out_cm_v avg out_cm from={{ stop - window }} to={{ stop }}
meas tran out_dm_v avg out_dm from={{ stop - window }} to={{ stop }}
meas tran supply_a avg supply from={{ stop - window }} to={{ stop }}
meas tran vdd_v avg v(vdd) from={{ stop - window }} to={{ stop }}
.endc
.end
