common-mode step of {{ cell }} closed around R1 at {{ corner }}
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
* equal currents into both inputs: a common-mode step that only the CMFB can answer
Ip in_p 0 pulse(0 {{ -step }} {{ start }} {{ edge }} {{ edge }} 1 2)
In in_n 0 pulse(0 {{ -step }} {{ start }} {{ edge }} {{ edge }} 1 2)
.control
tran 0.5n {{ stop }}
let out_cm = (v(out_p) + v(out_n)) / 2
meas tran before_v avg out_cm from={{ start - 0.5e-6 }} to={{ start }}
meas tran peak_v max out_cm from={{ start }} to={{ stop }}
meas tran dip_v min out_cm from={{ start }} to={{ stop }}
meas tran settled_v avg out_cm from={{ stop - 0.5e-6 }} to={{ stop }}
meas tran late_high_v max out_cm from={{ stop - 1e-6 }} to={{ stop }}
meas tran late_low_v min out_cm from={{ stop - 1e-6 }} to={{ stop }}
meas tran x_cm_v avg v(in_p) from={{ stop - 0.5e-6 }} to={{ stop }}
meas tran peak_t max_at out_cm from={{ start }} to={{ stop }}
meas tran after_peak_v min out_cm from=peak_t to={{ stop }}
.endc
.end
