import pytest

from telota import opstudy

DECK = """title
Vrst rstd 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
.options reltol=1e-4
.control
tran 10u 400m 0 200u
.endc
.end
"""


def test_study_deck_holds_reset_low_and_replaces_control():
    deck = opstudy.study_deck(DECK, "option abstol=1e-15")
    assert "Vrst rstd 0 0\n" in deck
    assert "pwl" not in deck and "reltol=1e-4" not in deck and "tran 10u" not in deck
    assert "option abstol=1e-15\nop\n" in deck


def test_study_deck_refuses_a_deck_without_reset_source():
    with pytest.raises(ValueError):
        opstudy.study_deck(DECK.replace("Vrst", "Vother"), "")


def test_parse_reads_both_sides_and_the_path():
    found, path = opstudy.parse_op("Note: Dynamic gmin stepping completed\n"
                                   "shift_p_mv = -3.1e+01\nshift_n_mv = 2.2e+01\ncm_mv = 1.5\n")
    assert (found["shift_p_mv"], found["shift_n_mv"]) == (-31.0, 22.0)
    assert path == "gmin stepping"


def test_parse_names_transient_fallback_before_stepping():
    _, path = opstudy.parse_op("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n"
                               "Note: Transient op finished successfully\nshift_p_mv = 1\nshift_n_mv = 2\n")
    assert path == "transient op"


def test_parse_without_both_shifts_is_a_failed_op():
    assert opstudy.parse_op("shift_p_mv = 1\n") == ({}, "failed")
    assert opstudy.cell({}, "failed") == "no op (failed)"


def test_adopted_path_is_the_last_variant():
    label, options = list(opstudy.variants())[-1]
    assert "trtol=1" in options and opstudy.ADOPTED in options
