"""OTA netlist from its template: devices, multiplicities and resistor chains."""

import json
from collections import defaultdict
from pathlib import Path

import pytest

from subris.netlist import writer
from subris.sizing.multiplicity import MIM, NFET, PFET, ota_devices

CASE = Path(__file__).resolve().parent / "cases" / "design_provisional.json"


@pytest.fixture(scope="module")
def design():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def lines(design):
    text = writer.ota_netlist(design)
    body = [l.split() for l in text.splitlines() if l and not l.startswith("*")]
    assert body[0][:2] == [".subckt", "fb_ota"] and body[-1][0] == ".ends"
    assert body[0][2:] == ["in_p", "in_n", "out_p", "out_n", "iref", "vdd", "vss"]
    return body[1:-1]


def _params(words):
    return dict(w.split("=") for w in words if "=" in w)


def test_every_fet_is_written_with_its_multiplicity(design, lines):
    fets = {d["name"]: d for d in ota_devices(design["ota"]) if d["kind"] == "fet"}
    written = {l[0][1:]: l for l in lines if l[5] in (NFET, PFET)}
    assert set(written) == set(fets)
    for name, device in fets.items():
        assert int(_params(written[name])["m"]) == device["m"]
    ratio = design["ota"]["mirror"]["ratio"]
    assert int(_params(written["MP_p"])["m"]) == ratio * int(_params(written["MPD"])["m"])


def test_resistor_chains_run_from_end_to_end(design, lines):
    chains = defaultdict(list)
    for l in lines:
        if l[4].startswith("sky130_fd_pr__res_high_po"):
            chains[l[0][1:].rsplit("_", 1)[0]].append((l[1], l[2]))
    expected = {d["name"]: d for d in ota_devices(design["ota"]) if d["kind"] == "res"}
    assert set(chains) == set(expected)
    for name, segments in chains.items():
        assert len(segments) == expected[name]["segments"]
        assert segments[0][0] == expected[name]["a"] and segments[-1][1] == expected[name]["b"]
        for left, right in zip(segments, segments[1:]):
            assert left[1] == right[0]


def test_mim_top_plate_comes_first(lines):
    mims = {l[0][1:]: l for l in lines if l[3] == MIM}
    assert mims["CLS_p"][1] == "gp_p" and mims["CLS_p"][2] == "in_p"
    assert mims["CC"][1] == "iref" and mims["CC"][2] == "vdd"


@pytest.mark.parametrize("render", [writer.ota_netlist, writer.opamp_netlist], ids=["fb_ota", "ff_opamp"])
def test_every_multiplied_device_carries_mult_for_its_mismatch(design, render):
    # review case R5.4: the kit scales mismatch by mult, so a device of m fingers needs mult = m too
    body = [l.split() for l in render(design).splitlines() if l.startswith("X")]
    multiplied = [_params(words) for words in body if "m" in _params(words)]
    assert multiplied
    for params in multiplied:
        assert params["mult"] == params["m"]
