ideal-element filtering TIA: ideal-gm feedback cell and ideal op-amps, both halves
* Id drives +Id/2 into xp and -Id/2 into xn; a volt on vid is an ampere of Id
Vid id 0 dc 0 ac 1
Gip 0 xp id 0 0.5
Gin xn 0 id 0 0.5

{% for half, other in (("p", "n"), ("n", "p")) %}
* {{ half }} half
Eop{{ half }} out{{ half }} 0 0 x{{ half }} {{ opamp_gain }}
R1{{ half }} out{{ half }} x{{ half }} {{ r1 }}{{ quiet("r1") }}
C1{{ half }} p{{ half }} x{{ half }} {{ c1 }}
{% if rd > 0 %}
Rd{{ half }} out{{ other }} a{{ half }} {{ rd }}{{ quiet("rd") }}
C2a{{ half }} a{{ half }} n{{ half }} {{ c2 }}
{% else %}
C2a{{ half }} out{{ other }} n{{ half }} {{ c2 }}
{% endif %}
C2b{{ half }} n{{ half }} b{{ half }} {{ c2 }}
R2{{ half }} b{{ half }} p{{ half }} {{ r2 }}{{ quiet("r2") }}
Gota{{ half }} p{{ half }} 0 n{{ half }} 0 {{ gm }}
Rdc{{ half }} p{{ half }} n{{ half }} {{ rdc }}{{ quiet("rdc") }}
{% endfor %}

.control
ac dec {{ points_per_decade }} 1k 100meg
let zt = v(outp) - v(outn)
wrdata zt.txt zt
let zdb = db(zt)
meas ac zt_ref find zdb at=100e3
meas ac zt_if_dbohm find zdb at={{ if_hz }}
let limit = zt_ref - 3.0103
meas ac f3db_hz when zdb=limit fall=1
let ztre = real(zt)
meas ac zt_1k_real find ztre at=1e3
noise v(outp,outn) vid lin 1 {{ if_hz }} {{ if_hz }}
print inoise_spectrum
.endc
.end
