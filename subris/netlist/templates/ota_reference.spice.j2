* {{ cell }}: constant-gm reference of the feedback OTA, on a replica of the OTA half
* written by subris.netlist from build/design.json; do not edit
* mult repeats m because the kit scales each device's mismatch by mult alone

.subckt {{ cell }} iref vdd vss
{% for d in devices if d.kind == "fet" %}
X{{ d.name }} {{ d.d }} {{ d.g }} {{ d.s }} {{ d.b }} {{ d.model }} w={{ d.w }} l={{ d.l }} m={{ d.m }} mult={{ d.m }}
{% endfor %}
{% for d in devices if d.kind == "res" %}
{% for k in range(d.segments) %}
X{{ d.name }}_{{ k }} {{ d.a if k == 0 else d.name ~ "_" ~ k }} {{ d.b if k == d.segments - 1 else d.name ~ "_" ~ (k + 1) }} {{ d.sub }} {{ d.model }} l={{ d.l }}
{% endfor %}
{% endfor %}
.ends {{ cell }}
