# Stage testbench parameters
import pathlib
import re

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
MODES = ("fast", "pd")


def parameters(text):
    """Every (name, value) assigned on a .param line."""
    found = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            found += re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):])
    return found


def mode_misuse(text):
    """Assignments of a mode parameter to anything but a logic level."""
    return [(name, value) for name, value in parameters(text)
            if name in MODES and value not in ("0", "1")]


def fixture_decks():
    return sorted(path for path in BENCHES.glob("*.sp")
                  if ".include fixture.spice" in path.read_text())


def test_fixture_holds_both_modes_low():
    assigned = dict(parameters((BENCHES / "fixture.spice").read_text()))
    assert (assigned["fast"], assigned["pd"]) == ("0", "0")


def test_a_rate_named_after_a_mode_is_found():
    # the sine testbench once named its angular frequency fast, which put 17.7 MV on the pin
    deck = ".param slow={6.283185307179586*7*fclk/32}\n.param fast={6.283185307179586*15*fclk/32}\n"
    assert mode_misuse(deck) == [("fast", "{6.283185307179586*15*fclk/32}")]
    assert mode_misuse(".param pd=1\n.param wake=1n\n") == []


@pytest.mark.parametrize("deck", fixture_decks(), ids=lambda path: path.name)
def test_a_testbench_sets_a_mode_only_to_a_level(deck):
    assert mode_misuse(deck.read_text()) == []
