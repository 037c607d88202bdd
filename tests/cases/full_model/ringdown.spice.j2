filtering TIA of linear elements: the OTA's small-signal half, a two-pole fully differential op-amp with CMFB
* an input current step, the same sign into both inputs for the common mode
Ip 0 xp pwl(0 0 10n 0 11n {{ step_a }})
{% if mode == "dm" %}
In xn 0 pwl(0 0 10n 0 11n {{ step_a }})
{% else %}
In 0 xn pwl(0 0 10n 0 11n {{ step_a }})
{% endif %}

* op-amp: the first stage sees the inputs' difference and cm_input_gain of their mean
Bxcm xcm 0 V=(v(xp)+v(xn))/2
Bocm ocm 0 V=(v(outp)+v(outn))/2
G1dp m1p 0 xp xn {{ g1 / 2 }}
G1dn m1n 0 xn xp {{ g1 / 2 }}
G1cp m1p 0 xcm 0 {{ g1 * cm_input_gain }}
G1cn m1n 0 xcm 0 {{ g1 * cm_input_gain }}
Gc1 c1 0 ocm 0 {{ g1 }}
Rc1 c1 0 {{ cmfb_gain / g1 }}
Cc1 c1 0 {{ g1 / (2 * pi * cmfb_gbw_hz) }}
Gc2 0 c2 c1 0 {{ g2 }}
Rc2 c2 0 {{ 1 / g2 }}
Cc2 c2 0 {{ g2 / (2 * pi * cmfb_p2_hz) }}

{% for half, other in (("p", "n"), ("n", "p")) %}
* {{ half }} half
R1o{{ half }} m1{{ half }} 0 {{ dc_gain / g1 }}
C1o{{ half }} m1{{ half }} 0 {{ g1 / (2 * pi * gbw_hz) }}
G2{{ half }} 0 m2{{ half }} m1{{ half }} 0 {{ g2 }}
R2o{{ half }} m2{{ half }} 0 {{ 1 / g2 }}
C2o{{ half }} m2{{ half }} 0 {{ g2 / (2 * pi * p2_hz) }}
Bo{{ half }} oi{{ half }} 0 V=v(m2{{ half }})+v(c2)
Riso{{ half }} oi{{ half }} out{{ half }} {{ riso }}
Cx{{ half }} x{{ half }} 0 {{ cx }}
Cl{{ half }} out{{ half }} 0 {{ load }}
R1{{ half }} out{{ half }} x{{ half }} {{ r1 }}
C1{{ half }} p{{ half }} x{{ half }} {{ c1 }}
Rd{{ half }} out{{ other }} a{{ half }} {{ rd }}
C2a{{ half }} a{{ half }} n{{ half }} {{ c2 }}
C2b{{ half }} n{{ half }} b{{ half }} {{ c2 }}
R2{{ half }} b{{ half }} p{{ half }} {{ r2 }}
Gmn{{ half }} p{{ half }} 0 n{{ half }} 0 {{ ota.gmn }}
Gmp{{ half }} p{{ half }} 0 g{{ half }} 0 {{ ota.gmp }}
Ro{{ half }} p{{ half }} 0 {{ 1 / ota.gds }}
Cgsn{{ half }} n{{ half }} 0 {{ ota.cgg_n - ota.cgd_n }}
Cgdn{{ half }} n{{ half }} p{{ half }} {{ ota.cgd_n }}
Cgsp{{ half }} g{{ half }} 0 {{ ota.cgg_p - ota.cgd_p }}
Cgdp{{ half }} g{{ half }} p{{ half }} {{ ota.cgd_p }}
Cdb{{ half }} p{{ half }} 0 {{ ota.cdd_n - ota.cgd_n + ota.cdd_p - ota.cgd_p }}
Cls{{ half }} n{{ half }} g{{ half }} {{ ota.cls }}
Rb{{ half }} g{{ half }} 0 {{ ota.rb }}
Rdc{{ half }} p{{ half }} n{{ half }} {{ ota.rdc }}
{% endfor %}

.control
tran {{ step_s }} {{ stop_s }} 0 {{ step_s }}
linearize
{% if mode == "dm" %}
let watch = v(xp) - v(xn)
{% else %}
let watch = v(xp) + v(xn)
{% endif %}
wrdata watch.txt watch
.endc
.end
