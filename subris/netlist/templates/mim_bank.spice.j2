* {{ cell }}: {{ bits }}-bit binary MIM bank, each bit switched on the node side by a transmission gate
* written by subris.netlist from the banks section; do not edit
* the top plate faces the switches, so the bottom plate's parasitic stays on the plate side
* mult repeats m because the kit scales each device's mismatch by mult alone

.subckt {{ cell }} plate node {% for bit in range(bits) %}trim{{ bit }} {% endfor %}{% for bit in range(bits) %}trim{{ bit }}b {% endfor %}vdd vss
XCF node plate {{ mim }} w={{ unit_w }} l={{ unit_l }} m={{ fixed }} mult={{ fixed }}
{% for bit in bit_list %}
XC{{ bit.index }} bit{{ bit.index }} plate {{ mim }} w={{ unit_w }} l={{ unit_l }} m={{ bit.units }} mult={{ bit.units }}
XSN{{ bit.index }} node trim{{ bit.index }} bit{{ bit.index }} vss {{ nfet }} w={{ nfet_w }} l={{ l }} m={{ bit.fingers }} mult={{ bit.fingers }}
XSP{{ bit.index }} node trim{{ bit.index }}b bit{{ bit.index }} vdd {{ pfet }} w={{ pfet_w }} l={{ l }} m={{ bit.fingers }} mult={{ bit.fingers }}
{% endfor %}
.ends {{ cell }}
