"""Target files: the reference reads, and every bad target fails with its key named."""

import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from subris import ROOT, target

REFERENCE = ROOT / "targets" / "reference.toml"


def _reference():
    return tomllib.loads(REFERENCE.read_text())


def test_reference_and_first_order_targets_read():
    assert target.load(REFERENCE)["ota"]["cell"] == "fb_ota"
    assert target.load(ROOT / "targets" / "first_order.toml")["target"]["block"] == "first_order_tia"


@pytest.mark.parametrize("text", ["[target]\nname = 'x'\n", "not toml at all [", "\xff\xfe"])
def test_garbled_or_short_target_fails(tmp_path, text):
    path = tmp_path / "t.toml"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(target.TargetError):
        target.load(path)


def test_missing_target_fails(tmp_path):
    with pytest.raises(target.TargetError):
        target.load(tmp_path / "none.toml")


# each case: section, key, value (None removes the key), and a word the message must hold
BAD = [
    ("target", "cutoff_hz", 0.0, "cutoff_hz"),
    ("target", "cutoff_hz", -1.8e6, "cutoff_hz"),
    ("target", "cutoff_hz", 0.49e6, "cutoff_hz"),
    ("target", "cutoff_hz", 5.01e6, "cutoff_hz"),
    ("target", "cutoff_hz", "1.8 MHz", "cutoff_hz"),
    ("target", "cutoff_hz", float("nan"), "cutoff_hz"),
    ("target", "cutoff_hz", None, "cutoff_hz"),
    ("target", "q", 0.5, "q"),
    ("target", "q", 0.3, "q"),
    ("target", "q", 3.01, "q"),
    ("target", "q", True, "q"),
    ("target", "zt_dbohm", 69.9, "zt_dbohm"),
    ("target", "zt_dbohm", 90.1, "zt_dbohm"),
    ("target", "if_hz", 1.8e6, "if_hz"),
    ("target", "vdd", 2.9, "vdd"),
    ("target", "block", "nokit_tia", "block"),
    ("target", "cutoff_is", "corner", "cutoff_is"),
    ("target", "cutof_hz", 1.8e6, "cutof_hz"),
    ("network", "rd_ohm", -1.0, "rd_ohm"),
    ("network", "design_gm_s", 14e-3, "design_gm_s"),
    ("network", "c2_f", None, "c2_f"),
    ("network", "r2_ohm", 16.8e3, "r2_ohm"),
    ("network", "r1_ohm", 8880.0, "r1_ohm"),
    ("banks", "bits", 4.0, "bits"),
    ("banks", "k_min", 1.05, "k_min"),
    ("ota", "max_density_a_per_um", -1.0, "max_density_a_per_um"),
]


def _bad(section, key, value):
    data = _reference()
    if value is None:
        del data[section][key]
    else:
        data[section][key] = value
    return data


@pytest.mark.parametrize("section, key, value, word", BAD, ids=[f"{b[1]}={b[2]}" for b in BAD])
def test_bad_target_names_its_key(section, key, value, word):
    with pytest.raises(target.TargetError, match=word):
        target.check(_bad(section, key, value))


@pytest.mark.parametrize("changes", [
    {"cutoff_hz": 0.5e6, "if_hz": 0.4e6}, {"cutoff_hz": 5e6}, {"q": 0.5001}, {"q": 3.0},
    {"zt_dbohm": 70.0}, {"zt_dbohm": 90.0},
], ids=lambda changes: ",".join(f"{k}={v:g}" for k, v in changes.items()))
def test_edges_of_the_ranges_are_accepted(changes):
    data = _reference()
    data["target"].update(changes)
    target.check(data)


def test_undamped_network_is_accepted():
    target.check(_bad("network", "rd_ohm", 0.0))


def test_r1_may_replace_the_transimpedance():
    data = _reference()
    del data["target"]["zt_dbohm"]
    data["network"]["r1_ohm"] = 8880.0
    target.check(data)


def test_an_unknown_section_fails():
    data = _reference()
    data["opamp"] = {"gbw_hz": 15e6}
    with pytest.raises(target.TargetError, match="opamp"):
        target.check(data)


# the command line writes nothing for a bad target

def _solve(build, path):
    env = dict(os.environ)
    return subprocess.run([sys.executable, "-m", "subris.cli", "--build", str(build), "solve", "--target", str(path)],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def _write(path, data):
    lines = []
    for section, values in data.items():
        lines.append(f"[{section}]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("section, key, value", [("target", "q", 0.5), ("network", "c2_f", None),
                                                 ("target", "cutoff_hz", "fast")])
def test_solve_refuses_a_bad_target_and_leaves_build_alone(tmp_path, section, key, value):
    build = tmp_path / "build"
    build.mkdir()
    (build / "design.json").write_text("{}\n")
    path = tmp_path / "bad.toml"
    _write(path, _bad(section, key, value))
    result = _solve(build, path)
    assert result.returncode == 2, result.stderr
    assert key in result.stderr and "Traceback" not in result.stderr
    assert (build / "design.json").read_text() == "{}\n"
    assert sorted(p.name for p in build.iterdir()) == ["design.json"]


def test_solve_writes_the_first_order_network(tmp_path):
    result = _solve(tmp_path, ROOT / "targets" / "first_order.toml")
    assert result.returncode == 0, result.stderr
    design = json.loads((tmp_path / "design.json").read_text())
    assert design["target"]["block"] == "first_order_tia"
    assert design["network"]["f3db_hz"] == pytest.approx(1.8e6)
    assert "R1" in result.stdout


# one value changed for a study

def test_override_changes_one_value_and_checks_it():
    data = target.load("targets/reference.toml")
    changed = target.override(data, "opamp.class_a_ratio=0.5")
    assert changed["opamp"]["class_a_ratio"] == 0.5 and data["opamp"]["class_a_ratio"] == 2.0


@pytest.mark.parametrize("setting", ["opamp.class_a_ratio", "class_a_ratio=0.5", "opamp.class_a_ratio=half",
                                     "nosection.key=1", "opamp.class_a_ratio=-1", "opamp.unknown=1"])
def test_override_refuses_a_garbled_or_bad_setting(setting):
    data = target.load("targets/reference.toml")
    with pytest.raises(target.TargetError):
        target.override(data, setting)
