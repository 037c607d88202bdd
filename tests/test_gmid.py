"""gm/ID tables: sweep, lookup and its error handling."""

from pathlib import Path

import jinja2
import numpy as np
import pytest
from scipy import constants

from subris import BUILD
from subris.gmid import sweep
from subris.gmid.lookup import DEVICES, Table, TableError, table_name
from subris.spice import Run, measures, model_lines, run_all

CASES = Path(__file__).resolve().parent / "cases" / "gmid"
TABLES = BUILD / "tables"

# biases checked against a direct operating point, as (VGS, VDS, VSB) magnitudes
BIASES = {"grid": (0.9, 1.5, 0.0), "between": (0.91, 1.52, 0.0)}
OP_LENGTH_UM = 1.0
OP_TOLERANCE = 0.02


def _tables_current():
    grid = sweep.axes()
    for device in DEVICES:
        for process in sweep.PROCESSES:
            for temp in sweep.TEMPS:
                path = TABLES / table_name(device, process, temp)
                if not path.is_file():
                    return False
                try:
                    with np.load(path) as archive:
                        if any(not np.array_equal(archive[name], grid[name]) for name in grid):
                            return False
                except (OSError, ValueError, KeyError):
                    return False
    return True


@pytest.fixture(scope="session")
def tables():
    if not _tables_current():
        sweep.build(TABLES)
    assert _tables_current()
    return TABLES


@pytest.fixture(scope="session")
def operating_points(tmp_path_factory):
    template = jinja2.Template((CASES / "op_point.spice.j2").read_text(),
                               undefined=jinja2.StrictUndefined)
    runs = []
    for device in DEVICES:
        for bias, (vgs, vds, vsb) in BIASES.items():
            deck = template.render(
                model=DEVICES[device], process="tt", temp=27, model_lines=model_lines("tt"),
                polarity=sweep.POLARITY[device], vgs=vgs, vds=vds, vsb=vsb,
                length=OP_LENGTH_UM, width=sweep.FINGER_W_UM, frequency=1e3,
            )
            runs.append(Run(f"op_{device}_{bias}", deck))
    done = run_all(runs, tmp_path_factory.mktemp("op_runs"))
    return {run.name: measures(run.log) for run in done}


def load(device="nfet", process="tt", temp=27):
    return Table.load(device, process, temp, root=TABLES)


# sweep deck and parser

@pytest.mark.parametrize("device", sorted(DEVICES))
def test_deck_loads_models_once(device):
    deck = sweep.render(device, "ss")
    assert deck.count(".lib ") == 1
    assert deck.count("option temp=") == len(sweep.TEMPS) * len(sweep.VSB_VALUES)
    assert deck.count("\ndc vg ") == len(sweep.TEMPS) * len(sweep.VSB_VALUES)
    assert deck.count(f" {DEVICES[device]} l=") == len(sweep.LENGTHS_UM)


def test_short_sweep_output_fails(tmp_path):
    names = ["v(g)", "v(d)"]
    path = tmp_path / "short.txt"
    path.write_text("v-sweep v(g) v(d)\n0 0 0.05\n0.02 0.02 0.05\n")
    with pytest.raises(sweep.SweepError, match="2 rows, expected 3"):
        sweep.read_wrdata(path, names, 3)
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.read_wrdata(tmp_path / "absent.txt", names, 3)
    path.write_text("v-sweep v(g) v(d)\n0 0 0.05\n0.02 oops 0.05\n")
    with pytest.raises(sweep.SweepError, match="unparsed"):
        sweep.read_wrdata(path, names, 2)


def test_failed_ngspice_exits_nonzero(tmp_path, monkeypatch, capsys):
    broken = "* broken deck\nX1 a b 0 0 nosuchcell\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    monkeypatch.setattr(sweep, "render", lambda device, process: broken)
    code = sweep.main(["--out", str(tmp_path / "tables"), "--runs", str(tmp_path / "runs")])
    assert code != 0
    assert "ngspice failed" in capsys.readouterr().err
    assert not list((tmp_path / "tables").glob("*.npz"))


# lookup against ngspice

@pytest.mark.parametrize("bias", sorted(BIASES))
@pytest.mark.parametrize("device", sorted(DEVICES))
def test_lookup_matches_operating_point(tables, operating_points, device, bias):
    vgs, vds, vsb = BIASES[bias]
    point = load(device).at_vgs(OP_LENGTH_UM, vgs, vds, vsb)
    measured = operating_points[f"op_{device}_{bias}"]
    width = sweep.FINGER_W_UM
    pairs = {
        "id": (point["id_w"] * width, measured["op_id"]),
        "gm": (point["gm"] * width, measured["op_gm"]),
        "gds": (point["gds"] * width, measured["op_gds"]),
        "cgg": (point["cgg_w"] * width, measured["ac_cgg"]),
        "cdd": (point["cdd_w"] * width, measured["ac_cdd"]),
    }
    for name, (table_value, op_value) in pairs.items():
        assert op_value > 0, name
        assert table_value == pytest.approx(op_value, rel=OP_TOLERANCE), name


@pytest.mark.parametrize("temp", sweep.TEMPS)
@pytest.mark.parametrize("process", sweep.PROCESSES)
@pytest.mark.parametrize("device", sorted(DEVICES))
def test_weak_inversion_gm_id_below_thermal_limit(tables, device, process, temp):
    table = load(device, process, temp)
    thermal = constants.e / (constants.k * (temp + constants.zero_Celsius))
    peak = max(table.at_vgs(1.0, vgs, 1.5)["gm_id"] for vgs in table.axes["vgs"])

    # the thick-oxide nfet has a slope factor near 2, so the floor is 0.4 q/kT
    assert 0.4 * thermal < peak < thermal


@pytest.mark.parametrize("device", sorted(DEVICES))
def test_density_and_gm_id_lookups_invert(tables, device):
    table = load(device)
    point = table.at_density(1.0, 0.3e-6, 1.5)
    assert point["id_w"] == pytest.approx(0.3e-6, rel=1e-9)
    assert table.at_vgs(1.0, point["vgs"], 1.5)["id_w"] == pytest.approx(0.3e-6, rel=1e-9)

    low, high = table.gm_id_range(1.0, 1.5)
    peak_vgs = max(table.axes["vgs"], key=lambda vgs: table.at_vgs(1.0, vgs, 1.5)["gm_id"])
    for gm_id in np.linspace(low, high, 7)[1:-1]:
        point = table.at_gm_id(1.0, gm_id, 1.5, 0.5)
        assert point["gm_id"] == pytest.approx(gm_id, rel=1e-9)
        assert point["vgs"] >= peak_vgs - 0.02

    # the full model name names the same table
    assert Table.load(DEVICES[device], "tt", 27, root=TABLES).at_vgs(1.0, 1.0, 1.0) == \
        table.at_vgs(1.0, 1.0, 1.0)


# ranges and errors

def test_out_of_range_queries_raise(tables):
    table = load()
    with pytest.raises(TableError, match="L = 10"):
        table.at_vgs(10.0, 1.0, 1.5)
    with pytest.raises(TableError, match="not a table length"):
        table.at_vgs(1.5, 1.0, 1.5)
    with pytest.raises(TableError, match="VDS = 5"):
        table.at_vgs(1.0, 1.0, 5.0)
    high = table.density_range(1.0, 1.5)[1]
    with pytest.raises(TableError, match="ID/W"):
        table.at_density(1.0, 2 * high, 1.5)
    with pytest.raises(TableError, match="gm/ID"):
        table.at_gm_id(1.0, 100.0, 1.5)
    with pytest.raises(TableError, match="must be a number"):
        table.at_vgs(1.0, "high", 1.5)


@pytest.mark.parametrize("process, temp", [("nokit", 27), ("tt", 85)])
def test_missing_table_raises(tables, process, temp):
    with pytest.raises(TableError, match="missing"):
        Table.load("nfet", process, temp, root=TABLES)


def test_unknown_device_raises():
    with pytest.raises(TableError, match="unknown device"):
        Table.load("bjt", "tt", 27, root=TABLES)


def _garble(stored, fault):
    if fault == "truncated":
        stored["id_w"] = stored["id_w"][:, :-1]
    elif fault == "missing":
        del stored["gm_w"]
    elif fault == "nan":
        stored["cgg_w"] = stored["cgg_w"].copy()
        stored["cgg_w"][1, 40, 20, 0] = np.nan
    elif fault == "axis":
        stored["vds"] = stored["vds"][::-1].copy()
    elif fault == "header":
        stored["process"] = np.array("ff")
    return stored


@pytest.mark.parametrize("fault", ["truncated", "missing", "nan", "axis", "header", "unreadable"])
def test_garbled_table_raises(tables, tmp_path, fault):
    name = table_name("nfet", "tt", 27)
    if fault == "unreadable":
        (tmp_path / name).write_bytes(b"PK\x03\x04 not an archive")
    else:
        with np.load(TABLES / name) as archive:
            stored = {key: archive[key] for key in archive.files}
        np.savez(tmp_path / name, **_garble(stored, fault))
    with pytest.raises(TableError):
        Table.load("nfet", "tt", 27, root=tmp_path)


STEP = 1e-3


@pytest.mark.parametrize("device", sorted(DEVICES))
def test_each_range_limit_from_both_sides(tables, device):
    table = load(device)
    l, vgs, vds, vsb = 1.0, 1.2, 1.5, 0.0
    vds_low, vds_high = table.limits("vds")
    vgs_low, vgs_high = table.limits("vgs")
    vsb_low, vsb_high = table.limits("vsb")

    inside = [dict(vds=vds_high - STEP), dict(vds=vds_low + STEP),
              dict(vgs=vgs_high - STEP), dict(vgs=vgs_low + STEP),
              dict(vsb=vsb_high - STEP), dict(vsb=vsb_low + STEP)]
    outside = [dict(vds=vds_high + STEP), dict(vds=vds_low - STEP),
               dict(vgs=vgs_high + STEP), dict(vgs=vgs_low - STEP),
               dict(vsb=vsb_high + STEP), dict(vsb=vsb_low - STEP)]
    for change in inside:
        query = dict(l=l, vgs=vgs, vds=vds, vsb=vsb) | change
        assert table.at_vgs(**query)["id_w"] > 0, change
    for change in outside:
        query = dict(l=l, vgs=vgs, vds=vds, vsb=vsb) | change
        with pytest.raises(TableError):
            table.at_vgs(**query)

    # lengths: the shortest and longest exist, a step past either does not
    shortest, longest = table.lengths[0], table.lengths[-1]
    assert table.at_vgs(shortest, vgs, vds)["id_w"] > table.at_vgs(longest, vgs, vds)["id_w"]
    for length in (shortest - STEP, longest + STEP):
        with pytest.raises(TableError):
            table.at_vgs(length, vgs, vds)

    # densities and gm/ID at either end of their ranges
    low, high = table.density_range(l, vds)
    for density in (low * (1 + STEP), high * (1 - STEP)):
        assert table.at_density(l, density, vds)["id_w"] == pytest.approx(density, rel=1e-9)
    for density in (low * (1 - STEP), high * (1 + STEP)):
        with pytest.raises(TableError):
            table.at_density(l, density, vds)
    low, high = table.gm_id_range(l, vds)
    for gm_id in (low * (1 + STEP), high * (1 - STEP)):
        assert table.at_gm_id(l, gm_id, vds)["gm_id"] == pytest.approx(gm_id, rel=1e-9)
    for gm_id in (low * (1 - STEP), high * (1 + STEP)):
        with pytest.raises(TableError):
            table.at_gm_id(l, gm_id, vds)


# cut-off dither in the raw values

def _raw(gmbs):
    shape = (1, 1, 1, 1)
    raw = np.ones((len(sweep.PARAMS),) + shape) * 1e-6
    raw[sweep.PARAMS.index("gmbs")] = gmbs
    return raw


def test_dither_inside_the_floor_is_set_to_the_floor():
    arrays = sweep.quantities(_raw(-0.99 * sweep.NOISE_FLOOR * sweep.FINGER_W_UM), "nfet_tt", -40)
    assert arrays["gmbs_w"].item() == sweep.NOISE_FLOOR


def test_a_negative_value_just_past_the_floor_fails():
    with pytest.raises(sweep.SweepError, match="gmbs_w is not positive"):
        sweep.quantities(_raw(-1.01 * sweep.NOISE_FLOOR * sweep.FINGER_W_UM), "nfet_tt", -40)
