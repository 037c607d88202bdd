open-loop characterisation of {{ cell }} at {{ corner }}
{{ models }}
.include {{ netlist }}
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Iref vdd iref {{ iref }}
Vcm cm 0 {{ vdd / 2 }}
Vin drive 0 dc 0 ac 1
Ep in_p cm drive 0 0.5
En in_n cm drive 0 -0.5
Xdut in_p in_n out_p out_n iref vdd 0 {{ cell }}
Cp out_p 0 {{ load_f }}
Cn out_n 0 {{ load_f }}
.control
op
let i_supply = -i(vdd)
let v_out_p = v(out_p)
let v_out_n = v(out_n)
let v_d1 = v(xdut.d1_p)
let v_tail = v(xdut.tail)
let v_su = v(xdut.su)
print i_supply v_out_p v_out_n v_d1 v_tail v_su
ac dec 40 10 2e9
let gain = (v(out_n) - v(out_p)) / v(drive)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac dc_gain_db find gain_db at=10
meas ac ugf_hz when gain_db=0
meas ac phase_ugf_deg find phase_deg when gain_db=0
meas ac gain_if_db find gain_db at={{ if_hz }}
noise v(out_n, out_p) vin lin 1 {{ if_hz }} {{ if_hz }}
let noise_v = inoise_spectrum
print noise_v
.endc
.end
