"""Shared fixtures, and the listed misses: failing cases that stay in and are printed, without failing the run."""

import json
from pathlib import Path

import pytest

from subris import BUILD

MISSES = Path(__file__).resolve().parent / "misses.txt"


@pytest.fixture(scope="module")
def design():
    """The reference target's sized design, which `make size` writes."""
    path = BUILD / "design.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make size` first")
    return json.loads(path.read_text())


@pytest.fixture(scope="session")
def built():
    """A JSON file of the build folder, which `make check-op` writes."""
    def read(name):
        path = BUILD / name
        if not path.is_file():
            pytest.fail(f"{path} is missing: run `make check-op` first")
        return json.loads(path.read_text())
    return read


@pytest.fixture(scope="session")
def provisional_build(tmp_path_factory):
    """Both cells of tests/cases/design_provisional.json laid out once by Magic; the build folder."""
    import shutil
    from subris.layout import __main__ as layout_cli
    assert shutil.which("magic"), "magic is not on PATH"
    folder = tmp_path_factory.mktemp("provisional")
    design = Path(__file__).resolve().parent / "cases" / "design_provisional.json"
    assert layout_cli.main(["--design", str(design), "--out", str(folder / "build")]) == 0
    return folder / "build"


def _misses():
    listed = {}
    for number, line in enumerate(MISSES.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        test_id, separator, reason = line.partition("  ")
        if not separator or not reason.strip():
            raise pytest.UsageError(f"{MISSES}:{number}: a miss needs a test id and a reason")
        listed[test_id.strip()] = reason.strip()
    return listed


def pytest_collection_modifyitems(config, items):
    listed = _misses()
    collected = {item.nodeid for item in items}
    files = {item.nodeid.split("::")[0] for item in items}
    stale = [t for t in listed if t.split("::")[0] in files and t not in collected]
    if stale:
        raise pytest.UsageError(f"listed misses that no longer exist: {', '.join(stale)}")
    for item in items:
        if item.nodeid in listed:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {listed[item.nodeid]}", strict=False))
