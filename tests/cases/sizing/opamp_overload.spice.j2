differential overload of {{ cell }} closed around R1 at {{ corner }}
{{ models }}
.include {{ netlist }}
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Iref vdd iref {{ iref }}
Xdut in_p in_n out_p out_n iref vdd 0 {{ cell }}
R1p out_p in_p {{ r1 }}
R1n out_n in_n {{ r1 }}
Cp out_p 0 {{ load_f }}
Cn out_n 0 {{ load_f }}
* opposite currents that drive both outputs into the rails for the whole pulse
Ip in_p 0 pulse(0 {{ drive }} {{ start }} 10n 10n {{ width }} 1)
In in_n 0 pulse(0 {{ -drive }} {{ start }} 10n 10n {{ width }} 1)
.control
tran 10n {{ stop }}
let out_cm = (v(out_p) + v(out_n)) / 2
meas tran before_v avg out_cm from={{ start - 2e-6 }} to={{ start }}
meas tran held_v avg out_cm from={{ start + width - 2e-6 }} to={{ start + width }}
meas tran final_v avg out_cm from={{ stop - 2e-6 }} to={{ stop }}
let off = abs(out_cm - {{ vdd / 2 }})
meas tran recovered_t when off=10m fall=last
.endc
.end
