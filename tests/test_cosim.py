import json
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import timedomain_decks  # noqa: E402


def test_deck_without_logic_is_unchanged():
    # the decks as the model wrote them before the logic could close the loop
    stored = json.loads((CASES / "timedomain_decks.json").read_text())["decks"]
    assert timedomain_decks.decks() == stored
