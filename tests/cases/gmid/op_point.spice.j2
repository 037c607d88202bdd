* operating point of {{ model }} at {{ process }}, {{ temp }} C
{{ model_lines }}
.temp {{ temp }}

* first copy: gate driven for cgg, second copy: drain driven for cdd
Vg g 0 dc {{ polarity * vgs }} ac 1
Vd d 0 dc {{ polarity * vds }}
Vg2 g2 0 dc {{ polarity * vgs }}
Vd2 d2 0 dc {{ polarity * vds }} ac 1
Vb b 0 dc {{ -polarity * vsb }}
Xgate d g 0 b {{ model }} l={{ length }} w={{ width }} nf=1
Xdrain d2 g2 0 b {{ model }} l={{ length }} w={{ width }} nf=1

.control
op
let op_id = abs(@m.xgate.m{{ model }}[id])
let op_gm = abs(@m.xgate.m{{ model }}[gm])
let op_gds = abs(@m.xgate.m{{ model }}[gds])
print op_id
print op_gm
print op_gds
ac lin 1 {{ frequency }} {{ frequency }}
let ac_cgg = -imag(i(vg)) / (2 * pi * {{ frequency }})
let ac_cdd = -imag(i(vd2)) / (2 * pi * {{ frequency }})
print ac_cgg
print ac_cdd
quit
.endc

.end
