* {{ cell }}: thick-oxide inverters that make the trim complements
* written by subris.netlist from the banks section; do not edit

.subckt {{ cell }} {% for bit in range(bits) %}trim{{ bit }} {% endfor %}{% for bit in range(bits) %}trim{{ bit }}b {% endfor %}vdd vss
{% for bit in range(bits) %}
XMN{{ bit }} trim{{ bit }}b trim{{ bit }} vss vss {{ nfet }} w={{ nfet_w }} l={{ l }} m=1 mult=1
XMP{{ bit }} trim{{ bit }}b trim{{ bit }} vdd vdd {{ pfet }} w={{ pfet_w }} l={{ l }} m=1 mult=1
{% endfor %}
.ends {{ cell }}
