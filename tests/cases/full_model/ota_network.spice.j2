transistor feedback OTA in the filtering TIA network, with op-amps of controlled sources and ideal R and C
{{ models }}
.temp {{ temp }}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
Iref iref 0 {{ iref }}

* Id drives +Id/2 into xp and -Id/2 into xn, with the bench's 2 pF on each input and output
Vid id 0 dc 0 ac 1
Gip 0 xp id 0 0.5
Gin xn 0 id 0 0.5
Xota np nn pp pn iref vdd 0 {{ cell }}
{% if rp > 0 %}
Rp pp pn {{ rp }}
{% endif %}

{% for half, other in (("p", "n"), ("n", "p")) %}
Cs{{ half }} x{{ half }} 0 {{ cx }}
{% if opamp is none %}
Eop{{ half }} out{{ half }} 0 x{{ other }} x{{ half }} 0.5e9
{% else %}
* two stages at unit transconductances, then the lead of the compensation zero; the first stage
* senses the inputs' difference only, so the outputs' common mode stays at zero
G1{{ half }} m1{{ half }} 0 x{{ half }} x{{ other }} 0.5m
R1o{{ half }} m1{{ half }} 0 {{ opamp.dc_gain / 1e-3 }}
C1o{{ half }} m1{{ half }} 0 {{ 1e-3 / (2 * pi * opamp.gbw_hz) }}
G2{{ half }} 0 m2{{ half }} m1{{ half }} 0 1m
R2o{{ half }} m2{{ half }} 0 1k
C2o{{ half }} m2{{ half }} 0 {{ 1e-3 / (2 * pi * opamp.p2_hz) }}
{% if opamp.zero_hz %}
Ecp{{ half }} m2b{{ half }} 0 m2{{ half }} 0 {{ opamp.p3_hz / opamp.zero_hz }}
Rz{{ half }} m2b{{ half }} m3{{ half }} 1k
Cz{{ half }} m2b{{ half }} m3{{ half }} {{ 1 / (2 * pi * opamp.zero_hz * 1e3) }}
Rs{{ half }} m3{{ half }} 0 {{ 1e3 / (opamp.p3_hz / opamp.zero_hz - 1) }}
Eo{{ half }} oi{{ half }} 0 m3{{ half }} 0 1
{% else %}
Eo{{ half }} oi{{ half }} 0 m2{{ half }} 0 1
{% endif %}
Riso{{ half }} oi{{ half }} out{{ half }} {{ opamp.riso }}
{% endif %}
Cl{{ half }} out{{ half }} 0 2p
R1{{ half }} out{{ half }} x{{ half }} {{ r1 }}
C1{{ half }} p{{ half }} x{{ half }} {{ c1 }}
{% if rd > 0 %}
Rd{{ half }} out{{ other }} a{{ half }} {{ rd }}
C2a{{ half }} a{{ half }} n{{ half }} {{ c2 }}
{% else %}
C2a{{ half }} out{{ other }} n{{ half }} {{ c2 }}
{% endif %}
C2b{{ half }} n{{ half }} b{{ half }} {{ c2 }}
R2{{ half }} b{{ half }} p{{ half }} {{ r2 }}
{% endfor %}

.control
op
ac dec {{ points_per_decade }} 1k 1g
let zt = v(outp) - v(outn)
wrdata zt.txt zt
.endc
.end
