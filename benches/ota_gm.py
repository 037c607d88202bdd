#!/usr/bin/env python3
"""Feedback OTA transconductance at 800 kHz, on the netlist that sign-off hands over."""

import bench

R1_NOMINAL_CORNER = "tt_27c"
DECK = """fb_ota transconductance at {corner}
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Iref iref 0 {iref}
Vin drive 0 dc 0 ac 1
Cin drive in_p 1
Cout out_p sense 1
Vsense sense 0 0
Xdut in_p in_n out_p out_n iref vdd 0 fb_ota
Vr1 r1 0 1
Xr1 r1 0 0 sky130_fd_pr__res_high_po_{r1_width} l={r1_length}
.control
op
let i_supply_ma = -i(vdd) * 1e3
let r1_unit_ohm = -1 / i(vr1)
print i_supply_ma r1_unit_ohm
ac lin 1 {frequency} {frequency}
let gm_s = abs(i(vsense) / v(in_p))
print gm_s
.endc
.end
"""


def main():
    env = bench.environment("ota_gm")
    design = bench.design("ota_gm")
    temp = env["temp"]
    label = f"m{-temp:.0f}c" if temp < 0 else f"{temp:.0f}c"
    corners = design["ota"]["corners"]
    corner = f"{env['process']}_{label}"
    if corner not in corners:
        bench.fail("ota_gm", f"sizing has no corner {corner}")
    r1_unit = design["passives"]["r1_unit"]
    width = {1.41: "1p41", 0.35: "0p35", 0.69: "0p69", 2.85: "2p85", 5.73: "5p73"}[r1_unit["w_um"]]

    deck = DECK.format(corner=corner, header=env["header"], netlist=env["netlist"], vdd=env["vdd"],
                       iref=corners[corner]["iref_a"], r1_width=width, r1_length=r1_unit["l_um"],
                       frequency=design["target"]["if_hz"])
    values = bench.run("ota_gm", env["folder"], deck, ("i_supply_ma", "r1_unit_ohm", "gm_s"))

    r1 = design["network"]["r1_ohm"] * values["r1_unit_ohm"] / design["passives"]["corners"][R1_NOMINAL_CORNER]["r1_unit_ohm"]
    print(f"gm_ms = {values['gm_s'] * 1e3:.4f}")
    print(f"gm_r1 = {values['gm_s'] * r1:.3f}")
    print(f"i_supply_ma = {values['i_supply_ma']:.4f}")


if __name__ == "__main__":
    main()
