bank switches and one MIM unit at {{ corner }}
{{ models }}
.temp {{ temp }}
{% for supply in supplies %}
{% set s = supply.key %}
Vdd_{{ s }} vdd_{{ s }} 0 {{ supply.vdd }}
Vmid_{{ s }} mid_{{ s }} 0 {{ supply.vdd / 2 }}
{% for gate in gates %}
* {{ gate.key }}: on resistance, capacitance when on (far side open) and when off (far side held)
Vron_{{ s }}_{{ gate.key }} ron_{{ s }}_{{ gate.key }} 0 {{ supply.vdd / 2 }}
Vfar_{{ s }}_{{ gate.key }} far_{{ s }}_{{ gate.key }} 0 {{ supply.vdd / 2 - step }}
Xnr_{{ s }}_{{ gate.key }} ron_{{ s }}_{{ gate.key }} vdd_{{ s }} far_{{ s }}_{{ gate.key }} 0 {{ nfet }} w={{ gate.nfet_w }} l={{ gate.l }} m={{ gate.fingers }} mult={{ gate.fingers }}
Xpr_{{ s }}_{{ gate.key }} ron_{{ s }}_{{ gate.key }} 0 far_{{ s }}_{{ gate.key }} vdd_{{ s }} {{ pfet }} w={{ gate.pfet_w }} l={{ gate.l }} m={{ gate.fingers }} mult={{ gate.fingers }}
Von_{{ s }}_{{ gate.key }} con_{{ s }}_{{ gate.key }} 0 {{ supply.vdd / 2 }} ac 1
Xnn_{{ s }}_{{ gate.key }} con_{{ s }}_{{ gate.key }} vdd_{{ s }} open_{{ s }}_{{ gate.key }} 0 {{ nfet }} w={{ gate.nfet_w }} l={{ gate.l }} m={{ gate.fingers }} mult={{ gate.fingers }}
Xpn_{{ s }}_{{ gate.key }} con_{{ s }}_{{ gate.key }} 0 open_{{ s }}_{{ gate.key }} vdd_{{ s }} {{ pfet }} w={{ gate.pfet_w }} l={{ gate.l }} m={{ gate.fingers }} mult={{ gate.fingers }}
Voff_{{ s }}_{{ gate.key }} coff_{{ s }}_{{ gate.key }} 0 {{ supply.vdd / 2 }} ac 1
Xnf_{{ s }}_{{ gate.key }} coff_{{ s }}_{{ gate.key }} 0 mid_{{ s }} 0 {{ nfet }} w={{ gate.nfet_w }} l={{ gate.l }} m={{ gate.fingers }} mult={{ gate.fingers }}
Xpf_{{ s }}_{{ gate.key }} coff_{{ s }}_{{ gate.key }} vdd_{{ s }} mid_{{ s }} vdd_{{ s }} {{ pfet }} w={{ gate.pfet_w }} l={{ gate.l }} m={{ gate.fingers }} mult={{ gate.fingers }}
{% endfor %}
{% endfor %}
Vunit unit 0 1.65 ac 1
Xunit unit 0 {{ mim }} w={{ unit_w }} l={{ unit_w }} m=1 mult=1
.control
op
{% for supply in supplies %}
{% for gate in gates %}
{% set k = supply.key ~ "_" ~ gate.key %}
let ron_{{ k }} = {{ step }} / (-i(vron_{{ k }}))
let gds_{{ k }} = @m.xnr_{{ k }}.m{{ nfet }}[gds] + @m.xpr_{{ k }}.m{{ pfet }}[gds]
print ron_{{ k }} gds_{{ k }}
{% endfor %}
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
{% for supply in supplies %}
{% for gate in gates %}
{% set k = supply.key ~ "_" ~ gate.key %}
let con_{{ k }} = -imag(i(von_{{ k }})) / (2 * pi * {{ frequency }})
let coff_{{ k }} = -imag(i(voff_{{ k }})) / (2 * pi * {{ frequency }})
print con_{{ k }} coff_{{ k }}
{% endfor %}
{% endfor %}
let c_unit = -imag(i(vunit)) / (2 * pi * {{ frequency }})
print c_unit
.endc
.end
