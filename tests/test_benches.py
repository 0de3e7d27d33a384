import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def elements(text):
    """Element lines of a netlist, with VSS written as ground."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(("*", ".")):
            continue
        lines.append(re.sub(r"\bVSS\b", "0", line))
    return lines


def test_loop_bench_strip_matches_top_level():
    top = elements((ROOT / "spice/caylog.spice").read_text())
    bench = (ROOT / "benches/loop.sp").read_text()
    strip = bench.split("* mode line", 1)[1].split("* break:", 1)[0]
    expected = [line.replace(" CORP CORN ", " CORPI CORNI ") if line.startswith("xint ") else line for line in top]
    assert elements(strip) == expected


def test_every_bench_is_configured():
    config = (ROOT / "signoff/caylog.toml").read_text()
    decks = set(re.findall(r'deck = "(benches/[^"]+)"', config))
    assert decks == {f"benches/{path.name}" for path in (ROOT / "benches").glob("*.sp")}
