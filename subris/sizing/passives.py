"""Resistor and MIM unit values per corner, from ngspice."""

from subris import spice
from subris.sizing.multiplicity import MIM, RES

# a 1 V ac source at this frequency reads a MIM unit as a susceptance
PROBE_HZ = 1e6
# R1 is not drawn yet; a 1.41 um segment stands in for its corner spread
R1_UNIT = {"w_um": 1.41, "l_um": 20.0}


def deck(corner, res_w_um, res_l_um, r1_w_um, r1_l_um, mim_unit_um):
    return f"""passive units at {corner.name}
{spice.model_lines(corner.process, corner.rescap, corner.rescap)}
.temp {corner.temp}
Vres a 0 dc 1
Xres a 0 0 {RES[res_w_um]} l={res_l_um}
Vr1 b 0 dc 1
Xr1 b 0 0 {RES[r1_w_um]} l={r1_l_um}
Vmim c 0 dc 0 ac 1
Xmim c 0 {MIM} w={mim_unit_um} l={mim_unit_um}
.control
op
let res_ohm = -1/i(vres)
let r1_unit_ohm = -1/i(vr1)
print res_ohm r1_unit_ohm
ac lin 1 {PROBE_HZ} {PROBE_HZ}
let mim_f = -imag(i(vmim))/(2*pi*{PROBE_HZ})
print mim_f
.endc
.end
"""


def units(corners, res_w_um, res_l_um, mim_unit_um, root):
    """Unit resistor, R1 unit and MIM unit at every corner."""
    runs = [spice.Run(f"passives_{c.name}",
                      deck(c, res_w_um, res_l_um, R1_UNIT["w_um"], R1_UNIT["l_um"], mim_unit_um))
            for c in corners]
    values = {}
    for corner, run in zip(corners, spice.run_all(runs, root)):
        found = spice.measures(run.log)
        missing = {"res_ohm", "r1_unit_ohm", "mim_f"} - set(found)
        if missing:
            raise spice.SpiceError(f"{run.name}: no value for {', '.join(sorted(missing))}")
        values[corner.name] = found
    return values
