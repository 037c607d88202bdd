"""The tool against ngspice on ideal elements: an ideal-gm cell, ideal op-amps and RDC."""

import json
import math
from pathlib import Path

import jinja2
import numpy as np
import pytest

from subris import spice, target
from subris.equations import filtering_tia as tia
from subris.equations import first_order_tia, fit, solve

CASES = Path(__file__).resolve().parent / "cases" / "equations"
OPAMP_GAIN = 1e9
NOISY = ("r1", "r2", "rd", "rdc")

# the reference and one target a cutoff and one a transimpedance away from it
TARGETS = {
    "reference": {},
    "cutoff_2m5": {"cutoff_hz": 2.5e6},
    "zt_74db": {"zt_dbohm": 74.0},
}


def _target(changes):
    data = target.load("targets/reference.toml")
    data["target"].update(changes)
    return target.check(data)


def _deck(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True)
    return environment.get_template(template).render(**values)


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """Each target's network and its bench runs, one per noisy resistor."""
    root = tmp_path_factory.mktemp("crosscheck")
    found, runs = {}, []
    for name, changes in TARGETS.items():
        data = _target(changes)
        network, gm = tia.place(solve.request(data), data["ota"]["gm_margin"])
        rdc = tia.rdc_for_doublet(network, data["ota"]["rdc_doublet_max_hz"])
        found[name] = {"data": data, "network": network, "gm": gm, "rdc": rdc}
        for noisy in NOISY:
            deck = _deck("ideal_tia.spice.j2", opamp_gain=OPAMP_GAIN, r1=network.r1, r2=network.r2,
                         c1=network.c1, c2=network.c2, rd=network.rd, gm=gm, rdc=rdc,
                         if_hz=data["target"]["if_hz"], points_per_decade=40,
                         quiet=lambda element, noisy=noisy: "" if element == noisy else " noisy=0")
            runs.append(spice.Run(f"{name}_{noisy}", deck))
    for run in spice.run_all(runs, root):
        name, noisy = run.name.rsplit("_", 1)
        bench = found[name]
        bench.setdefault("noise", {})[noisy] = spice.measures(run.log)["inoise_spectrum"]
        if noisy == "r1":
            bench["measures"] = spice.measures(run.log)
            bench["freq"], bench["zt"] = (np.array(v) for v in spice.read_wrdata(run.folder / "zt.txt"))
    return found


@pytest.mark.parametrize("name", TARGETS)
def test_wo_q_wz_match_the_ideal_bench(benches, name):
    bench = benches[name]
    reading = fit.figures(bench["freq"], bench["zt"], 3, 3)
    wo, q, wz = tia.wo_q_wz(bench["network"], bench["gm"])
    print(f"{name}: fo {reading.wo / wo - 1:+.2%}, Q {reading.q / q - 1:+.2%}, fz {reading.wz / wz - 1:+.2%}, "
          f"wz/wo {wz / wo:.3f} by the tool and {reading.ratio:.3f} by the fit")
    assert reading.wo == pytest.approx(wo, rel=0.03)
    assert reading.q == pytest.approx(q, rel=0.03)
    assert reading.wz == pytest.approx(wz, rel=0.03)
    # the RDC doublet is the one left out
    assert len(reading.dropped) == 1
    assert abs(reading.dropped[0][0]) / (2 * math.pi) < bench["data"]["ota"]["rdc_doublet_max_hz"]


@pytest.mark.parametrize("name", TARGETS)
def test_cutoff_and_transimpedance_match_the_ideal_bench(benches, name):
    bench = benches[name]
    top = bench["data"]["target"]
    print(f"{name}: f3db {bench['measures']['f3db_hz'] / top['cutoff_hz'] - 1:+.2%}, "
          f"transimpedance {bench['measures']['zt_if_dbohm'] - top['zt_dbohm']:+.3f} dB")
    assert bench["measures"]["f3db_hz"] == pytest.approx(top["cutoff_hz"], rel=0.03)
    assert bench["measures"]["zt_if_dbohm"] == pytest.approx(top["zt_dbohm"], abs=0.25)


@pytest.mark.parametrize("name", TARGETS)
def test_nodal_model_with_rdc_is_the_bench_response(benches, name):
    bench = benches[name]
    ours = tia.nodal_response(bench["network"], bench["gm"], bench["freq"], rdc=bench["rdc"])
    error = np.max(np.abs(ours / bench["zt"] - 1))
    print(f"{name}: nodal model with RDC within {error:.1e} of the bench")
    assert error < 1e-5
    # an inverting TIA: Vod is -R1 Id in the pass band
    assert bench["measures"]["zt_1k_real"] < 0 and ours[0].real < 0


@pytest.mark.parametrize("name", TARGETS)
def test_resistor_noise_matches_the_bench(benches, name):
    bench = benches[name]
    ours = tia.input_noise(bench["network"], bench["gm"], bench["data"]["target"]["if_hz"], rdc=bench["rdc"])
    for resistor in NOISY:
        assert ours[resistor] == pytest.approx(bench["noise"][resistor], rel=0.005), resistor


def test_first_order_tia_matches_its_ideal_bench(tmp_path):
    data = target.load("targets/first_order.toml")["target"]
    network = first_order_tia.invert(data["cutoff_hz"], data["if_hz"], data["zt_dbohm"])
    deck = _deck("first_order_tia.spice.j2", opamp_gain=OPAMP_GAIN, r1=network.r1, c1=network.c1,
                 if_hz=data["if_hz"])
    measured = spice.measures(spice.run_all([spice.Run("first_order", deck)], tmp_path)[0].log)
    print(f"first_order: f3db {measured['f3db_hz'] / first_order_tia.cutoff_hz(network) - 1:+.2%}, "
          f"transimpedance {measured['zt_if_dbohm'] - data['zt_dbohm']:+.3f} dB")
    assert measured["f3db_hz"] == pytest.approx(first_order_tia.cutoff_hz(network), rel=0.03)
    assert measured["zt_if_dbohm"] == pytest.approx(data["zt_dbohm"], abs=0.25)


@pytest.mark.parametrize("process, temp", [("tt", 27), ("ss", 125), ("ff", -40)])
def test_first_order_tia_matches_its_closed_form_around_the_transistor_op_amp(tmp_path, process, temp):
    from subris import BUILD
    from subris.sizing.corners import Corner
    path, netlist = BUILD / "design.json", BUILD / "netlist" / "ff_opamp.spice"
    if not path.is_file() or not netlist.is_file():
        pytest.fail("build/design.json or the op-amp's netlist is missing: run `make netlist` first")
    cell = json.loads(path.read_text())["ff_opamp"]
    data = target.load("targets/first_order.toml")["target"]
    network = first_order_tia.invert(data["cutoff_hz"], data["if_hz"], data["zt_dbohm"])
    corner = Corner(process, temp)
    deck = _deck("first_order_tia_opamp.spice.j2", cell=cell["cell"], corner=corner.name, temp=temp,
                 models=spice.model_lines(process, corner.rescap, corner.rescap), netlist=netlist.resolve(),
                 vdd=data["vdd"], iref=cell["iref_a"], r1=network.r1, c1=network.c1, if_hz=data["if_hz"])
    measured = spice.measures(spice.run_all([spice.Run(f"first_order_{corner.name}", deck)], tmp_path)[0].log)
    print(f"first_order {corner.name}: f3db {measured['f3db_hz'] / first_order_tia.cutoff_hz(network) - 1:+.2%}, "
          f"transimpedance {measured['zt_if_dbohm'] - data['zt_dbohm']:+.3f} dB")
    assert measured["f3db_hz"] == pytest.approx(first_order_tia.cutoff_hz(network), rel=0.03)
    assert measured["zt_if_dbohm"] == pytest.approx(data["zt_dbohm"], abs=0.25)
