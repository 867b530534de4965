"""Known answers of bench/check_cards.py, the build's check of XSPICE card length."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "check_cards.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "bench"))
import check_cards  # noqa: E402


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, timeout=60)


def test_card_at_limit_passes_and_control_lines_are_not_cards():
    text = (CASES / "cards_at_limit.sp").read_text()
    assert [check_cards.token_count(c) for n, c in check_cards.cards(text) if c.startswith("along")] == [250]
    assert check_cards.long_cards(text) == []
    assert run(CASES / "cards_at_limit.sp").returncode == 0


def test_card_over_limit_fails_with_its_count():
    result = run(CASES / "cards_over_limit.sp")
    assert result.returncode == 1
    assert "atoolong has 251 tokens" in result.stdout
    assert "ashort" not in result.stdout


def test_either_order_of_decks_fails():
    first = run(CASES / "cards_at_limit.sp", CASES / "cards_over_limit.sp")
    second = run(CASES / "cards_over_limit.sp", CASES / "cards_at_limit.sp")
    assert first.returncode == second.returncode == 1


def test_missing_deck_or_no_deck_fails():
    assert run(CASES / "no_such_deck.sp").returncode == 1
    assert run().returncode == 1


def test_project_decks_pass():
    decks = sorted((ROOT / "bench").glob("*.sp")) + sorted((ROOT / "bench").glob("*.spice"))
    assert decks
    result = run(*decks)
    assert result.returncode == 0, result.stdout
