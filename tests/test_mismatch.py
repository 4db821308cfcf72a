import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "review"))
import mismatch  # noqa: E402


def sample(tmp_path, run_lines, post_lines=None):
    folder = tmp_path / "s"
    folder.mkdir()
    (folder / "run.log").write_text("\n".join(run_lines) + "\n")
    if post_lines is not None:
        (folder / "post.log").write_text("\n".join(post_lines) + "\n")
    return folder


def test_reads_deck_and_post_lines(tmp_path):
    folder = sample(tmp_path, ["Note: gmin stepping", "vocm_v = 0.2625", "No. of Data Rows : 21"],
                    ["cmrr_db = 56.3", "offset_mv = -0.38"])
    figures, faults = mismatch.read_figures(folder, ("vocm_v", "cmrr_db"))
    assert faults == []
    assert figures == {"vocm_v": 0.2625, "cmrr_db": 56.3}


def test_missing_and_garbled_figures_are_faults(tmp_path):
    folder = sample(tmp_path, ["vocm_v = nan", "thd_se_dbc = -4O.1"])
    figures, faults = mismatch.read_figures(folder, ("vocm_v", "thd_se_dbc", "cmrr_db"))
    assert figures == {}
    assert any("vocm_v is nan" in f for f in faults)
    assert any("thd_se_dbc printed as" in f for f in faults)
    assert any("cmrr_db missing" in f for f in faults)


def test_no_run_log_is_a_fault(tmp_path):
    figures, faults = mismatch.read_figures(tmp_path / "absent", ("vocm_v",))
    assert figures == {} and faults


def test_margin_takes_the_nearer_limit_in_both_orders():
    assert mismatch.margin(0.26, 0.25, 0.35) == pytest.approx(0.01)
    assert mismatch.margin(0.34, 0.25, 0.35) == pytest.approx(0.01)
    assert mismatch.margin(0.36, 0.25, 0.35) == pytest.approx(-0.01)
    assert mismatch.margin(-42.0, None, -40.0) == pytest.approx(2.0)


def test_misses_keep_every_seed_outside():
    values = {1: 0.30, 2: 0.242, 3: 0.363, 4: 0.25}
    assert mismatch.misses(values, 0.25, 0.35) == {2: 0.242, 3: 0.363}
    assert mismatch.misses({1: -39.3, 2: -41.0}, None, -40.0) == {1: -39.3}


def test_statistics_worst_both_ways():
    low, high, median, sigma = mismatch.statistics({1: 0.28, 2: 0.26, 3: 0.30})
    assert (low, high) == (2, 3)
    assert median == pytest.approx(0.28)
    assert sigma == pytest.approx(0.02)
