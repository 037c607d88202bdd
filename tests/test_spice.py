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


def test_wrdata_reads_back(tmp_path):
    deck = ("rc\nV1 a 0 dc 0 ac 1\nR1 a b 1k\nC1 b 0 1n\n.control\nac dec 5 1k 1meg\n"
            "let h = v(b)\nwrdata h.txt h\n.endc\n.end\n")
    run = spice.run_all([spice.Run("rc", deck)], tmp_path)[0]
    freq, values = spice.read_wrdata(run.folder / "h.txt")
    assert len(freq) == 16 and freq[0] == pytest.approx(1e3)
    # one pole at 159 kHz
    assert values[0] == pytest.approx(1 / (1 + 2j * 3.141592653589793 * 1e3 * 1e-6), rel=1e-6)


@pytest.mark.parametrize("text", ["", "1e3 1.0\n", "1e3 1.0 x\n", "1e3 nan 0\n", "1e3 1 0 4\n"],
                         ids=["empty", "short", "garbled", "nan", "long"])
def test_wrdata_refuses_bad_files(tmp_path, text):
    path = tmp_path / "h.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path)


def test_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "none.txt")


def test_real_wrdata_reads_two_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0.0 1.0\n 1e-9 0.5\n")
    assert spice.read_wrdata(path, complex_values=False) == ([0.0, 1e-9], [1.0, 0.5])
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path)
