feedback OTA's replica loop after a 10 % step of the reference current, at {{ corner }}
{{ models }}
.temp {{ temp }}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
Iref iref 0 pwl(0 {{ iref }} 1u {{ iref }} 1.001u {{ 1.1 * iref }})
Xdut in_p in_n out_p out_n iref vdd 0 {{ cell }}
.control
tran 0.2n 3u
let isup = -i(vdd)
meas tran i_before find isup at=0.99u
meas tran i_most max isup from=1.0u to=3u
meas tran i_end find isup at=3u
meas tran i_least min isup from=1.0u to=3u
.endc
.end
