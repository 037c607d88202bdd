"""SPICE subcircuits written from design.json."""

import json
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from subris.sizing.multiplicity import opamp_devices, ota_devices

ENV = Environment(loader=PackageLoader("subris.netlist", "templates"), undefined=StrictUndefined,
                  trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def ota_netlist(design):
    ota = design["ota"]
    return ENV.get_template("fb_ota.spice.j2").render(cell=ota["cell"], devices=ota_devices(ota))


def opamp_netlist(design):
    opamp = design["ff_opamp"]
    return ENV.get_template("ff_opamp.spice.j2").render(cell=opamp["cell"], devices=opamp_devices(opamp))


def write(design_path, out_dir):
    """Every cell that design.json sizes; a design without the op-amp writes the OTA alone."""
    design = json.loads(Path(design_path).read_text())
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    cells = [(design["ota"]["cell"], ota_netlist)]
    if "ff_opamp" in design:
        cells.append((design["ff_opamp"]["cell"], opamp_netlist))
    for cell, render in cells:
        path = out / f"{cell}.spice"
        path.write_text(render(design))
        written.append(path)
    return written
