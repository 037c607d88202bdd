{{ cell }} feeding {{ ota_cell }} at {{ corner }}
{{ models }}
.include {{ ota_netlist }}
.include {{ reference_netlist }}
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Vota vdd vdd_ota 0
Vref vdd vdd_ref 0
{% if ideal %}
Iref iref 0 {{ ideal }}
{% else %}
Vsink iref sink 0
Xref sink vdd_ref 0 {{ cell }}
{% endif %}
Xdut in_p in_n out_p out_n iref vdd_ota 0 {{ ota_cell }}
Vin drive 0 dc 0 ac 1
Cin drive in_p 1
Cout out_p sense 1
Vsense sense 0 0
Vr1 r1 0 1
Xr1 r1 0 0 {{ r1_model }} l={{ r1_l }}
.control
op
let i_ota_a = i(vota)
let i_reference_a = i(vref)
let r1_unit_ohm = -1 / i(vr1)
{% if ideal %}
let i_sink_a = {{ ideal }}
{% else %}
let i_sink_a = i(vsink)
{% endif %}
print i_ota_a i_reference_a r1_unit_ohm i_sink_a
ac lin 1 {{ frequency }} {{ frequency }}
let gm_s = abs(i(vsense) / v(in_p))
print gm_s
.endc
.end
