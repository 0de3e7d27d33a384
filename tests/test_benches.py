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


def seconds(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_rssi_transients_cover_the_staircase():
    from caylog import stimulus
    for mode in ("m0", "m1"):
        deck = (ROOT / f"benches/rssi_{mode}.sp").read_text()
        stop = seconds(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
        assert stimulus.rssi_stop(mode) <= stop < stimulus.rssi_stop(mode) + 2e-6
