# ============================================================================
# test_deck.py    SPICE numbers and deck parameters
# ============================================================================
import pytest

from geopixelfront.deck import deck_parameters, spice_number


@pytest.mark.parametrize("text, value", [("307.7n", 307.7e-9), ("1.5meg", 1.5e6), ("2e-9", 2e-9), ("14.0u", 14e-6),
                                         ("1000", 1000.0), ("10M", 10e-3), ("5fF", 5e-15), ("-3k", -3e3)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u5", "1.2.3", "{t_case}", "nan"])
def test_bad_numbers_fail(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_parameters_found_once():
    deck = ".param t_case = 14.0u\n.param q_first = 4000\n.param other = {t_case}\n"
    assert deck_parameters(deck, ["t_case", "q_first"]) == {"t_case": pytest.approx(14e-6), "q_first": 4000.0}
    assert deck_parameters(deck + ".param t_case = 14u\n", ["t_case"])["t_case"] == pytest.approx(14e-6)
    with pytest.raises(ValueError):
        deck_parameters(deck + ".param t_case = 1u\n", ["t_case"])
    with pytest.raises(ValueError):
        deck_parameters(deck, ["t_end"])


def test_overridden_parameter_takes_the_last_value():
    deck = ".param gap=3.0\n.param gap = 1\n.param gap=3.0\n.param q_first = 20000\n.param q_first=16000.0\n"
    found = deck_parameters(deck, ["gap", "q_first"], overrides=["gap", "q_first"])
    assert found == {"gap": 3.0, "q_first": 16000.0}
    assert deck_parameters(".param gap = 1\n.param gap=6\n", ["gap"], overrides=["gap"])["gap"] == 6.0
    assert deck_parameters(".param gap = 6\n.param gap=1\n", ["gap"], overrides=["gap"])["gap"] == 1.0
    with pytest.raises(ValueError):
        deck_parameters(deck, ["gap"])
