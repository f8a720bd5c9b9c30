from pathlib import Path

import pytest

from decisionpipe import stage
from decisionpipe.bench import BenchError

DECK = Path(__file__).resolve().parent.parent / "benches" / "stage.sp"


def test_loosen_raises_the_fixture_deck_and_its_staircase_source_together():
    text = stage.loosen(DECK.read_text(), 3)
    assert "\n.option reltol=1e-3 trtol=3\n" in text
    assert "\nset xtrtol=3\n" in text
    assert "xtrtol=1" not in text


def test_loosen_refuses_a_deck_without_its_tolerance_lines():
    text = DECK.read_text().replace("set xtrtol=1", "set xtrtol=2")
    with pytest.raises(BenchError, match="xtrtol"):
        stage.loosen(text, 3)
