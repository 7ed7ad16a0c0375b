# ----------------------------------------------------------------------------
# test_spice_number.py: the one SPICE number parser
# ----------------------------------------------------------------------------
import pytest

from aarhop.spice_number import SpiceNumberError, spice_number


@pytest.mark.parametrize("text, value", [
    ("1.15356k", 1153.56),
    ("2.5meg",   2.5e6),
    ("2.5m",     2.5e-3),
    ("3F",       3e-15),
    ("1p",       1e-12),
    ("5e-15",    5e-15),
    ("-1.5E+2",  -150.0),
    (".5u",      5e-7),
    ("7",        7.0),
    ("4a",       4e-18),
])
def test_known_values(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


def test_meg_is_not_milli():
    assert spice_number("1meg") / spice_number("1m") == pytest.approx(1e9)


@pytest.mark.parametrize("text", ["", "abc", "1x", "1pF", "1.2.3", "meg", "k1", "1e", "--1", "1 k"])
def test_garbled_fails(text):
    with pytest.raises(SpiceNumberError, match="not a SPICE number"):
        spice_number(text)
