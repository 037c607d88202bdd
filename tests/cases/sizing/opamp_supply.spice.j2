supply to output common mode of {{ cell }} closed around R1 at {{ corner }}
{{ models }}
.include {{ netlist }}
.temp {{ temp }}
Vdd vdd 0 dc {{ vdd }} ac 1
Iref vdd iref {{ iref }}
Xdut in_p in_n out_p out_n iref vdd 0 {{ cell }}
R1p out_p in_p {{ r1 }}
R1n out_n in_n {{ r1 }}
Cp out_p 0 {{ load_f }}
Cn out_n 0 {{ load_f }}
.control
op
ac dec 10 1k 10meg
let out_cm = (v(out_p) + v(out_n)) / 2
{% for name, hz in frequencies %}
meas ac {{ name }} find vdb(out_cm) at={{ hz }}
{% endfor %}
.endc
.end
