import re
from pathlib import Path

import numpy as np
import pytest

from rubtsense import freerun, sim
from rubtsense.benches import cell_rings

VDDD = 1.2
STEP = 10e-12
BIAS = {"v(xdut.xcomp.biasp)": 0.45, "v(xdut.xcomp.biasn)": 0.44}


def context(folder=Path(".")):
    return sim.Context(Path("header.spice"), Path("cells.spice"), folder, 27.0, 3.3, VDDD, 1.2, "tt")


def clock(t, period, delay):
    return np.where(np.mod(t - delay, period) < period / 2, VDDD, 0.0) * (t >= delay)


# DECK TEXT
@pytest.fixture(scope="module")
def deck():
    return cell_rings.circuit(context())


def test_deck_includes_the_signoff_files_and_the_kit_cells(deck):
    lines = deck.splitlines()
    assert lines[0] == "* cell_rings"
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert lines[3].startswith(".include ") and lines[3].endswith("sg13g2_stdcell.spice")
    assert lines[-1] == ".end" and deck.endswith(".end\n")
    assert sum(line.strip().lower() == ".end" for line in lines) == 1


def test_vreg_is_a_stiff_source_at_the_reference(deck):
    assert re.search(r"(?m)^vrail rail 0 \{vref\}$", deck)
    assert re.search(r"(?m)^rrail rail vreg 0\.5$", deck)
    assert re.search(r"(?m)^xwire_vreg vreg 0 cparasitic c=30f$", deck)
    assert not re.search(r"(?mi)^x\S+ .* regulator$", deck)


def test_oscillators_and_buffers_are_placed(deck):
    assert re.search(r"(?m)^xptat vreg 0 run ptat_out ptat_ring$", deck)
    assert re.search(r"(?m)^xcomp vreg 0 run comp_out comp_osc$", deck)
    assert re.search(r"(?m)^xdrive_run run run_in vddd 0 sg13g2_buf_2$", deck)
    assert re.search(r"(?m)^xdut vreg vddd run ptat_clk comp_clk rings_on_rail$", deck)
    assert re.search(r"(?m)^xbuf_ptat ptat_clk ptat_out vddd 0 sg13g2_buf_2$", deck)
    assert re.search(r"(?m)^xbuf_comp comp_clk comp_out vddd 0 sg13g2_buf_2$", deck)
    assert re.search(r"(?m)^xload_ptat ptat_clk 0 cparasitic c=10f$", deck)
    assert re.search(r"(?m)^xload_comp comp_clk 0 cparasitic c=10f$", deck)
    assert re.search(r"(?m)^\.subckt comp_osc ", deck)


def test_bias_lines_are_held_through_the_start(deck):
    assert re.search(r"(?m)^shold_p hold_p_source xdut\.xcomp\.biasp hold_control 0 hold$", deck)
    assert re.search(r"(?m)^shold_n hold_n_source xdut\.xcomp\.biasn hold_control 0 hold$", deck)
    assert re.search(r"(?m)^vhold_control hold_control 0 pwl\(0 \{hold_level\} \{release\} ", deck)
    assert BIAS.keys() == {name.lower() for name in cell_rings.BIAS_LINES}


def test_integration_options_are_kept(deck):
    assert re.search(r"(?m)^\.options method=trap chgtol=1e-16 reltol=5e-4 klu$", deck)


def test_ring_nodes_are_seeded(deck):
    seeded = set(re.findall(r"v\((x[\w.\[\]]+)\)=", deck))
    assert {f"xdut.xptat.n[{index}]" for index in range(17)} <= seeded
    assert {f"xdut.xcomp.xring.n[{index}]" for index in range(11)} <= seeded


def test_free_running_deck_is_unchanged_by_default():
    text = freerun.circuit(context())
    assert text.splitlines()[0] == "* free_running"
    assert "xregulator" in text


def test_both_decks_share_one_start_of_the_rings(deck):
    text = freerun.circuit(context())
    for pattern in (r"(?m)^\.nodeset v\(xdut\.xptat\.n\[0\]\)", r"(?m)^shold_p hold_p_source xdut\.xcomp\.biasp ",
                    r"(?m)^\.options method=trap chgtol=1e-16 reltol=5e-4 klu$"):
        assert len(re.findall(pattern, deck)) == 1
        assert len(re.findall(pattern, text)) == 1


# PAUSED RUN
class FakeSpice:
    """Stands in for ngspice: each wrdata writes the waveform up to the time the run has reached."""

    def __init__(self, folder, name, text, ptat, comp=3e-9, supply=90e-6):
        self.folder = Path(folder)
        self.name = name
        self.ptat, self.comp, self.supply = ptat, comp, supply
        self.pause = None
        self.reached = 0.0
        self.writes = []

    def command(self, *lines):
        for line in lines:
            if line.startswith("stop when time > "):
                self.pause = float(line.split()[-1])
            elif line == "delete all":
                self.pause = None
            elif line.startswith(("tran ", "resume")):
                self.reached = self.pause if self.pause is not None else cell_rings.STOP_S
            elif line.startswith("wrdata "):
                self.write(line.split()[1])
        return []

    def values(self, *lines):
        return dict(BIAS)

    def write(self, file_name):
        t = np.arange(0, self.reached + STEP, STEP)
        columns = [t, clock(t, self.ptat, 1.005e-9), clock(t, self.comp, 0.5e-9),
                   np.full_like(t, 1.2), np.full_like(t, -self.supply)]
        header = "time v(ptat_clk) v(comp_clk) v(vreg) i(vrail)"
        np.savetxt(self.folder / file_name, np.column_stack(columns), header=header, comments="")
        self.writes.append(self.reached)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


def fake_run(tmp_path, monkeypatch, ptat):
    spices = []

    def start(folder, name, text):
        spices.append(FakeSpice(folder, name, text, ptat))
        return spices[-1]

    monkeypatch.setattr(freerun, "Ngspice", start)
    return cell_rings.run(context(tmp_path)), spices[0]


def test_run_ends_at_the_first_pause_with_a_whole_window(tmp_path, monkeypatch):
    window, spice = fake_run(tmp_path, monkeypatch, 20e-9)
    # The second whole period ends at 41 ns, and the compensation period after it at 44 ns
    assert spice.writes == pytest.approx([30e-9, 35e-9, 40e-9, 45e-9])
    figures = cell_rings.figures(window)
    assert figures["ptat_period_ns"] == pytest.approx(20.0, rel=1e-3)
    assert figures["comp_period_ns"] == pytest.approx(3.0, rel=1e-3)
    assert figures["speed_ratio"] == pytest.approx(20.0 / 3.0, rel=2e-3)
    assert figures["supply_ua"] == pytest.approx(90.0)


def test_slowest_ring_is_measured_before_the_end(tmp_path, monkeypatch):
    window, spice = fake_run(tmp_path, monkeypatch, cell_rings.LONGEST_PTAT_S)
    assert spice.writes[-1] < cell_rings.STOP_S
    assert cell_rings.figures(window)["ptat_period_ns"] == pytest.approx(40.0, rel=1e-3)


def test_run_without_a_whole_window_fails(tmp_path, monkeypatch):
    with pytest.raises(sim.SimulationError, match="no whole window"):
        fake_run(tmp_path, monkeypatch, 60e-9)


def test_pauses_rise_and_end_before_the_stop():
    assert np.all(np.diff(cell_rings.PAUSES_S) > 0)
    assert cell_rings.PAUSES_S[-1] < cell_rings.STOP_S
