"""The ngspice runner: failures are errors, never empty results."""

import pytest

from subris import spice


def test_a_deck_with_an_error_fails(tmp_path):
    deck = "broken deck\nR1 a 0 nosuchmodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run_all([spice.Run("broken", deck)], tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        spice.run_all([spice.Run("nothing", "t\n.end\n")], tmp_path)


def test_two_runs_in_one_folder_are_refused(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_all([spice.Run("same", "t\n.end\n"), spice.Run("same", "t\n.end\n")], tmp_path)


@pytest.mark.parametrize("corner", [("nokit", "typical", "typical"), ("tt", "nokit", "typical"),
                                    ("tt", "high", "nokit")])
def test_unknown_corners_fail(corner):
    with pytest.raises(spice.SpiceError):
        spice.model_lines(*corner)


def test_a_printed_value_reads_back(tmp_path):
    deck = "divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    run = spice.run_all([spice.Run("divider", deck)], tmp_path)[0]
    assert spice.measures(run.log)["half"] == pytest.approx(1.5)
