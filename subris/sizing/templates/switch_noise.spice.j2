noise of one on bank switch at {{ corner }}
{{ models }}
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
* the far side holds the switch at mid supply; the near side sees the switch alone
Vfar far 0 {{ vdd / 2 }} ac 1
Xn near vdd far 0 {{ nfet }} w={{ nfet_w }} l={{ l }} m={{ fingers }} mult={{ fingers }}
Xp near 0 far vdd {{ pfet }} w={{ pfet_w }} l={{ l }} m={{ fingers }} mult={{ fingers }}
* a second copy reads the on resistance by a 1 mV step
Vnear2 near2 0 {{ vdd / 2 }}
Vfar2 far2 0 {{ vdd / 2 - 0.001 }}
Xn2 near2 vdd far2 0 {{ nfet }} w={{ nfet_w }} l={{ l }} m={{ fingers }} mult={{ fingers }}
Xp2 near2 0 far2 vdd {{ pfet }} w={{ pfet_w }} l={{ l }} m={{ fingers }} mult={{ fingers }}
.control
op
let ron = 0.001 / (-i(vnear2))
print ron
noise v(near) vfar lin 1 {{ frequency }} {{ frequency }}
setplot noise1
let vnoise = onoise_spectrum
print vnoise
.endc
.end
