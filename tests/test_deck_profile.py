"""Run statistics of the loop deck profile"""

from pathlib import Path

import pytest

from benches.deck_profile import ProfileError, profiled, share, statistics

CASES = Path(__file__).resolve().parent / "cases"


def test_statistics_of_a_run():
    found = statistics((CASES / "rusage_good.txt").read_text())
    assert found["cpu_s"] == pytest.approx(97.3887)
    assert found["load_s"] == pytest.approx(71.5943)
    assert found["points"] == 8079
    assert found["iterations"] == 31074
    assert found["equations"] == 3482


def test_statistics_take_the_last_run():
    text = (CASES / "rusage_good.txt").read_text()
    second = text.replace("Transient analysis time = 97.3887", "Transient analysis time = 48.5")
    found = statistics(text + second)
    assert found["cpu_s"] == pytest.approx(48.5)


@pytest.mark.parametrize("case", ["rusage_no_points.txt", "rusage_garbled.txt", "rusage_no_iterations.txt"])
def test_statistics_refuse_a_bad_log(case):
    with pytest.raises(ProfileError):
        statistics((CASES / case).read_text())


def test_statistics_refuse_an_empty_log():
    with pytest.raises(ProfileError, match="no 'Transient analysis time'"):
        statistics("")


def test_share_of_the_idle_blocks():
    assert share(150.0, 100.0) == pytest.approx(0.5)
    assert share(200.0, 100.0) == pytest.approx(1.0)
    assert share(100.0, 150.0) == pytest.approx(-1 / 3)


@pytest.mark.parametrize("deck_s, core_s", [(100.0, 0.0), (0.0, 100.0), (-1.0, 100.0)])
def test_share_refuses_a_time_that_is_not_positive(deck_s, core_s):
    with pytest.raises(ProfileError):
        share(deck_s, core_s)


def test_profiled_deck_asks_for_every_statistic():
    lines = ["* deck", "tran 1p 1n", "rusage totiter traniter tranpoints", "wrdata out.txt v(a)"]
    assert profiled(lines) == ["* deck", "tran 1p 1n", "rusage all", "wrdata out.txt v(a)"]


def test_profiled_deck_needs_a_rusage_line():
    with pytest.raises(ProfileError, match="no rusage"):
        profiled(["* deck", "tran 1p 1n"])
