common-mode loop of {{ cell }} at {{ corner }}, broken at the CMFB's inputs
{{ models }}
.include {{ netlist }}
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Iref vdd iref {{ iref }}
Vx xin 0 dc {{ vdd / 2 }} ac 0
* the loop stays closed at DC through Lservo and is driven open above it through Cdrive
Vt drive 0 dc 0 ac 1
Cdrive drive cmt 1
Lservo cms cmt 1e6
Xdut xin xin out_p out_n iref vdd 0 cmt cms {{ cell }}_broken
Cp out_p 0 {{ load_f }}
Cn out_n 0 {{ load_f }}
.control
op
let v_cms = v(cms)
print v_cms
ac dec 40 10 2e9
let loop = -v(cms) / v(cmt)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac cmfb_dc_db find loop_db at=10
meas ac cmfb_ugf_hz when loop_db=0
meas ac cmfb_phase_deg find loop_deg when loop_db=0
alter vt ac = 0
alter vx ac = 1
ac dec 10 10 1k
let cm_gain = (v(out_p) + v(out_n)) / 2 / v(xin)
let cm_gain_re = real(cm_gain)
meas ac cm_input_gain find cm_gain_re at=10
.endc
.end
