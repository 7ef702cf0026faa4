# Study benches and the static-current cross-check
import re

import pytest

from char import setup
from char.run import Pool
from conftest import ROOT
from study.benches import static_check

CASES = ROOT / "tests" / "cases" / "benches"
SWING = ROOT / "study" / "benches" / "lsup_swing.sp"
TYPICAL = setup.Corner("typ_1p20V_25C", "tt", 1.2, 25.0, 0.5)


# Static-current comparison
@pytest.mark.parametrize("bench,operating", [(100.0, 102.9), (102.9, 100.0)])
def test_compare_inside_tolerance_in_both_orders(bench, operating):
    values = {"high_na": bench, "low_na": 1.0}
    assert static_check.compare(values, {"high_na": operating, "low_na": 1.0}) == []


@pytest.mark.parametrize("bench,operating", [(100.0, 103.2), (103.2, 100.0)])
def test_compare_just_past_tolerance_in_both_orders(bench, operating):
    faults = static_check.compare({"high_na": bench, "low_na": 1.0}, {"high_na": operating, "low_na": 1.0})
    print(faults)
    assert len(faults) == 1 and faults[0].startswith("high_na")


def test_compare_catches_swapped_figures():
    faults = static_check.compare({"high_na": 300.0, "low_na": 0.3}, {"high_na": 0.3, "low_na": 300.0})
    assert len(faults) == 2


@pytest.mark.parametrize("text,message", [
    ("high_na = 1.0\n", "printed no low_na"),
    ("high_na = 1.0\nlow_na = 2.0\nlow_na = 2.0\n", "printed twice"),
    ("high_na = 1.0\nlow_na = nan\n", "printed no low_na"),
    ("", "printed no high_na, low_na"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(static_check.CheckError, match=message):
        static_check.figures(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(static_check.CheckError, match="no netlist"):
        static_check.check(tmp_path / "stl_none.spice", TYPICAL, 0.5, folder=tmp_path)


def test_bench_without_title_fails(tmp_path):
    bench = tmp_path / "untitled.sp"
    bench.write_text("VDD vdd 0 1.2\n.end\n")
    with pytest.raises(static_check.CheckError, match="title"):
        run = static_check.Run.local(TYPICAL, tmp_path, [CASES / "stl_static_standin.spice"], {"vin": "0.5"})
        static_check.bench_deck(run, bench)


def test_static_bench_against_hand_calculation(tmp_path):
    """1.2 V over 1.2 Mohm is 1000 nA, and A at 0.5 V adds 500 nA; A at 0 adds nothing."""
    bench, operating, faults = static_check.check(CASES / "stl_static_standin.spice", TYPICAL, 0.5, folder=tmp_path)
    print("bench", bench, "operating point", operating)
    assert bench["high_na"] == pytest.approx(1500, rel=1e-3)
    assert bench["low_na"] == pytest.approx(1000, rel=1e-3)
    assert faults == []


# Full-swing bench: its worst load and time, and its delay, on outputs drawn by hand
def swing_run(tmp_path, light, heavy):
    """Run lsup_swing with both cells replaced by sources that follow the given PWL points."""
    text = SWING.read_text()
    text = re.sub(r"^XLIGHT .*$", f"VYLIGHT ylight 0 PWL({light})", text, flags=re.M)
    text = re.sub(r"^XHEAVY .*$", f"VYHEAVY yheavy 0 PWL({heavy})", text, flags=re.M)
    lines = text.splitlines()
    deck = "\n".join(lines[:1] + [".param vdd=1.2 vin=0.5"] + lines[1:]) + "\n"
    output = Pool(1, folder=tmp_path).run("swing", deck, "set num_threads=1\n")
    return {name: float(value) for name, value in
            re.findall(r"^(low_pct|high_pct|delay_ps)\s*=\s*(\S+)", output, re.M)}


def output_wave(low_early, low_end, high_early, high_end, fall_at=2.0, rise_at=23.0):
    """Y of one cell: falls after 1 ns, holds low_early at 16 ns and low_end at 21 ns, then the same high."""
    return (f"0 1.2 {fall_at}n 1.2 {fall_at + 0.2}n 0 15n 0 16n {low_early} 20.9n {low_end} 21.2n {low_end} "
            f"{rise_at}n {low_end} {rise_at + 0.2}n 1.2 35n 1.2 36n {high_early} 40.9n {high_end} 42n {high_end}")


@pytest.mark.parametrize("light_worse", [True, False])
def test_swing_takes_the_worse_load(tmp_path, light_worse):
    worse = output_wave(0.06, 0.01, 1.08, 1.17)
    better = output_wave(0.01, 0.03, 1.17, 1.14)
    figures = swing_run(tmp_path, worse if light_worse else better, better if light_worse else worse)
    print(figures)
    assert figures["low_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["high_pct"] == pytest.approx(90.0, rel=1e-3)


@pytest.mark.parametrize("end_worse", [True, False])
def test_swing_takes_the_worse_time(tmp_path, end_worse):
    levels = (0.01, 0.048, 1.17, 1.116) if end_worse else (0.048, 0.01, 1.116, 1.17)
    figures = swing_run(tmp_path, output_wave(*levels), output_wave(0.0, 0.0, 1.2, 1.2))
    assert figures["low_pct"] == pytest.approx(4.0, rel=1e-3)
    assert figures["high_pct"] == pytest.approx(93.0, rel=1e-3)


def test_swing_delay_against_hand_calculation(tmp_path):
    """A crosses 0.25 V at 1.025 ns and 21.075 ns; the heavy Y crosses 0.6 V at 2.1 ns and 23.1 ns."""
    figures = swing_run(tmp_path, output_wave(0, 0, 1.2, 1.2, 5.0, 25.0), output_wave(0, 0, 1.2, 1.2))
    assert figures["delay_ps"] == pytest.approx((1075 + 2025) / 2, abs=2)
