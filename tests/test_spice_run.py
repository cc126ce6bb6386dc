import pytest

from tokl1fe import spice_run


class Finished:
    def __init__(self, status):
        self.status = status

    def wait(self):
        return self.status


def finish(tmp_path, text, status=0):
    (tmp_path / "deck.log").write_text(text)
    return spice_run.finish((Finished(status), tmp_path, "deck"))


LOG = "Note: Starting dynamic gmin stepping\ngain_db = 2.6422764378e+01\n"


def test_a_clean_log_is_returned(tmp_path):
    assert "gain_db" in finish(tmp_path, LOG)


@pytest.mark.parametrize("warning", [
    "Warning: singular matrix:  check node xfe.vb",
    "OSDI(Warning: singular matrix:  check node n.xfe.xbias.x11.nsg13_hv_pmos#NOI",
])
def test_a_warned_singular_matrix_during_gmin_stepping_passes(tmp_path, warning):
    text = warning + "\n" + LOG
    assert spice_run.figures(finish(tmp_path, text), ["gain_db"])["gain_db"] == [pytest.approx(26.422764378)]


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.78e-09",
    "Error: singular matrix in the operating point",
    "doAnalyses: singular matrix:  check node xfe.vb",
    "tran simulation(s) aborted",
    "Error: incomplete or empty netlist",
])
def test_a_failed_analysis_raises(tmp_path, line):
    with pytest.raises(spice_run.SimulationError):
        finish(tmp_path, LOG + line + "\n")


def test_a_nonzero_exit_raises(tmp_path):
    with pytest.raises(spice_run.SimulationError):
        finish(tmp_path, LOG, status=1)


def test_figures_reads_a_known_value_and_rejects_a_missing_or_garbled_one():
    assert spice_run.figures("cg_error_db = 0.25\n", ["cg_error_db"])["cg_error_db"] == [0.25]
    with pytest.raises(spice_run.SimulationError):
        spice_run.figures("cg_error_db = 0.25\n", ["gain_db"])
    with pytest.raises(spice_run.SimulationError):
        spice_run.figures("gain_db = nan\n", ["gain_db"])
    with pytest.raises(spice_run.SimulationError):
        spice_run.figures("gain_db = 26.4 dB\n", ["gain_db"])


class Running:
    """A deck that runs for a given number of looks and then ends with status."""

    def __init__(self, looks, status=0):
        self.looks, self.status = looks, status

    def poll(self):
        self.looks -= 1
        return None if self.looks > 0 else self.status

    def wait(self):
        return self.status


def test_printed_reads_the_figures_while_the_deck_runs(tmp_path):
    (tmp_path / "deck.log").write_text("trim_code = 8\nlna_gain = 7.37\npin_division = 0.7")
    process = Running(looks=1000)
    with pytest.raises(spice_run.SimulationError):
        spice_run.printed((Running(looks=2, status=-9), tmp_path, "deck"), ["lna_gain", "pin_division"], poll=0)
    (tmp_path / "deck.log").write_text("trim_code = 8\nlna_gain = 7.37\npin_division = 0.78\ntone")
    found = spice_run.printed((process, tmp_path, "deck"), ["lna_gain", "pin_division"], poll=0)
    assert found == {"lna_gain": [7.37], "pin_division": [0.78]}
    assert process.looks == 999


def test_printed_fails_on_a_failure_before_the_figures(tmp_path):
    (tmp_path / "deck.log").write_text("Error: the LNA draws 0.1 mA\nlna_gain = 7.37\n")
    with pytest.raises(spice_run.SimulationError):
        spice_run.printed((Running(looks=1000), tmp_path, "deck"), ["lna_gain"], poll=0)


def test_printed_fails_when_the_deck_ends_without_them(tmp_path):
    (tmp_path / "deck.log").write_text("trim_code = 8\n")
    with pytest.raises(spice_run.SimulationError):
        spice_run.printed((Running(looks=3), tmp_path, "deck"), ["lna_gain"], poll=0)
