import pytest

from meas import netlist


def test_values_with_scale_and_unit():
    assert netlist.number("0.62821p") == pytest.approx(0.62821e-12)
    assert netlist.number("2.2meg") == pytest.approx(2.2e6)
    assert netlist.number("10fF") == pytest.approx(10e-15)
    assert netlist.number("-3e-2") == pytest.approx(-0.03)
    for garbled in ("0.7x5", "p", "1.2.3", ""):
        with pytest.raises(netlist.BadNetlist):
            netlist.number(garbled)


def test_lines_joined_and_comments_dropped():
    text = "* title\nC1 a b 1p $ inline\n+ m=2\n\nR1 a 0 1k ; note\n"
    assert netlist.lines(text) == ["C1 a b 1p m=2", "R1 a 0 1k"]
    with pytest.raises(netlist.BadNetlist):
        netlist.lines("+ orphan\n")
