import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").rglob("*.sp"))
SUPPLY = re.compile(r"^\s*\.param\b.*\bvdd\s*=", re.IGNORECASE | re.MULTILINE)


def test_decks_found():
    assert len(DECKS) >= 10


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_deck_takes_vdd_from_the_corner(deck):
    # A .param vdd after the sign-off header wins, and the deck would run at that supply at every corner.
    assert not SUPPLY.search(deck.read_text())


def test_supply_pattern_catches_a_param_line():
    assert SUPPLY.search("* title\n.param vdd=1.2\n")
    assert SUPPLY.search(".PARAM a=1 VDD = 1.08\n")
    assert not SUPPLY.search("vdd vdd 0 {vdd}\n.param hg=1\n")
