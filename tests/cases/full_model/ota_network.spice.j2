transistor feedback OTA in the filtering TIA network, with ideal op-amps and ideal R and C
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

{% for half, other in (("p", "n"), ("n", "p")) %}
Cs{{ half }} x{{ half }} 0 2p
Eop{{ half }} out{{ half }} 0 0 x{{ half }} {{ opamp_gain }}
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
ac dec {{ points_per_decade }} 1k 100meg
let zt = v(outp) - v(outn)
wrdata zt.txt zt
.endc
.end
