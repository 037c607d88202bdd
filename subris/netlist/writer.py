"""SPICE subcircuits written from design.json."""

import json
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from subris.sizing import banks as bank_section
from subris.sizing.multiplicity import MIM, NFET, PFET, opamp_devices, ota_devices
from subris.sizing.ota_reference import devices as reference_devices

ENV = Environment(loader=PackageLoader("subris.netlist", "templates"), undefined=StrictUndefined,
                  trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def ota_netlist(design):
    ota = design["ota"]
    return ENV.get_template("fb_ota.spice.j2").render(cell=ota["cell"], devices=ota_devices(ota))


def opamp_netlist(design):
    opamp = design["ff_opamp"]
    return ENV.get_template("ff_opamp.spice.j2").render(cell=opamp["cell"], devices=opamp_devices(opamp))


BANK_CELLS = {"c1": "c1_bank", "c2": "c2_bank"}
TRIM_CELL = "trim_inverters"
# the inverters drive gates only, so they take the least device that the layout's tracks allow
INVERTER = {"nfet_w": 3.0, "pfet_w": 3.0, "l": 0.5}


def bank_netlist(design, kind):
    banks = bank_section.section(design)
    switch = banks["switch"]
    bit_list = [{"index": bit, "units": units, "fingers": fingers} for bit, (units, fingers)
                in enumerate(zip(bank_section.bit_units(banks, kind), bank_section.bit_fingers(banks, kind)))]
    return ENV.get_template("mim_bank.spice.j2").render(
        cell=BANK_CELLS[kind], bits=banks["bits"], bit_list=bit_list, fixed=banks[kind]["fixed_units"],
        unit_w=banks["unit"]["w_um"], unit_l=banks["unit"]["l_um"], nfet_w=switch["nfet_w_um"],
        pfet_w=switch["pfet_w_um"], l=switch["l_um"], mim=MIM, nfet=NFET, pfet=PFET)


def trim_netlist(design):
    banks = bank_section.section(design)
    return ENV.get_template("trim_inverters.spice.j2").render(cell=TRIM_CELL, bits=banks["bits"], nfet=NFET, pfet=PFET, **INVERTER)


def write_banks(design_path, out_dir):
    """The two bank cells and the trim inverters, into out_dir/<cell>.spice."""
    design = json.loads(Path(design_path).read_text())
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in ((BANK_CELLS["c1"], bank_netlist(design, "c1")), (BANK_CELLS["c2"], bank_netlist(design, "c2")),
                       (TRIM_CELL, trim_netlist(design))):
        path = out / f"{cell}.spice"
        path.write_text(text)
        written.append(path)
    return written
def reference_netlist(design):
    section = design["ota_reference"]
    return ENV.get_template("ota_reference.spice.j2").render(cell=section["cell"], devices=reference_devices(section))


def bench_top(design, corner, r_scale, c_scale, iref_ota):
    """The block as the two cells in an ideal network at one corner's R and C, for benches until the top exists."""
    network = design["network"]
    banks = network["banks"]
    return ENV.get_template("filtering_tia_bench.spice.j2").render(
        cell="filtering_tia", corner=corner, r_scale=r_scale, c_scale=c_scale,
        opamp_cell=design["ff_opamp"]["cell"], ota_cell=design["ota"]["cell"],
        iref_opamp=design["ff_opamp"]["iref_a"], iref_ota=iref_ota,
        r1=network["r1_ohm"] * r_scale, r2=network["r2_ohm"] * r_scale, rd=network["rd_ohm"] * r_scale,
        rp=network["rp_ohm"] * r_scale, bits=banks["bits"],
        c1={"fixed": banks["c1"]["fixed_f"] * c_scale, "lsb": banks["c1"]["lsb_f"] * c_scale},
        c2={"fixed": banks["c2"]["fixed_f"] * c_scale, "lsb": banks["c2"]["lsb_f"] * c_scale})


def write(design_path, out_dir):
    """Every cell that design.json sizes; a design without the op-amp writes the OTA alone."""
    design = json.loads(Path(design_path).read_text())
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    cells = [(design["ota"]["cell"], ota_netlist)]
    if "ff_opamp" in design:
        cells.append((design["ff_opamp"]["cell"], opamp_netlist))
    if "ota_reference" in design:
        cells.append((design["ota_reference"]["cell"], reference_netlist))
    for cell, render in cells:
        path = out / f"{cell}.spice"
        path.write_text(render(design))
        written.append(path)
    return written
