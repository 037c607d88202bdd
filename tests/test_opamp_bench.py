"""The op-amp's open-loop bench against an ideal op-amp of known gain, GBW, noise and current."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from subris import spice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "opamp_open_loop.py"
A0 = 1000.0
GBW_HZ = 20e6
NOISE_OHM = 10e3
# An ideal fully differential op-amp: one pole at GBW/A0, out_p falling with in_p,
# a resistor in series with in_p for a known input noise, and a 100 uA load on vdd.
IDEAL = """.subckt ff_opamp in_p in_n out_p out_n iref vdd vss
Rnoise in_p in_q {noise_ohm}
Gd vss dm in_q in_n 1m
Rd dm vss {a0_k}k
Cd dm vss {cap}
Ep out_p mid dm vss {sign_p}0.5
En out_n mid dm vss {sign_n}0.5
Emid mid vss vdd vss 0.5
Rref iref vss 1k
Iload vdd vss 100u
.ends ff_opamp
"""


def _project(tmp_path, swapped=False):
    design = {"target": {"if_hz": 800e3}, "ff_opamp": {"iref_a": 5e-6}, "opamp": {"load_f": 2e-12}}
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "design.json").write_text(json.dumps(design))
    (tmp_path / "header.spice").write_text(spice.model_lines("tt") + "\n.temp 27\n")
    cap = 1e-3 / (2 * math.pi * GBW_HZ)  # gm over the dominant capacitance
    signs = ("", "-") if swapped else ("-", "")
    (tmp_path / "netlist.spice").write_text(IDEAL.format(noise_ohm=NOISE_OHM, a0_k=A0 / 1e-3 / 1e3, cap=cap,
                                                         sign_p=signs[0], sign_n=signs[1]))
    run = tmp_path / "run"
    run.mkdir()
    return {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3", "SIGNOFF_CORNER": "tt"}


def _bench(tmp_path, env):
    return subprocess.run([sys.executable, str(BENCH)], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, **env))


def _figures(stdout):
    return {name.strip(): float(value) for name, _, value in (l.partition("=") for l in stdout.splitlines())}


def test_bench_reads_the_known_gain_gbw_noise_and_current(tmp_path):
    result = _bench(tmp_path, _project(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["gbw_mhz"] == pytest.approx(GBW_HZ / 1e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(90.0, abs=0.5)
    # 20 MHz over 800 kHz is 25, or 27.96 dB
    assert figures["gain_if_db"] == pytest.approx(20 * math.log10(25.0), abs=0.05)
    assert figures["noise_nv"] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * NOISE_OHM) * 1e9, rel=0.01)
    # 100 uA of load, 3.3 mA through the reference's 1 kohm, and the 5 uA reference
    assert figures["i_supply_ua"] == pytest.approx(100.0 + 5.0, rel=0.01)
    assert figures["out_cm_mv"] == pytest.approx(1650.0, abs=1.0)


def test_bench_with_the_outputs_swapped_fails_or_reads_no_margin(tmp_path):
    # with the sense swapped the gain starts at 180 degrees, so the bench must not read a healthy margin
    result = _bench(tmp_path, _project(tmp_path, swapped=True))
    margin = _figures(result.stdout).get("phase_margin_deg") if result.returncode == 0 else None
    assert margin is None or abs(margin - 90.0) > 45.0, margin


def test_bench_fails_without_sign_off_environment(tmp_path):
    env = _project(tmp_path)
    clean = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH)], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(clean, SIGNOFF_DIR=env["SIGNOFF_DIR"]))
    assert result.returncode != 0


def test_bench_fails_when_the_netlist_is_broken(tmp_path):
    env = _project(tmp_path)
    Path(env["SIGNOFF_NETLIST"]).write_text(".subckt ff_opamp in_p\n.ends ff_opamp\n")
    assert _bench(tmp_path, env).returncode != 0


def test_bench_fails_without_a_design(tmp_path):
    env = _project(tmp_path)
    (tmp_path / "build" / "design.json").write_text("{ garbled")
    result = _bench(tmp_path, env)
    assert result.returncode != 0 and "design.json" in result.stderr
