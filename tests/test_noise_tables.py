"""Noise tables at 800 kHz: sweep output, lookup against ngspice, errors."""

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
import pytest
from scipy import constants

from subris import BUILD
from subris.gmid import noise, sweep
from subris.gmid.lookup import DEVICES, Table, TableError
from subris.spice import Run, measures, model_lines, run_all

CASES = Path(__file__).resolve().parent / "cases" / "gmid"
TABLES = BUILD / "tables"

# direct runs off the grid in current, the pfet also between VSB values
DIRECT = {
    "nfet": dict(process="ff", temp=125, length=1.0, width=5.0, fingers=40, current=75e-6,
                 vsb=0.5, vgs_low=0.3, vgs_high=2.0),
    "pfet": dict(process="tt", temp=27, length=2.0, width=10.0, fingers=20, current=50e-6,
                 vsb=0.3, vgs_low=0.3, vgs_high=2.5),
}
DIRECT_TOLERANCE = 0.05
STEP = 1e-3


@pytest.fixture(scope="session")
def noise_tables():
    missing = [noise.noise_table_name(device, process, temp)
               for device in DEVICES for process in sweep.PROCESSES for temp in sweep.TEMPS
               if not (TABLES / noise.noise_table_name(device, process, temp)).is_file()]
    if missing:
        pytest.fail(f"noise tables missing from {TABLES}: {', '.join(missing)} "
                    f"(build them with python -m subris.gmid.noise)")
    return TABLES


@pytest.fixture(scope="session")
def direct_runs(tmp_path_factory):
    template = jinja2.Template((CASES / "noise_point.spice.j2").read_text(),
                               undefined=jinja2.StrictUndefined,
                               trim_blocks=True, lstrip_blocks=True)
    runs = []
    for device, case in DIRECT.items():
        deck = template.render(
            model=DEVICES[device], model_lines=model_lines(case["process"]),
            polarity=sweep.POLARITY[device], vds=noise.VDS, frequency=f"{noise.NOISE_HZ:g}",
            **case)
        runs.append(Run(f"noise_{device}", deck))
    done = run_all(runs, tmp_path_factory.mktemp("noise_runs"), jobs=2)
    return {device: measures(run.log) for device, run in zip(DIRECT, done)}


def load(device="nfet", process="tt", temp=27):
    return noise.NoiseTable.load(device, process, temp, root=TABLES)


# deck

@pytest.mark.parametrize("device", sorted(DEVICES))
def test_deck_loads_models_once(device):
    deck = noise.render(device, "ff")
    points = len(sweep.TEMPS) * len(noise.VSB_VALUES)
    assert deck.count(".lib ") == 1
    assert deck.count("option temp=") == points
    assert deck.count("\nforeach vgs ") == points
    assert deck.count(f" {DEVICES[device]} l=") == len(sweep.LENGTHS_UM) * len(noise.FINGER_WIDTHS_UM)
    assert f"lin 1 {noise.NOISE_HZ:g} {noise.NOISE_HZ:g}" in deck


# lookup against ngspice

@pytest.mark.parametrize("device", sorted(DEVICES))
def test_lookup_matches_direct_noise_run(noise_tables, direct_runs, device):
    case = DIRECT[device]
    measured = direct_runs[device]
    assert measured["op_current"] == pytest.approx(case["current"], rel=1e-3)

    table = load(device, case["process"], case["temp"])
    point = table.point(case["length"], case["width"], case["fingers"], measured["op_current"],
                        case["vsb"])
    assert point["vn_v"] == pytest.approx(measured["inoise_spectrum"], rel=DIRECT_TOLERANCE)
    assert point["vgs"] == pytest.approx(abs(measured["bias_vg"]), abs=5e-3)


def test_pfet_thermal_noise_by_hand(noise_tables):
    # At L = 4 um the pfet is thermal-limited at 800 kHz, where the PSD is near
    # 4kT (2/3) / gm. A factor of 2 in the PSD lands 41 % off.
    point = load("pfet", "tt", 27).point(4.0, 10.0, 1, 20e-6)
    thermal = 4 * constants.k * (27 + constants.zero_Celsius) * (2 / 3) / point["gm_s"]
    assert point["vn_v"] == pytest.approx(math.sqrt(thermal), rel=0.15)


@pytest.mark.parametrize("process, temp", [("ff", 125), ("tt", 27)])
@pytest.mark.parametrize("device", sorted(DEVICES))
def test_gm_matches_the_dc_table(noise_tables, device, process, temp):
    # the nfet is flicker-limited everywhere, so gm is what we can check by hand
    width = sweep.FINGER_W_UM
    for current, vsb in ((2e-6, 0.0), (20e-6, 0.5), (100e-6, 0.7)):
        point = load(device, process, temp).point(1.0, width, 1, current, vsb)
        dc = Table.load(device, process, temp, root=TABLES).at_density(1.0, current / width,
                                                                       noise.VDS, vsb)
        assert point["gm_s"] == pytest.approx(dc["gm"] * width, rel=0.02), (current, vsb)
        assert point["vgs"] == pytest.approx(dc["vgs"], abs=5e-3), (current, vsb)


@pytest.mark.parametrize("device", sorted(DEVICES))
def test_parallel_fingers_halve_the_noise_voltage(noise_tables, device):
    table = load(device, "ff", 125)
    one = table.point(1.0, 5.0, 1, 2e-6, 0.5)
    four = table.point(1.0, 5.0, 4, 8e-6, 0.5)
    assert four["vn_v"] == pytest.approx(one["vn_v"] / 2, rel=1e-9)
    assert four["gm_s"] == pytest.approx(4 * one["gm_s"], rel=1e-9)
    assert four["vgs"] == pytest.approx(one["vgs"], rel=1e-9)
    assert table.input_noise(1.0, 5.0, 4, 8e-6, 0.5) == four["vn_v"]


def test_model_name_loads_the_same_table(noise_tables):
    by_model = noise.NoiseTable.load(DEVICES["pfet"], "tt", 27, root=TABLES)
    assert by_model.point(1.0, 2.0, 3, 6e-6) == load("pfet").point(1.0, 2.0, 3, 6e-6)


# ranges and errors

def test_table_values_only_for_l_and_finger_width(noise_tables):
    table = load()
    for length in (1.5, 10.0, table.lengths[0] - STEP, table.lengths[-1] + STEP):
        with pytest.raises(TableError, match="L = "):
            table.point(length, 5.0, 1, 1e-6)
    for width in (3.0, 20.0, table.finger_widths[0] - STEP, table.finger_widths[-1] + STEP):
        with pytest.raises(TableError, match="finger width = "):
            table.point(1.0, width, 1, 1e-6)
    for length in table.lengths:
        for width in table.finger_widths:
            assert table.point(length, width, 1, 1e-6)["vn_v"] > 0


@pytest.mark.parametrize("device", sorted(DEVICES))
def test_current_and_vsb_at_each_limit(noise_tables, device):
    table = load(device)
    for vsb in (0.0, 0.25, 1.0):
        low, high = table.current_range(1.0, 5.0, 4, vsb)
        for current in (low * (1 + STEP), high * (1 - STEP)):
            assert table.point(1.0, 5.0, 4, current, vsb)["id_a"] == current
        for current in (low * (1 - STEP), high * (1 + STEP)):
            with pytest.raises(TableError, match="outside the table range"):
                table.point(1.0, 5.0, 4, current, vsb)
    for vsb in (-STEP, 1.0 + STEP):
        with pytest.raises(TableError, match="VSB"):
            table.point(1.0, 5.0, 4, 4e-6, vsb)


@pytest.mark.parametrize("current, fingers", [
    (0.0, 1), (-1e-6, 1), (float("nan"), 1), ("high", 1),
    (1e-6, 0), (1e-6, -2), (1e-6, 2.5), (1e-6, None),
])
def test_bad_current_or_fingers_raise(noise_tables, current, fingers):
    with pytest.raises(TableError):
        load().point(1.0, 5.0, fingers, current)


@pytest.mark.parametrize("process, temp", [("nokit", 27), ("tt", 85)])
def test_missing_table_raises(process, temp):
    with pytest.raises(TableError, match="missing"):
        noise.NoiseTable.load("nfet", process, temp, root=TABLES)


def _garble(stored, fault):
    if fault == "missing":
        del stored["noise"]
    elif fault == "nan":
        stored["gm"] = stored["gm"].copy()
        stored["gm"][1, 2, 40, 0] = np.nan
    elif fault == "shape":
        stored["id"] = stored["id"][:, :, :-1]
    elif fault == "axis":
        stored["vgs"] = stored["vgs"][::-1].copy()
    elif fault == "falling":
        stored["id"] = stored["id"].copy()
        stored["id"][0, 0, 60, 1] = stored["id"][0, 0, 59, 1]
    elif fault == "frequency":
        stored["noise_hz"] = np.array(1e6)
    elif fault == "header":
        stored["process"] = np.array("ff")
    return stored


@pytest.mark.parametrize("fault", ["missing", "nan", "shape", "axis", "falling", "frequency",
                                   "header", "unreadable"])
def test_garbled_table_raises(noise_tables, tmp_path, fault):
    name = noise.noise_table_name("nfet", "tt", 27)
    if fault == "unreadable":
        (tmp_path / name).write_bytes(b"PK\x03\x04 not an archive")
    else:
        with np.load(TABLES / name) as archive:
            stored = {key: archive[key] for key in archive.files}
        np.savez(tmp_path / name, **_garble(stored, fault))
    with pytest.raises(TableError):
        noise.NoiseTable.load("nfet", "tt", 27, root=tmp_path)


# interpolation on a made-up table

def _made_up(currents):
    """One L and width, two VSB columns. The PSD falls as 1/I and quadruples across VSB."""
    vgs = np.linspace(0.5, 1.5, 11)
    current = np.stack([np.logspace(*span, vgs.size) for span in currents], axis=-1)
    gm = 10 * current
    psd = 1e-20 / current * np.array([1.0, 4.0])
    arrays = {"id": current[None, None], "gm": gm[None, None],
              "noise": (np.sqrt(psd) * gm)[None, None]}
    axes = {"l": np.array([1.0]), "finger_w": np.array([5.0]), "vgs": vgs,
            "vsb": np.array([0.0, 1.0])}
    return noise.NoiseTable("made-up", "tt", 27.0, axes, arrays)


@pytest.mark.parametrize("currents", [((-9, -3), (-8, -4)), ((-8, -4), (-9, -3))])
def test_range_between_vsb_columns_is_their_overlap(currents):
    table = _made_up(currents)
    assert table.current_range(1.0, 5.0, 1, 0.5) == pytest.approx((1e-8, 1e-4), rel=1e-12)
    for current in (1e-8 * (1 - STEP), 1e-4 * (1 + STEP)):
        with pytest.raises(TableError):
            table.point(1.0, 5.0, 1, current, 0.5)
    point = table.point(1.0, 5.0, 1, 1e-6, 0.5)
    assert point["psd_v2_hz"] == pytest.approx(2e-14, rel=1e-9)
    assert point["gm_s"] == pytest.approx(1e-5, rel=1e-9)

    # on a table VSB only that column counts
    low = 1e-9 if currents[0][0] == -9 else 1e-8
    assert table.current_range(1.0, 5.0, 1, 0.0)[0] == pytest.approx(low, rel=1e-12)


# run output

@dataclass
class FakeRun:
    name: str
    folder: Path
    log: str


def _write_output(folder, device, change=None):
    """A run's files as ngspice writes them, with power laws for the values."""
    model = DEVICES[device]
    names = noise.columns(model)
    sign = sweep.POLARITY[device]
    vgs = noise.vgs_axis()
    count = len(noise.instances())
    for point in noise.points():
        current = np.exp(10 * vgs)[:, None] * np.linspace(1e-12, 2e-12, count)[None, :]
        values = np.stack([3e-9 * np.sqrt(current), current, 12 * current], axis=-1)
        rows = np.column_stack([np.full(vgs.size, noise.NOISE_HZ), sign * vgs,
                                np.full(vgs.size, -sign * point.vsb),
                                values.reshape(vgs.size, -1)])
        header = " ".join(["frequency"] + names)
        lines = [line for row in rows
                 for line in (header, " ".join(f"{value:.10e}" for value in row))]
        if change:
            lines = change(point, lines)
        (folder / point.file).write_text("\n".join(lines) + "\n")
    analyses = [point.temp for point in noise.points() for _ in vgs]
    return FakeRun(f"{device}_tt", folder,
                   "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n"
                           for temp in analyses))


def _edit_row(step, column, text):
    def change(point, lines):
        if point.temp == 125 and point.vsb == 0.5:
            words = lines[2 * step + 1].split()
            words[column] = text
            lines[2 * step + 1] = " ".join(words)
        return lines
    return change


@pytest.mark.parametrize("device", sorted(DEVICES))
def test_run_output_parses(tmp_path, device):
    tables = noise.parse(_write_output(tmp_path, device), device)
    assert sorted(tables) == sorted(sweep.TEMPS)
    shape = tuple(noise.axes()[name].size for name in noise.AXES)
    for arrays in tables.values():
        assert all(arrays[name].shape == shape for name in noise.QUANTITIES)

    # instance 5 is the second length and second width
    scale = np.linspace(1e-12, 2e-12, len(noise.instances()))[5]
    assert tables[27]["id"][1, 1, 0, 2] == pytest.approx(scale * math.exp(10 * noise.VGS_START))
    assert tables[27]["gm"][1, 1, 0, 2] == pytest.approx(12 * tables[27]["id"][1, 1, 0, 2])


GARBLED_OUTPUT = {
    "unparsed": (_edit_row(3, 5, "oops"), "unparsed"),
    "nan": (_edit_row(3, 5, "nan"), "finite"),
    "short row": (lambda point, lines: lines[:-1] + [" ".join(lines[-1].split()[:-1])], "values"),
    "lost row": (lambda point, lines: lines[:-2], "lines"),
    "header": (lambda point, lines: [lines[0].replace("onoise.", "inoise.", 1)] + lines[1:],
               "header"),
    "frequency": (_edit_row(0, 0, "1.0e+06"), "Hz"),
    "gate": (_edit_row(7, 1, "0.31"), "off the grid"),
    "negative": (_edit_row(9, 4, "-1e-9"), "not positive"),
    "falling": (_edit_row(20, 4, "1e-15"), "does not rise"),
}


@pytest.mark.parametrize("fault", sorted(GARBLED_OUTPUT))
def test_garbled_run_output_fails(tmp_path, fault):
    change, message = GARBLED_OUTPUT[fault]
    run = _write_output(tmp_path, "nfet", change)
    with pytest.raises(noise.NoiseError, match=message):
        noise.parse(run, "nfet")


def test_missing_output_or_analysis_fails(tmp_path):
    run = _write_output(tmp_path, "pfet")
    run.log = run.log.replace("TEMP = 125.0", "TEMP = 85.0", 1)
    with pytest.raises(noise.NoiseError, match="ran at 85 C, expected 125 C"):
        noise.parse(run, "pfet")

    run = _write_output(tmp_path, "pfet")
    (tmp_path / noise.points()[4].file).unlink()
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.parse(run, "pfet")


def test_failed_ngspice_exits_nonzero(tmp_path, monkeypatch, capsys):
    broken = "* broken deck\nX1 a b 0 0 nosuchcell\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    monkeypatch.setattr(noise, "render", lambda device, process: broken)
    code = noise.main(["--out", str(tmp_path / "tables"), "--runs", str(tmp_path / "runs"),
                       "--jobs", "2"])
    assert code != 0
    assert "ngspice failed" in capsys.readouterr().err
    assert not list((tmp_path / "tables").glob("*.npz"))
