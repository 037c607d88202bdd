first-order TIA around the transistor op-amp {{ cell }} at {{ corner }}: R1 in parallel with C1, both halves
{{ models }}
.include {{ netlist }}
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Iref vdd iref {{ iref }}
Vid id 0 dc 0 ac 1
Gip 0 xp id 0 0.5
Gin xn 0 id 0 0.5
Xop xp xn outp outn iref vdd 0 {{ cell }}
{% for half in ("p", "n") %}
R1{{ half }} out{{ half }} x{{ half }} {{ r1 }}
C1{{ half }} out{{ half }} x{{ half }} {{ c1 }}
{% endfor %}
.control
ac dec 200 1k 100meg
let zdb = db(v(outn) - v(outp))
meas ac zt_dc find zdb at=1e3
meas ac zt_if_dbohm find zdb at={{ if_hz }}
let limit = zt_dc - 3.0103
meas ac f3db_hz when zdb=limit fall=1
.endc
.end
