# ----------------------------------------------------------------------------
# test_netlist.py: continuation lines joined as ngspice reads them
# ----------------------------------------------------------------------------
from aarhop.netlist import joined_lines


def test_continuations_join_their_line():
    text = "XM1 d g\n+ s b nfet\n+ w=2\nR1 a b 1k\n"
    assert joined_lines(text) == ["XM1 d g s b nfet w=2", "R1 a b 1k"]


def test_comments_and_blank_lines_are_left_out():
    text = "* title\n\n  C1 a 0 1f  \n* note\n+ 2f\n"
    # a comment between a line and its continuation does not cut them apart
    assert joined_lines(text) == ["C1 a 0 1f 2f"]


def test_a_leading_continuation_stands_alone():
    assert joined_lines("+ a b\nR1 a b 1\n") == ["+ a b", "R1 a b 1"]
