# ============================================================================
# test_crossed.py    Parsing and judging of the crossed-corner tables
# ============================================================================
import pytest

from model import crossed

# ----------------------------------------------------------------------------
# signoff's summary line
# ----------------------------------------------------------------------------
SUMMARY = """\
ctle ss_cold: output_cm_v=1.1943, dc_gain_db=-3.3984, boost_db=7.0721, r0=6.7e-09..6.8e-09
Not a sign-off. Schematic of pad_esd, term, ctle, bias; runs in build/crossed/ctle/ss_cold/spec
"""


def test_summary_line_gives_its_figures():
    figures = crossed.parse_figures(SUMMARY, "ctle", "ss_cold")
    assert figures["output_cm_v"] == pytest.approx(1.1943)
    assert figures["dc_gain_db"] == pytest.approx(-3.3984)
    assert figures["r0"] == "6.7e-09..6.8e-09"


def test_summary_of_another_corner_is_not_taken():
    assert crossed.parse_figures(SUMMARY, "ctle", "ff_hot") is None
    assert crossed.parse_figures(SUMMARY, "term", "ss_cold") is None

# ----------------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------------
LOG = """\
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
smallpp             =  3.001999e-02 from=  3.000000e-09 to=  4.000000e-09
smallpp             =  2.079700e-02 from=  3.000000e-09 to=  4.000000e-09
gain_max_db = 4.0718
delay_code = 0
const.errors = 0.0000000000e+00
tran2.words_checked = 1.2000000000e+01
kickback_mv = nan
Error: no such vector
"""


def test_log_keeps_every_value_of_a_name():
    figures = crossed.parse_log(LOG)
    assert figures["smallpp"] == pytest.approx([3.001999e-02, 2.0797e-02])
    assert figures["gain_max_db"] == [4.0718]
    assert figures["delay_code"] == [0.0]
    assert figures["errors"] == [0.0]
    assert figures["words_checked"] == [12.0]


def test_log_skips_analysis_lines_and_words():
    figures = crossed.parse_log(LOG)
    assert "TEMP" not in figures
    assert "Doing" not in figures


def test_log_keeps_a_nan_so_that_it_misses():
    figures = crossed.parse_log(LOG)
    assert crossed.value_text(figures["kickback_mv"]) == "nan"
    assert not crossed.meets("kickback_mv", figures["kickback_mv"], None, 5)


def test_range_is_written_as_least_to_greatest():
    assert crossed.value_text([0.03, 0.0208]) == "0.0208 to 0.03"
    assert crossed.value_text([4.0718]) == "4.072"
    assert crossed.value_text([]) == "not printed"

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
def test_cold_and_hot_copies_take_the_budget():
    assert crossed.budget_of("ctle", "dc_gain_db_cold")[:2] == (-4, -2)
    assert crossed.budget_of("delay_cell", "tail_headroom_hot_mv")[:2] == (50, None)
    assert crossed.budget_of("bias", "gm_r") is None


def test_delay_cell_gain_budget_is_both_sided():
    least, greatest, _ = crossed.budget_of("delay_cell", "gain_max_db")
    assert crossed.meets("gain_max_db", [0.9], least, greatest)
    assert not crossed.meets("gain_max_db", [4.07], least, greatest)


def test_expansion_misses_like_compression():
    least, greatest, _ = crossed.budget_of("ctle", "compression_pct_low_cm")
    assert crossed.meets("compression_pct_low_cm", [-0.7], least, greatest)
    assert not crossed.meets("compression_pct_low_cm", [-2.3], least, greatest)


def test_missing_or_nan_value_misses():
    assert not crossed.meets("skew_ps", [], None, 10)
    assert not crossed.meets("skew_ps", [float("nan")], None, 10)


def test_every_value_of_a_repeated_figure_must_meet():
    assert not crossed.meets("skew_ps", [4.0, 12.0], None, 10)


def test_group_delay_ratio_is_derived():
    figures = {"group_delay_dc_ps": [400.0], "group_delay_1g_ps": [300.0]}
    crossed.derive("delay_cell", figures)
    assert figures["group_delay_ratio"] == [pytest.approx(0.75)]

# ----------------------------------------------------------------------------
# Failures and tables
# ----------------------------------------------------------------------------
def test_failure_reason_keeps_error_lines():
    text = "slicer ff_hot: ...\nError: measure kick1 failed\nngspice ended\n"
    reason = crossed.failure_reason(text, 1)
    assert reason.startswith("exit 1:")
    assert "measure kick1 failed" in reason


def test_failure_reason_skips_a_figure_named_error():
    text = "output_cm_error_mv = -13.4\nctle ff_hot: the run timed out after 30 minutes\n"
    reason = crossed.failure_reason(text, 1)
    assert "timed out" in reason
    assert "output_cm_error_mv" not in reason


def test_failure_reason_is_short():
    reason = crossed.failure_reason("error " * 200, 2)
    assert len(reason) <= 240


def test_failed_run_is_a_row():
    corners = ["ss_cold", "ff_hot"]
    results = [
        {"bench": "skew", "corner": "ss_cold", "figures": {"skew_ps": [4.0]}, "reason": None},
        {"bench": "skew", "corner": "ff_hot", "figures": {}, "reason": "exit 1: Error: singular matrix"},
    ]
    rows = crossed.block_rows("skew", corners, results)
    assert rows[0][0] == "run at ff_hot"
    assert rows[0][2] == "failed: exit 1: Error: singular matrix"
    assert rows[0][-1] == "no"
    assert rows[1][:3] == ["skew_ps", "4", "not printed"]


def test_unrun_corner_is_a_failed_row():
    rows = crossed.block_rows("summer", ["ss_cold"], [])
    assert rows == [["run at ss_cold", "failed: not run", "runs", "no"]]


def test_judged_row_names_the_missing_corners():
    corners = ["ss_cold", "ff_hot"]
    results = [
        {"bench": "clock_buffer", "corner": "ss_cold", "figures": {"skew_ps": [14.0]}, "reason": None},
        {"bench": "clock_buffer", "corner": "ff_hot", "figures": {"skew_ps": [3.0]}, "reason": None},
    ]
    rows = crossed.block_rows("clock_buffer", corners, results)
    assert rows == [["skew_ps", "14", "3", "at most 10 (plan 2)", "no at ss_cold"]]
