# Tap distance
import dataclasses

import pytest

from tech import stl_rules, stl_taps
from tech.stl_row import Row


@pytest.fixture(scope="module")
def rules():
    return stl_rules.load()


def with_values(rules, **values):
    table = dict(rules.values)
    table.update(values)
    return dataclasses.replace(rules, values=table)


def reach(rules, row):
    """Worst Activ to tie distance in um for taps at twice the distance."""
    distance = stl_taps.tap_distance(rules, row)
    return distance - row.site_width / 2000 + stl_taps.tie_offset(row) / 1000


def test_distance_on_site_grid(rules):
    row = Row(rules)
    distance = stl_taps.tap_distance(rules, row)
    print("tap distance", distance, "um")
    assert distance == pytest.approx(17.28)
    assert round(distance * 1000) % row.site_width == 0
    assert reach(rules, row) <= min(rules.number("LU.a"), rules.number("LU.b"))


def test_distance_does_not_follow_cell_width(rules):
    assert stl_taps.tap_distance(rules) == stl_taps.tap_distance(rules, Row(rules))


@pytest.mark.parametrize("lu_a,lu_b", [(12.0, 20.0), (20.0, 12.0)])
def test_smaller_latchup_value_wins(rules, lu_a, lu_b):
    changed = with_values(rules, LU_a=lu_a, LU_b=lu_b)
    row = Row(changed)
    assert stl_taps.latchup_limit(changed) == 12.0
    assert reach(changed, row) <= 12.0
    assert stl_taps.tap_distance(changed, row) < stl_taps.tap_distance(rules, row)


def test_just_past_latchup_limit(rules):
    """At an LU that fits 17.28 um exactly the distance holds, 5 nm less drops a site."""
    row = Row(rules)
    exact = 17.28 + row.site_width / 2000 + stl_taps.tie_offset(row) / 1000
    assert stl_taps.tap_distance(with_values(rules, LU_a=exact, LU_b=exact), row) == pytest.approx(17.28)
    shorter = with_values(rules, LU_a=exact - 0.005, LU_b=exact)
    assert stl_taps.tap_distance(shorter, row) == pytest.approx(17.28 - 0.48)
    assert reach(shorter, row) <= exact - 0.005


def test_widest_cell(rules):
    row = Row(rules)
    limit = stl_taps.widest_cell(rules, row)
    assert limit == pytest.approx(2 * 17.28 - 0.48)
    assert stl_taps.check_cell_width(limit - 0.48, rules, row) == limit
    with pytest.raises(stl_rules.RuleError, match="not below"):
        stl_taps.check_cell_width(limit, rules, row)
    with pytest.raises(stl_rules.RuleError, match="not below"):
        stl_taps.check_cell_width(limit + 0.005, rules, row)


@pytest.mark.parametrize("name", ["LU_a", "LU_b"])
def test_missing_latchup_rule(rules, name):
    table = dict(rules.values)
    del table[name]
    with pytest.raises(stl_rules.RuleError, match=name.replace("_", ".")):
        stl_taps.tap_distance(dataclasses.replace(rules, values=table))


def test_latchup_too_small(rules):
    with pytest.raises(stl_rules.RuleError, match="no tap distance"):
        stl_taps.tap_distance(with_values(rules, LU_a=2.0))
