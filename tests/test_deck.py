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


def test_parameters_found():
    deck = ".param t_case = 14.0u\n.param q_first = 4000\n.param other = {t_case}\n"
    assert deck_parameters(deck, ["t_case", "q_first"]) == {"t_case": pytest.approx(14e-6), "q_first": 4000.0}
    with pytest.raises(ValueError):
        deck_parameters(deck, ["t_end"])


def test_last_parameter_wins():
    # a sweep appends its value after the deck's own, before or after it in the file
    deck = ".param t_case = 14.0u\n.param q_first = 4000\n"
    assert deck_parameters(deck + ".param t_case=22u\n", ["t_case"])["t_case"] == pytest.approx(22e-6)
    assert deck_parameters(".param t_case=22u\n" + deck, ["t_case"])["t_case"] == pytest.approx(14e-6)
    assert deck_parameters(deck + ".param q_first = 20000\n", ["q_first"])["q_first"] == 20000.0
