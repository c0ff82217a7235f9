# ============================================================================
# test_spice.py    ngspice runs, deck cards and table reading
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from model import spice

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["v(out)", "v(in)-v(out)"]

# Divider of 1 k and 2 k with 1 pF at the output, stepped 0 to 1 V at 1 ns:
# v(out) settles to 2/3 V with a time constant of 0.67 ns.
DIVIDER = """* divider
vin in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
r2 out 0 2k
c1 out 0 1p
"""


def read(name, **options):
    return spice.read_table(CASES / name, 2, names=NAMES, scale="time", stop=5e-9,
                            tolerance=0.5e-9, **options)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def test_whole_table_reads_every_row():
    time, (out, difference) = read("table_whole.txt")
    assert time == pytest.approx(np.arange(6) * 1e-9, abs=1e-21)
    assert out == pytest.approx(0.1 * np.arange(6))
    assert difference == pytest.approx(1.0 - 0.1 * np.arange(6))


def test_table_cut_at_a_row_boundary_is_refused():
    with pytest.raises(spice.SimulationError, match="not at the stop time"):
        read("table_truncated.txt")


def test_table_cut_within_a_value_is_refused():
    with pytest.raises(spice.SimulationError, match="ends within a row"):
        read("table_cut_value.txt")


def test_malformed_value_is_refused():
    with pytest.raises(spice.SimulationError, match="line 5 holds '9.0'"):
        read("table_malformed_value.txt")


def test_row_with_a_missing_value_is_refused():
    with pytest.raises(spice.SimulationError, match="line 4 has 2 values, expected 3"):
        read("table_short_row.txt")


def test_header_naming_other_vectors_is_refused():
    with pytest.raises(spice.SimulationError, match="'v\\(in\\)' for 'v\\(out\\)'"):
        read("table_other_vectors.txt")


def test_header_names_compare_without_case():
    time, _ = spice.read_table(CASES / "table_whole.txt", 2, names=["V(OUT)", "V(in)-V(out)"])
    assert time.size == 6


def test_scale_must_be_time_when_asked():
    with pytest.raises(spice.SimulationError, match="scale"):
        spice.read_table(CASES / "table_whole.txt", 2, scale="frequency")


def test_unequal_stop_times_either_side_are_refused():
    for stop in (4e-9, 6e-9):
        with pytest.raises(spice.SimulationError, match="not at the stop time"):
            spice.read_table(CASES / "table_whole.txt", 2, stop=stop, tolerance=0.5e-9)
    time, _ = spice.read_table(CASES / "table_whole.txt", 2, stop=5.4e-9, tolerance=0.5e-9)
    assert time[-1] == pytest.approx(5e-9)


def test_wrong_column_count_is_refused():
    with pytest.raises(spice.SimulationError, match="header names 3 columns, expected 4"):
        spice.read_table(CASES / "table_whole.txt", 3)


def test_empty_table_is_refused(tmp_path):
    (tmp_path / "empty.txt").write_text(" time v(out)\n")
    with pytest.raises(spice.SimulationError, match="no data"):
        spice.read_table(tmp_path / "empty.txt", 1)


# ----------------------------------------------------------------------------
# Deck cards
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("20n", 20e-9), ("1.6000e-08", 1.6e-8), ("5ps", 5e-12),
                                         ("2MEG", 2e6), ("3m", 3e-3), ("-1.5u", -1.5e-6),
                                         (".5k", 500.0)])
def test_spice_numbers_with_scale(text, value):
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "{stop}", "n5", "e5", "1.0.0"])
def test_malformed_spice_numbers_are_refused(text):
    with pytest.raises(ValueError):
        spice.spice_number(text)


def test_transient_card_step_and_stop():
    assert spice.transient_card(DIVIDER + ".tran 5e-12 2e-08 0 2e-11\n") == pytest.approx((5e-12, 2e-8))
    assert spice.transient_card(DIVIDER + ".TRAN 10p\n+ 4n\n") == pytest.approx((10e-12, 4e-9))
    assert spice.transient_card(DIVIDER + "* .tran 1p 1n\n.op\n") is None


@pytest.mark.parametrize("cards", [".tran 5p 4n\n.tran 5p 8n\n", ".tran 5p\n", ".tran 5p {stop}\n",
                                   ".tran 0 4n\n"])
def test_unreadable_transient_card_is_refused(cards):
    with pytest.raises(ValueError):
        spice.transient_card(DIVIDER + cards)


# ----------------------------------------------------------------------------
# Vector names
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vectors, message", [
    (["v(out)", ""], "vector 1 has an empty name"),
    (["  "], "vector 0 has an empty name"),
    ([], "no vectors"),
    ("v(out)", "list"),
    (["v(out)", "-i(vin)"], "may not start with a sign"),
    (["+v(out)"], "may not start with a sign"),
    (["v(out) -i(vin)"], "may not hold spaces"),
    ([None], "not an expression"),
])
def test_bad_vector_names_are_refused_before_the_run(tmp_path, vectors, message):
    with pytest.raises(ValueError, match=message):
        spice.run(tmp_path, "names", DIVIDER + ".tran 10p 4n\n", vectors)
    assert not (tmp_path / "names").exists()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def test_transient_of_a_divider(tmp_path):
    deck = DIVIDER + ".tran 10p 8n 0 10p\n"
    time, (out, across) = spice.run(tmp_path, "divider", deck, ["v(out)", "v(in)-v(out)"],
                                    saves=["v(in)", "v(out)"])
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(8e-9, abs=1e-18)
    assert np.diff(time) == pytest.approx(10e-12)
    assert out[time < 0.99e-9] == pytest.approx(0.0, abs=1e-9)
    # 7 ns after the step, ten time constants: within 1e-4 of the end levels
    assert out[-1] == pytest.approx(2 / 3, abs=1e-4)
    assert across[-1] == pytest.approx(1 / 3, abs=1e-4)
    halfway = np.interp(1.01e-9 + 0.667e-9 * np.log(2), time, out)
    assert halfway == pytest.approx(1 / 3, abs=5e-3)


def test_uniform_grid_ends_nearest_an_odd_stop(tmp_path):
    deck = DIVIDER + ".tran 10p 4.003n 0 10p\n"
    time, _ = spice.run(tmp_path, "odd", deck, ["V(OUT)"], saves=["v(out)"])
    assert time[-1] == pytest.approx(4.0e-9, abs=1e-18)
    time, _ = spice.run(tmp_path, "raw", deck, ["v(out)"], saves=["v(out)"], uniform=False)
    assert time[-1] == pytest.approx(4.003e-9, abs=1e-18)


def test_operating_point_of_a_divider(tmp_path):
    deck = DIVIDER.replace("pwl(0 0 1n 0 1.01n 1)", "1") + ".op\n"
    _, (mean, out) = spice.run(tmp_path, "op", deck, ["(v(in)+v(out))/2", "v(out)"], uniform=False)
    assert mean == pytest.approx([5 / 6])
    assert out == pytest.approx([2 / 3])


def test_failed_run_raises(tmp_path):
    deck = DIVIDER + "xmissing in out nokit_cell\n.tran 10p 4n\n"
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "broken", deck, ["v(out)"])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
BOLTZMANN = 1.380649e-23


def test_noise_of_a_divider(tmp_path):
    """Output noise of 1 k parallel 2 k into 1 pF against its closed form at 27 C."""
    deck = DIVIDER.replace("pwl(0 0 1n 0 1.01n 1)", "dc 0 ac 1")
    result = spice.noise(tmp_path, "noise", deck, "v(out)", "vin", 10e6, 1e9, 40,
                         levels=["v(out)"])
    parallel = 1e3 * 2e3 / 3e3
    pole = 1 / (2 * np.pi * parallel * 1e-12)
    power = 4 * BOLTZMANN * 300.15 * parallel * pole * (np.arctan(result.frequency[-1] / pole)
                                                        - np.arctan(10e6 / pole))
    assert result.totals["onoise_total"] == pytest.approx(np.sqrt(power), rel=0.01)
    assert result.totals["onoise_total_r1"] ** 2 + result.totals["onoise_total_r2"] ** 2 \
        == pytest.approx(result.totals["onoise_total"] ** 2, rel=1e-6)
    assert result.frequency[0] == pytest.approx(10e6)
    assert result.frequency[-1] == pytest.approx(1e9)
    gain = (2 / 3) / np.sqrt(1 + (result.frequency / pole) ** 2)
    assert result.input == pytest.approx(result.output / gain, rel=1e-3)
    assert result.levels == {"v(out)": pytest.approx(0.0, abs=1e-12)}


def test_noise_refuses_a_missing_source(tmp_path):
    deck = DIVIDER.replace("pwl(0 0 1n 0 1.01n 1)", "dc 0 ac 1")
    with pytest.raises(spice.SimulationError):
        spice.noise(tmp_path, "noise", deck, "v(out)", "vmissing", 10e6, 1e9)


def test_raw_file_of_one_point(tmp_path):
    raw = tmp_path / "totals.raw"
    raw.write_text("Title: * divider noise\nPlotname: Integrated Noise\nFlags: real\n"
                   "No. Variables: 3\nNo. Points: 1\nVariables:\n"
                   "\t0\tv(onoise_total_r2_thermal)\tvoltage\n"
                   "\t1\tv(inoise_total)\tvoltage\n"
                   "\t2\tonoise_total\tvoltage\n"
                   "Values:\n 0\t3.2e-05\n\t2.3e-04\n\t5.6e-05\n")
    assert spice.read_raw(raw) == {"onoise_total_r2_thermal": 3.2e-05, "inoise_total": 2.3e-04,
                                   "onoise_total": 5.6e-05}
    raw.write_text(raw.read_text().replace("\t5.6e-05\n", ""))
    with pytest.raises(spice.SimulationError, match="2 values for 3 variables"):
        spice.read_raw(raw)
