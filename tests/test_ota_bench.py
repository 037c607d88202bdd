"""The OTA transconductance bench against an ideal transconductor of known gm."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from subris import spice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ota_gm.py"
GM = 12e-3
# an ideal inverting transconductor in place of the cell, self-biased as the real one is
IDEAL = """.subckt fb_ota in_p in_n out_p out_n iref vdd vss
Gp out_p vss in_p vss {gm}
Gn out_n vss in_n vss {gm}
Rp out_p in_p 1meg
Rn out_n in_n 1meg
Rbias iref vss 100k
.ends fb_ota
"""


def _project(tmp_path, r1_unit_ohm):
    design = {
        "target": {"if_hz": 800e3},
        "network": {"r1_ohm": 8880.0},
        "passives": {"r1_unit": {"w_um": 1.41, "l_um": 20.0},
                     "corners": {"tt_27c": {"r1_unit_ohm": r1_unit_ohm}}},
        "ota": {"corners": {"tt_27c": {"iref_a": 3e-6}}},
    }
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "design.json").write_text(json.dumps(design))
    (tmp_path / "header.spice").write_text(spice.model_lines("tt") + "\n.temp 27\n")
    (tmp_path / "netlist.spice").write_text(IDEAL.format(gm=GM))
    run = tmp_path / "run"
    run.mkdir()
    return {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3"}


def _bench(tmp_path, env):
    return subprocess.run([sys.executable, str(BENCH)], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, **env))


def _figures(stdout):
    return {name.strip(): float(value) for name, _, value in (l.partition("=") for l in stdout.splitlines())}


def test_bench_reads_the_known_gm_and_scales_by_r1(tmp_path):
    # the stored R1 unit is half the simulated one, so gm R1 reads twice 8880 ohm
    simulated = 4884.03
    env = _project(tmp_path, simulated / 2)
    result = _bench(tmp_path, env)
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    assert figures["gm_ms"] == pytest.approx(GM * 1e3, rel=0.002)
    assert figures["gm_r1"] == pytest.approx(GM * 8880 * 2, rel=0.005)


@pytest.mark.parametrize("change", [{"SIGNOFF_PROCESS": "nokit"}, {"SIGNOFF_TEMP": "hot"}])
def test_bench_fails_on_an_unknown_corner(tmp_path, change):
    env = _project(tmp_path, 4884.03)
    env.update(change)
    assert _bench(tmp_path, env).returncode != 0


def test_bench_fails_without_sign_off_environment(tmp_path):
    env = _project(tmp_path, 4884.03)
    clean = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH)], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(clean, SIGNOFF_DIR=env["SIGNOFF_DIR"]))
    assert result.returncode != 0


def test_bench_fails_when_the_netlist_is_broken(tmp_path):
    env = _project(tmp_path, 4884.03)
    Path(env["SIGNOFF_NETLIST"]).write_text(".subckt fb_ota in_p\n.ends fb_ota\n")
    assert _bench(tmp_path, env).returncode != 0


def test_bench_fails_without_a_design(tmp_path):
    env = _project(tmp_path, 4884.03)
    (tmp_path / "build" / "design.json").write_text("{ garbled")
    result = _bench(tmp_path, env)
    assert result.returncode != 0 and "design.json" in result.stderr
