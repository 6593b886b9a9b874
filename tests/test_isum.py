"""The summing-node current fragment of the drawn-ladder bench, on leaves of known conductance."""
import pytest

from conftest import ROOT, CASES, DeckFailed, run_deck

BENCH = ROOT / "benches" / "r2r_sum.sp"
LEAVES = (1136, 2087, 2500, 2995)


@pytest.fixture
def bench(tmp_path):
    def run(values=None, replace=()):
        text = BENCH.read_text()
        text = text.replace("benches/isum.inc", str(ROOT / "benches" / "isum.inc"))
        lines = text.splitlines()
        lines.insert(1, f".include {CASES / 'isum_leaves.inc'}")
        text = "\n".join(lines) + "\n"
        for runit in LEAVES:
            text = text.replace(f" r2r_{runit}\n", f" known runit={runit} {(values or {}).get(runit, '')}\n")
        for old, new in replace:
            assert old in text, f"{old!r} is not in the bench"
            text = text.replace(old, new)
        return run_deck(text, tmp_path)
    return run


def test_known_leaves_read_no_error(bench):
    figures = bench()
    assert figures["isum_err_pct"] == pytest.approx(0, abs=1e-6)
    for runit in LEAVES:
        for code in (127, 255):
            assert figures[f"isum_err_{runit}_{code}_pct"] == pytest.approx(0, abs=1e-6)


def test_half_conductance_reads_minus_fifty(bench):
    figures = bench({2500: "scale=0.5"})
    assert figures["isum_err_pct"] == pytest.approx(-50, abs=1e-6)
    assert figures["isum_err_1136_255_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("values, worst", [
    ({1136: "scale=1.2", 2995: "scale=0.7"}, -30),
    ({1136: "scale=0.7", 2995: "scale=1.2"}, -30),
    ({1136: "scale=1.3", 2995: "scale=0.8"}, 30),
    ({1136: "scale=0.8", 2995: "scale=1.3"}, 30),
])
def test_worst_error_of_either_sign_and_order(bench, values, worst):
    assert bench(values)["isum_err_pct"] == pytest.approx(worst, abs=1e-6)


def test_codes_reach_the_msb(bench):
    figures = bench({2087: "msb=0"})
    assert figures["isum_err_2087_127_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["isum_err_2087_255_pct"] == pytest.approx(-50, abs=1e-6)
    assert figures["isum_err_pct"] == pytest.approx(-50, abs=1e-6)


def test_crossed_inputs_fail(bench):
    with pytest.raises(DeckFailed, match="no summing-node current"):
        bench(replace=[("x2995 inp inn ", "x2995 inn inp ")])


def test_missing_leaf_source_fails(bench):
    with pytest.raises(DeckFailed):
        bench(replace=[("vsn2087 sn2087 0 dc {vdd/2}\n", "")])


def test_deck_without_leaves_fails(bench):
    with pytest.raises(DeckFailed, match="no leaves"):
        bench(replace=[("set leaves = ( 1136 2087 2500 2995 )\n", "")])
