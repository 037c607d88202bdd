operating point of {{ cell }} at {{ corner }}
{{ models }}
.include {{ netlist }}
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Iref iref 0 {{ iref }}
Xdut in_p in_n out_p out_n iref vdd 0 {{ cell }}
.control
op
{% for half in ("p", "n") %}
let i_half_{{ half }} = @m.xdut.xmn_{{ half }}.m{{ nfet }}[id]
let gmn_{{ half }} = @m.xdut.xmn_{{ half }}.m{{ nfet }}[gm]
let gmp_{{ half }} = @m.xdut.xmp_{{ half }}.m{{ pfet }}[gm]
let go_{{ half }} = @m.xdut.xmn_{{ half }}.m{{ nfet }}[gds] + @m.xdut.xmp_{{ half }}.m{{ pfet }}[gds]
let vgs_n_{{ half }} = v(in_{{ half }})
let vout_{{ half }} = v(out_{{ half }})
print i_half_{{ half }} gmn_{{ half }} gmp_{{ half }} go_{{ half }} vgs_n_{{ half }} vout_{{ half }}
{% endfor %}
let i_supply = -i(vdd)
let v_iref = v(iref)
let i_replica = @m.xdut.xmpd.m{{ pfet }}[id]
let i_mp_p = @m.xdut.xmp_p.m{{ pfet }}[id]
print i_supply v_iref i_replica i_mp_p
.endc
.end
