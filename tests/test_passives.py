"""Unit resistor and MIM values from ngspice against the kit's model equations by hand."""

import json

import pytest

from subris import BUILD


@pytest.fixture(scope="module")
def passives():
    path = BUILD / "design.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make size` first")
    return json.loads(path.read_text())["passives"]


def _res_high_po_27c(w, l):
    # body at tnom 30 C with its tc1 and tc2, plus one head, nominal corner
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0)
    body = 325.0 * (l + 0.247) / weff * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2)
    head = 345.8312 / (weff + 0.1558)
    return body + head


def test_unit_resistor_matches_the_model_equation(passives):
    unit = passives["res_unit"]
    expected = _res_high_po_27c(unit["w_um"], unit["l_um"])
    assert passives["corners"]["tt_27c"]["res_ohm"] == pytest.approx(expected, rel=0.005)


def test_r1_unit_matches_the_model_equation(passives):
    unit = passives["r1_unit"]
    expected = _res_high_po_27c(unit["w_um"], unit["l_um"])
    assert passives["corners"]["tt_27c"]["r1_unit_ohm"] == pytest.approx(expected, rel=0.005)


def test_mim_unit_matches_area_times_density(passives):
    side = passives["mim_unit_um"] + 0.15
    assert passives["corners"]["tt_27c"]["mim_f"] == pytest.approx(2e-15 * side * side, rel=0.005)


def test_resistors_rise_with_temperature_and_follow_the_res_corner(passives):
    corners = passives["corners"]
    for process in ("tt", "ss", "ff"):
        values = [corners[f"{process}_{t}"]["res_ohm"] for t in ("m40c", "27c", "125c")]
        assert values == sorted(values) and values[0] < values[-1]
    assert corners["ff_27c"]["res_ohm"] < corners["tt_27c"]["res_ohm"] < corners["ss_27c"]["res_ohm"]
