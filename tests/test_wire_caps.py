from pathlib import Path

import pytest

from tools.wire_caps import farads, wire_caps

CASES = Path(__file__).parent / "cases"


def test_coupling_counts_on_both_nets():
    totals = wire_caps(CASES / "wire_caps.spice")
    assert totals["a"] == pytest.approx(3.5e-15)
    assert totals["b"] == pytest.approx(2.5e-15)
    assert totals["GND"] == pytest.approx(2.0e-15)


def test_unreadable_value_is_refused():
    with pytest.raises(ValueError):
        farads("abc")
