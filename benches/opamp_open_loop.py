#!/usr/bin/env python3
"""Feed-forward op-amp open loop at 800 kHz and its unity-gain frequency, on the netlist that sign-off hands over.

The reference current is drawn from vdd, so the supply current includes it.
"""

import bench

DECK = """ff_opamp open loop at {corner}
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vcm cm 0 {vcm}
Vin drive 0 dc 0 ac 1
Ep in_p cm drive 0 0.5
En in_n cm drive 0 -0.5
Xdut in_p in_n out_p out_n iref vdd 0 ff_opamp
Cp out_p 0 {load}
Cn out_n 0 {load}
.control
op
let i_supply_ua = -i(vdd) * 1e6
let out_cm_v = (v(out_p) + v(out_n)) / 2
print i_supply_ua out_cm_v
ac dec 40 10 2e9
let gain = (v(out_n) - v(out_p)) / v(drive)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac dc_gain_db find gain_db at=10
meas ac ugf_hz when gain_db=0
meas ac phase_ugf_deg find phase_deg when gain_db=0
meas ac gain_if_db find gain_db at={frequency}
noise v(out_n, out_p) vin lin 1 {frequency} {frequency}
let noise_nv = inoise_spectrum * 1e9
print noise_nv
.endc
.end
"""
NAMES = ("i_supply_ua", "out_cm_v", "dc_gain_db", "ugf_hz", "phase_ugf_deg", "gain_if_db", "noise_nv")


def main():
    env = bench.environment("opamp_open_loop")
    design = bench.design("opamp_open_loop")
    try:
        iref, load = design["ff_opamp"]["iref_a"], design["opamp"]["load_f"]
        frequency = design["target"]["if_hz"]
    except KeyError as error:
        bench.fail("opamp_open_loop", f"no op-amp in build/design.json: {error}")

    vdd = env["vdd"]
    deck = DECK.format(corner=env["corner"], header=env["header"], netlist=env["netlist"], vdd=vdd, vcm=vdd / 2,
                       iref=iref, load=load, frequency=frequency)
    values = bench.run("opamp_open_loop", env["folder"], deck, NAMES)

    print(f"dc_gain_db = {values['dc_gain_db']:.2f}")
    print(f"gain_if_db = {values['gain_if_db']:.2f}")
    print(f"gbw_mhz = {values['ugf_hz'] / 1e6:.3f}")
    print(f"phase_margin_deg = {180 + values['phase_ugf_deg']:.2f}")
    print(f"noise_nv = {values['noise_nv']:.3f}")
    print(f"i_supply_ua = {values['i_supply_ua']:.2f}")
    print(f"out_cm_mv = {values['out_cm_v'] * 1e3:.1f}")


if __name__ == "__main__":
    main()
