"""Equation layer: closed form against sympy and lcapy, inversion, least gm, banks and noise."""

import math

import numpy as np
import pytest
import sympy as sp

from subris import target
from subris.equations import filtering_tia as tia
from subris.equations import first_order_tia, nodal, solve

GM = 14e-3
REFERENCE = "targets/reference.toml"


def _poly(coefficients):
    return sp.Poly(sum(c * nodal.s**i for i, c in enumerate(coefficients)), nodal.s)


# derivations

@pytest.mark.parametrize("rd", [0, nodal.RD], ids=["bare", "damped"])
def test_closed_form_agrees_with_the_nodal_derivation(rd):
    # the full model's half circuit with an ideal cell and op-amp
    network = tia.Network(nodal.R1, nodal.R2, nodal.C1, nodal.C2, rd)
    numerator, denominator = nodal.transfer_symbolic(tia.ideal_elements(network, nodal.GM), "out", source=1)
    closed = tia.coefficients(nodal.R1, nodal.R2, nodal.C1, nodal.C2, rd, nodal.GM)
    difference = sp.simplify((numerator * _poly(closed[1]) - _poly(closed[0]) * denominator).as_expr())
    assert difference == 0, f"closed form disagrees with the nodal equations: {difference}"


def test_closed_form_reduces_to_the_reference_equations_without_rd():
    numerator, denominator = tia.coefficients(nodal.R1, nodal.R2, nodal.C1, nodal.C2, 0, nodal.GM)
    r1, r2, c1, c2, gm = nodal.R1, nodal.R2, nodal.C1, nodal.C2, nodal.GM
    assert sp.simplify(numerator[1] + r1 * (2 * c1 + c2) / gm) == 0
    assert sp.simplify(numerator[2] + r1 * c1 * c2 * r2 / gm) == 0
    assert sp.simplify(denominator[1] - (c1 * r1 + (2 * c1 + c2) / gm)) == 0
    assert sp.simplify(denominator[2] - (r1 * r2 * c1 * c2 + c1 * c2 * (r2 - r1) / gm)) == 0


def test_zero_ratio_of_the_bare_network_follows_gm_r1():
    network = tia.Network(8880.0, 12e3, 12.3e-12, 9.5e-12)
    wo, _, wz = tia.wo_q_wz(network, GM)
    assert (wz / wo) ** 2 == pytest.approx(GM * 8880 + 1 - 8880 / 12e3, rel=1e-12)


def _lcapy_zt(network, gm, freq_hz):
    import lcapy

    # both halves with ideal op-amps; lcapy's current source pushes into its first node
    text = f"""
Ip xp 0 s 1/2
In 0 xn s 1/2
R1p op xp {network.r1!r}
R1n on xn {network.r1!r}
C1p pp xp {network.c1!r}
C1n pn xn {network.c1!r}
C2bp np bp {network.c2!r}
R2p bp pp {network.r2!r}
C2bn nn bn {network.c2!r}
R2n bn pn {network.r2!r}
Gp 0 pp np 0 {gm!r}
Gn 0 pn nn 0 {gm!r}
Ep op 0 opamp 0 xp A
En on 0 opamp 0 xn A
"""
    if network.rd > 0:
        text += f"""Rdp on ap {network.rd!r}
C2ap ap np {network.c2!r}
Rdn op an {network.rd!r}
C2an an nn {network.c2!r}
"""
    else:
        text += f"C2ap on np {network.c2!r}\nC2an op nn {network.c2!r}\n"
    circuit = lcapy.Circuit(text)
    expression = sp.together((circuit.op.V(lcapy.s) - circuit.on.V(lcapy.s)).sympy)
    gain = next(symbol for symbol in expression.free_symbols if symbol.name == "A")
    variable = next(symbol for symbol in expression.free_symbols if symbol.name == "s")

    # the ideal op-amp is the limit of infinite gain
    top, bottom = (sp.Poly(sp.expand(part), gain) for part in sp.fraction(expression))
    degree = max(top.degree(), bottom.degree())
    limit = sp.cancel(top.coeff_monomial(gain**degree) / bottom.coeff_monomial(gain**degree))
    return sp.lambdify(variable, limit, "numpy")(2j * np.pi * np.asarray(freq_hz))


@pytest.mark.parametrize("network", [
    tia.Network(8878.7, 11978.6, 12.289e-12, 9.5e-12),
    tia.Network(8833.4, 16875.8, 10.7305e-12, 7.9e-12, 2000.0),
], ids=["bare", "damped"])
def test_lcapy_solve_agrees_at_every_frequency(network):
    freq = np.logspace(4, 8, 81)
    ours = tia.response(tia.closed_form, network, GM, freq)
    theirs = _lcapy_zt(network, GM, freq)
    error = np.max(np.abs(theirs / ours - 1))
    assert error < 1e-9, f"closed form disagrees with lcapy by {error:.3g}"


def test_numeric_nodal_response_equals_the_closed_form():
    network = tia.Network(8833.4, 16875.8, 10.7305e-12, 7.9e-12, 2000.0)
    freq = np.logspace(4, 8, 41)
    ours = tia.response(tia.closed_form, network, GM, freq)
    assert np.max(np.abs(tia.nodal_response(network, GM, freq) / ours - 1)) < 1e-9


# the reference table

def _request(**changes):
    values = dict(cutoff_hz=1.8e6, q=1.0, if_hz=800e3, rd_ohm=2000.0, design_gm_s=GM, split="c2",
                  split_value=7.9e-12, zt_dbohm=80.0)
    values.update(changes)
    return tia.Request(**values)


@pytest.mark.parametrize("changes, table", [
    # the architecture's reference table, bare network and Rd = 2 kohm, both at R1 = 8.88 kohm
    ({"rd_ohm": 0.0, "split_value": 9.5e-12}, {"r1": 8.88e3, "r2": 12e3, "c1": 12.3e-12, "fo": 1.425e6,
                                                "ratio": 11.2}),
    ({"zt_dbohm": None, "r1_ohm": 8880.0}, {"r2": 16.8e3, "c1": 10.7e-12, "fo": 1.412e6, "ratio": 10.6}),
], ids=["bare", "damped"])
def test_inversion_reproduces_the_reference_table(changes, table):
    network = tia.invert(_request(**changes))
    wo, q, wz = tia.wo_q_wz(network, GM)
    found = {"r1": network.r1, "r2": network.r2, "c1": network.c1, "fo": wo / (2 * math.pi), "ratio": wz / wo}
    # the table prints three figures
    for name, value in table.items():
        assert found[name] == pytest.approx(value, rel=0.01), name
    assert q == pytest.approx(1.0, rel=1e-6)
    assert tia.f3db_hz(tia.closed_form, network, GM) == pytest.approx(1.8e6, rel=1e-6)


def test_inversion_meets_its_own_targets():
    network = tia.invert(_request())
    wo, q, _ = tia.wo_q_wz(network, GM)
    assert tia.f3db_hz(tia.closed_form, network, GM) == pytest.approx(1.8e6, rel=1e-8)
    assert q == pytest.approx(1.0, rel=1e-8)
    assert tia.zt_dbohm(tia.closed_form, network, GM, 800e3) == pytest.approx(80.0, abs=1e-7)
    assert network.c2 == 7.9e-12 and network.rd == 2000.0


def test_cutoff_as_fo_and_split_as_r2():
    network = tia.invert(_request(cutoff_is="fo", cutoff_hz=1.415e6, split="r2", split_value=16.8e3))
    wo, q, _ = tia.wo_q_wz(network, GM)
    assert wo / (2 * math.pi) == pytest.approx(1.415e6, rel=1e-8)
    assert network.r2 == 16.8e3


def test_plain_biquad_f3db_over_fo():
    # Q = 1: x^4 - x^2 - 1 = 0
    assert tia._f3db_over_fo(1.0) == pytest.approx(math.sqrt((1 + math.sqrt(5)) / 2), rel=1e-12)
    assert tia._f3db_over_fo(1 / math.sqrt(2)) == pytest.approx(1.0, rel=1e-12)


# least gm

def test_least_gm_matches_its_closed_form_and_holds_the_ratio_just_past_it():
    network = tia.invert(_request())
    least = tia.least_gm(network, GM)
    assert least == pytest.approx(tia.least_gm_closed(network), rel=1e-9)
    assert least * network.r1 == pytest.approx(99 * (1 + 2000 / network.r2) + network.r1 / network.r2, rel=1e-9)
    assert tia.model_figures(tia.closed_form, network, least * 1.001).ratio >= 10.0
    assert tia.model_figures(tia.closed_form, network, least * 0.999).ratio < 10.0


@pytest.mark.parametrize("start", [5e-3, 40e-3], ids=["below", "above"])
def test_least_gm_does_not_depend_on_the_start(start):
    network = tia.invert(_request())
    assert tia.least_gm(network, start) == pytest.approx(tia.least_gm(network, GM), rel=1e-9)


def test_rd_raises_the_least_gm_by_about_twelve_percent():
    bare = tia.invert(_request(rd_ohm=0.0, split_value=9.5e-12))
    damped = tia.invert(_request())
    rise = tia.least_gm(damped, GM) * damped.r1 / (tia.least_gm(bare, GM) * bare.r1) - 1
    assert 0.10 < rise < 0.13


# banks

def test_banks_span_k_with_binary_steps():
    network = tia.Network(8833.4, 16875.8, 10.73e-12, 7.9e-12, 2000.0)
    banks = tia.banks(network, 0.70, 1.40, 4, 0.067)
    assert banks["k"][0] == pytest.approx(0.70) and banks["k"][15] == pytest.approx(1.40)
    assert banks["c2"]["fixed_f"] == pytest.approx(0.7 * 7.9e-12)
    assert banks["c2"]["lsb_f"] == pytest.approx(0.7 * 7.9e-12 / 15)
    assert banks["c1"]["fixed_f"] + 15 * banks["c1"]["lsb_f"] == pytest.approx(1.4 * 10.73e-12)
    assert banks["nominal_code"] == 6
    assert max(b / a - 1 for a, b in zip(banks["k"], banks["k"][1:])) == pytest.approx(banks["step"])


def test_bank_step_just_past_the_limit_fails():
    network = tia.Network(8833.4, 16875.8, 10.73e-12, 7.9e-12, 2000.0)
    tia.banks(network, 0.70, 0.70 * (1 + 15 * 0.0669), 4, 0.067)
    with pytest.raises(tia.SolveError):
        tia.banks(network, 0.70, 0.70 * (1 + 15 * 0.0671), 4, 0.067)


def test_full_code_capacitance_counts_both_halves():
    network = tia.Network(8880.0, 12e3, 12.3e-12, 9.5e-12)
    # 43.8 pF a side at code 15 in the architecture's area review
    assert tia.full_code_capacitance(network, 1.4) / 2 == pytest.approx(43.82e-12, rel=1e-3)


# noise, against the hand calculation

def test_r1_noise_is_the_hand_figure():
    network = tia.invert(_request())
    noise = tia.input_noise(network, GM, 800e3)
    assert noise["r1"] == pytest.approx(math.sqrt(8 * tia.BOLTZMANN * 300.15 / network.r1), rel=1e-9)
    # 1.93 pA/rtHz at 8.88 kohm and 27 C
    assert math.sqrt(8 * tia.BOLTZMANN * 300.15 / 8880) == pytest.approx(1.93e-12, rel=0.005)


def test_r2_noise_lies_in_the_architecture_range():
    noise = tia.input_noise(tia.invert(_request()), GM, 800e3)
    assert 1.2e-12 <= noise["r2"] <= 1.4e-12


def test_rdc_effect_is_small_at_the_doublet_bound():
    network = tia.invert(_request())
    rdc = tia.rdc_for_doublet(network, 20e3)
    effect = tia.rdc_effect_db(network, GM, rdc, [200e3, 800e3])
    # about 0.14 dB at 800 kHz for 1 Mohm in the architecture's review
    assert 0.0 < effect[1] < 0.2 and abs(effect[0]) < 0.2


# the solve of the reference target

@pytest.fixture(scope="module")
def reference():
    data = target.load(REFERENCE)
    return data, solve.filtering(data, mim_unit_f=0.2e-12)


def test_reference_solve_reports_the_network(reference):
    data, network = reference
    assert network["f3db_hz"] == pytest.approx(1.8e6, rel=1e-6)
    assert network["zt_if_dbohm"] == pytest.approx(80.0, abs=1e-6)
    assert network["q"] == pytest.approx(1.0, rel=1e-6)
    assert network["zero_ratio"] >= 10.0
    assert network["least_gm_s"] < network["design_gm_s"]
    # 0.2 pF units of the target's 10 um: 100 um2 a unit
    assert data["banks"]["mim_unit_um"] == 10.0
    assert network["full_code_plate_um2"] == pytest.approx(network["full_code_f"] / 0.2e-12 * 100, rel=1e-12)


def test_reference_table_prints_every_row(reference):
    data, network = reference
    text = solve.table(data, network)
    for row in ("R1", "R2", "C1", "C2", "Rd", "fo", "least gm", "bank step", "R2 noise", "transimpedance"):
        assert row in text


# first-order TIA

def test_first_order_inversion():
    network = first_order_tia.invert(1.8e6, 800e3, 80.0)
    assert abs(first_order_tia.response(network, 800e3)) == pytest.approx(1e4, rel=1e-12)
    assert first_order_tia.cutoff_hz(network) == pytest.approx(1.8e6, rel=1e-12)
    # |H| at the pole is R1 / sqrt(2)
    assert abs(first_order_tia.response(network, 1.8e6)) == pytest.approx(network.r1 / math.sqrt(2), rel=1e-12)


# placement at the OTA's gm

def test_network_is_placed_at_margin_times_its_own_least_gm():
    network, gm = tia.place(_request(design_gm_s=None), 1.05)
    assert gm == pytest.approx(1.05 * tia.least_gm(network, gm), rel=1e-10)
    assert tia.f3db_hz(tia.closed_form, network, gm) == pytest.approx(1.8e6, rel=1e-8)
    assert tia.wo_q_wz(network, gm)[1] == pytest.approx(1.0, rel=1e-8)


def test_placement_without_margin_sits_on_the_zero_ratio_and_below_one_fails():
    network, gm = tia.place(_request(design_gm_s=None), 1.0)
    assert tia.model_figures(tia.closed_form, network, gm).ratio == pytest.approx(10.0, rel=1e-9)
    with pytest.raises(tia.SolveError):
        tia.place(_request(design_gm_s=None), 0.999)


def test_a_lower_transimpedance_needs_more_gm():
    _, reference_gm = tia.place(_request(design_gm_s=None), 1.05)
    network, gm = tia.place(_request(design_gm_s=None, zt_dbohm=74.0), 1.05)
    assert gm > 1.8 * reference_gm
    assert tia.wo_q_wz(network, gm)[2] / tia.wo_q_wz(network, gm)[0] >= 10.0
