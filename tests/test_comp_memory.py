"""Comparator memory figure tests"""
import pytest

import comp_memory


def test_figures_take_the_idle_threshold_as_the_offset():
    figures = comp_memory.memory_figures({"positive": -0.20e-3, "negative": 0.18e-3, "idle": -0.03e-3})
    print(figures)
    assert figures["threshold_mv"] == pytest.approx(-0.03)
    assert figures["offset_abs_mv"] == pytest.approx(0.03)
    assert figures["shift_mv"] == pytest.approx(0.38)


@pytest.mark.parametrize("order", [("positive", "negative", "idle"), ("idle", "negative", "positive"),
                                   ("negative", "idle", "positive")])
def test_shift_is_the_largest_pairwise_difference_in_any_order(order):
    values = {"positive": 0.05e-3, "negative": 0.02e-3, "idle": 0.12e-3}
    figures = comp_memory.memory_figures({name: values[name] for name in order})
    assert figures["shift_mv"] == pytest.approx(0.10)
    assert figures["offset_abs_mv"] == pytest.approx(0.12)


def test_figures_refuse_a_missing_history():
    with pytest.raises(comp_memory.MeasurementError):
        comp_memory.memory_figures({"positive": 0.0, "negative": 0.0})


def test_each_search_starts_where_its_threshold_is_expected():
    found = {"idle": -0.9e-3, "positive": -8.5e-3}
    assert comp_memory.centre_for("idle", {}) == 0.0
    assert comp_memory.centre_for("positive", found) == pytest.approx(-0.9e-3)
    assert comp_memory.centre_for("negative", found) == pytest.approx(6.7e-3)


def test_the_searches_need_only_thresholds_already_found():
    found = {}
    for name, _ in comp_memory.ORDER:
        comp_memory.centre_for(name, found)
        found[name] = 0.1e-3


def test_every_history_is_searched():
    assert {name for name, _ in comp_memory.ORDER} == set(comp_memory.HISTORIES)
