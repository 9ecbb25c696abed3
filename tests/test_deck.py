# -----------------------------------------------------------------------------
# test_deck.py    parameter and marked-line edits of ngspice decks
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from alfa_lanes.deck import DeckError, parameter, read_deck, replace_line, set_parameters

CASES = Path(__file__).parent / "cases"


def deck(name):
    return read_deck(name, folder=CASES)


def changed_lines(before, after):
    return [(old, new) for old, new in zip(before.splitlines(), after.splitlines()) if old != new]


# -----------------------------------------------------------------------------
# reading parameters
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [
    ("ndiv", "16"),
    ("NDIV", "16"),
    ("icp", "14u"),
    ("kvco", "330e6"),
    ("fmid", "800e6"),
    ("tref", "20n"),
    ("tdelay", "{tref/10}"),
    ("vmid", "0.9"),
    ("vhigh", "1.5"),
])
def test_parameter_values(name, value):
    assert parameter(deck("deck_params.sp"), name) == value


def test_title_line_is_not_a_statement():
    text = deck("deck_title.sp")
    assert parameter(text, "tref") == "20n"
    with pytest.raises(DeckError, match="no .param line"):
        parameter(text, "ndiv")


# -----------------------------------------------------------------------------
# setting parameters
# -----------------------------------------------------------------------------

def test_set_keeps_the_column():
    text = deck("deck_params.sp")
    edited = set_parameters(text, {"ndiv": 15})

    assert changed_lines(text, edited) == [(".param ndiv   = 16", ".param ndiv   = 15")]
    assert len(edited) == len(text)


def test_set_one_of_two_on_a_line():
    text = deck("deck_params.sp")
    edited = set_parameters(text, {"kvco": 5e8})

    assert changed_lines(text, edited) == [(".param icp=14u kvco = 330e6", ".param icp=14u kvco = 500000000")]


def test_set_several_at_once():
    text = deck("deck_params.sp")
    edited = set_parameters(text, {"icp": "7u", "KVCO": 2.5e-3, "vmid": 0.85, "tdelay": "{tref/5}",
                                   "Fmid": np.int64(700000000)})

    assert changed_lines(text, edited) == [
        (".param icp=14u kvco = 330e6", ".param icp=7u kvco = 0.0025"),
        (".PARAM Fmid   = 800e6", ".PARAM Fmid   = 700000000"),
        (".param tdelay = {tref/10}  ; first edge", ".param tdelay = {tref/5}  ; first edge"),
        ("+      vmid   = 0.9", "+      vmid   = 0.85"),
    ]


def test_comment_after_a_value_is_kept():
    edited = set_parameters(deck("deck_params.sp"), {"tref": "25n"})
    assert ".param tref   = 25n        $ reference period\n" in edited


@pytest.mark.parametrize("name", ["ghost", "vdd", "stop"])
def test_missing_name_raises(name):
    with pytest.raises(DeckError, match="no .param line"):
        set_parameters(deck("deck_params.sp"), {name: 1})


def test_name_set_twice_raises():
    text = deck("deck_duplicate.sp")
    with pytest.raises(DeckError, match="2 times, on lines 4, 8"):
        set_parameters(text, {"ndiv": 15})
    assert "ndiv = 15" not in set_parameters(text, {"tref": "25n"})


def test_unreadable_param_line_raises():
    with pytest.raises(DeckError, match="line 5"):
        set_parameters(deck("deck_unparsed.sp"), {"ndiv": 15})


@pytest.mark.parametrize("value", [True, np.nan, np.inf, "a b", "", "{tref", None, [15]])
def test_bad_value_raises(value):
    with pytest.raises(DeckError):
        set_parameters(deck("deck_params.sp"), {"ndiv": value})


@pytest.mark.parametrize("name", ["1div", "n div", "", None])
def test_bad_name_raises(name):
    with pytest.raises(DeckError):
        set_parameters(deck("deck_params.sp"), {name: 15})


def test_same_name_in_two_cases_raises():
    with pytest.raises(DeckError):
        set_parameters(deck("deck_params.sp"), {"ndiv": 15, "NDIV": 14})


def test_deck_error_is_a_value_error():
    with pytest.raises(ValueError):
        set_parameters(deck("deck_params.sp"), {"ghost": 1})


# -----------------------------------------------------------------------------
# marked lines
# -----------------------------------------------------------------------------

def test_replace_marked_line():
    text = deck("deck_params.sp")
    edited = replace_line(text, "stop", ".tran 10p 2u")

    assert changed_lines(text, edited) == [
        (".tran 10p 4u               $ mark stop", ".tran 10p 2u  $ mark stop")]
    again = replace_line(edited, "stop", ".tran 5p 1u")
    assert ".tran 5p 1u  $ mark stop\n" in again
    assert ".tran 10p 2u" not in again


def test_missing_mark_raises():
    with pytest.raises(DeckError, match="no line is marked"):
        replace_line(deck("deck_params.sp"), "start", ".tran 10p 2u")


def test_mark_on_two_lines_raises():
    with pytest.raises(DeckError, match="2 lines: 9, 12"):
        replace_line(deck("deck_duplicate.sp"), "stub", "Rstub in out 2k")


def test_mark_inside_control_raises():
    with pytest.raises(DeckError, match="inside .control"):
        replace_line(deck("deck_control_mark.sp"), "stop", "tran 10p 2u")


@pytest.mark.parametrize("line", ["", "   ", ".tran 10p 2u\n.op", ".tran 10p 2u  $ shorter", None])
def test_bad_new_line_raises(line):
    with pytest.raises(DeckError):
        replace_line(deck("deck_params.sp"), "stop", line)


# -----------------------------------------------------------------------------
# files
# -----------------------------------------------------------------------------

def test_missing_deck_raises():
    with pytest.raises(DeckError, match="no such deck"):
        read_deck("no_such_deck.sp", folder=CASES)
