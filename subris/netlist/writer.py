"""SPICE subcircuits written from design.json."""

import json
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from subris.sizing.multiplicity import ota_devices

ENV = Environment(loader=PackageLoader("subris.netlist", "templates"), undefined=StrictUndefined,
                  trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def ota_netlist(design):
    ota = design["ota"]
    return ENV.get_template("fb_ota.spice.j2").render(cell=ota["cell"], devices=ota_devices(ota))


def write(design_path, out_dir):
    design = json.loads(Path(design_path).read_text())
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{design['ota']['cell']}.spice"
    path.write_text(ota_netlist(design))
    return [path]
