# Study benches and the static-current cross-check
import re

import pytest

from char import setup
from char.run import Pool
from conftest import ROOT
from study.benches import lowest_vin, static_check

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


# Latch benches on stand-ins and on outputs drawn by hand
HOLD = ROOT / "study" / "benches" / "lslat_hold.sp"
LATCH_STATIC = ROOT / "study" / "benches" / "lslat_static.sp"


def latch_run(tmp_path, bench, name, replace=None, netlist=None):
    """Run a latch bench at 1.2 V and VIN 0.5 V, with the cell replaced by a source or a stand-in netlist."""
    text = bench.read_text()
    if replace:
        text = re.sub(r"^X1 .*$", replace, text, flags=re.M)
    lines = text.splitlines()
    head = [".param vdd=1.2 vin=0.5"] + ([f".include {netlist}"] if netlist else [])
    deck = "\n".join(lines[:1] + head + lines[1:]) + "\n"
    output = Pool(1, folder=tmp_path).run(name, deck, "set num_threads=1\n")
    return {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", output, re.M)}


def q_wave(high_first, low_first, low_second, high_second):
    """Q of the hold bench: 1 until the capture of 0 at 1105 ns, 0 until the capture of 1 at 3205 ns, with one
    1 ns excursion in each hold."""
    return (f"0 1.2 499n 1.2 500n {high_first} 501n 1.2 1106n 1.2 1106.2n 0 1499n 0 1500n {low_first} 1501n 0 "
            f"2499n 0 2500n {low_second} 2501n 0 3207n 0 3207.2n 1.2 3599n 1.2 3600n {high_second} 3601n 1.2 "
            "4250n 1.2")


@pytest.mark.parametrize("first_worse", [True, False])
def test_hold_takes_the_worse_capture(tmp_path, first_worse):
    levels = (1.08, 0.06, 0.03, 1.14) if first_worse else (1.14, 0.03, 0.06, 1.08)
    figures = latch_run(tmp_path, HOLD, "hold", f"VQ q 0 PWL({q_wave(*levels)})")
    print(figures)
    assert figures["low_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["high_pct"] == pytest.approx(90.0, rel=1e-3)


def test_hold_takes_a_low_below_zero(tmp_path):
    """A low that undershoots counts by its size."""
    figures = latch_run(tmp_path, HOLD, "hold", f"VQ q 0 PWL({q_wave(1.2, -0.072, 0.03, 1.2)})")
    assert figures["low_pct"] == pytest.approx(6.0, rel=1e-3)


def test_hold_capture_against_hand_calculation(tmp_path):
    """EN crosses 0.25 V at 1105.025 ns and 3205.025 ns; Q crosses 0.6 V at 1106.1 ns and 3207.1 ns."""
    figures = latch_run(tmp_path, HOLD, "hold", f"VQ q 0 PWL({q_wave(1.2, 0, 0, 1.2)})")
    assert figures["capture_ps"] == pytest.approx((1075 + 2075) / 2, abs=2)
    assert figures["low_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["high_pct"] == pytest.approx(100, abs=1e-6)


@pytest.mark.parametrize("netlist,closed,open_", [
    ("stl_lslat_standin.spice", 1100.0, 1600.0),
    ("stl_lslat_standin_falling.spice", 1000.0, 1500.0),
])
def test_latch_static_takes_the_worst_state(tmp_path, netlist, closed, open_):
    """1000 nA through R1, 500 nA with EN at 0.5 V, and +100 nA or -100 nA with D at 0.5 V."""
    figures = latch_run(tmp_path, LATCH_STATIC, "static", netlist=CASES / netlist)
    print(figures)
    assert figures["closed_na"] == pytest.approx(closed, rel=1e-3)
    assert figures["open_na"] == pytest.approx(open_, rel=1e-3)


def test_latch_static_check_against_hand_calculation(tmp_path):
    run = static_check.Run.local(TYPICAL, tmp_path, [CASES / "stl_lslat_standin.spice"], {"vin": "0.5"})
    bench, operating = static_check.latch_static(run, 0.5)
    print("bench", bench, "operating point", operating)
    assert bench["open_na"] == pytest.approx(1600, rel=1e-3)
    assert operating["open_na"] == pytest.approx(1600, rel=1e-3)


def test_plain_writes_against_hand_calculation(tmp_path):
    """EN crosses 0.25 V at 105.025 ns and 205.025 ns; Q crosses 0.6 V at 106.1 ns and 207.1 ns."""
    run = static_check.Run.local(TYPICAL, tmp_path, [CASES / "stl_lslat_standin.spice"], {"vin": "0.5"})
    deck = static_check.capture_deck(run, 0.5)
    deck = re.sub(r"^X1 .*$", "VQ q 0 PWL(0 0 106n 0 106.2n 1.2 207n 1.2 207.2n 0)", deck, flags=re.M)
    found = static_check.figures(run.simulate("capture", deck), static_check.CAPTURES)
    assert found["capture_rise_s"] == pytest.approx(1.075e-9, abs=2e-12)
    assert found["capture_fall_s"] == pytest.approx(2.075e-9, abs=2e-12)


def test_latch_check_needs_its_figures():
    with pytest.raises(static_check.CheckError, match="printed no open_at_vin_na"):
        static_check.figures("open_at_zero_na = 1.0\n", static_check.LATCH_STATES)


@pytest.mark.parametrize("captured_zero_end,works", [(0.119, True), (0.121, False), (-0.121, False)])
def test_latch_swing_limit(captured_zero_end, works):
    """Every read within 10 % of its rail at 1.2 V: 0.12 V is the limit of a low."""
    found = {"stored_one_early": 1.2, "stored_one_end": 1.2, "captured_zero_early": 0.0,
             "captured_zero_end": captured_zero_end, "captured_one_early": 1.09, "captured_one_end": 1.2}
    assert lowest_vin.latch_levels("swing deck end", found, 1.2) is works


def test_latch_swing_high_limit():
    found = {"stored_one_early": 1.2, "stored_one_end": 1.2, "captured_zero_early": 0.0,
             "captured_zero_end": 0.0, "captured_one_early": 1.079, "captured_one_end": 1.2}
    assert lowest_vin.latch_levels("swing deck end", found, 1.2) is False


@pytest.mark.parametrize("text,found,message", [
    ("", {}, "ends before"),
    ("swing deck end", {"stored_one_early": 1.2}, "printed no stored_one_end"),
])
def test_latch_swing_missing_reads_fail(text, found, message):
    with pytest.raises(lowest_vin.BenchError, match=message):
        lowest_vin.latch_levels(text, found, 1.2)


# Hold at VIN 1.0 V against a second search
@pytest.mark.parametrize("liberty,second,faults", [
    (5.39, 5.39, 0), (6.19, 5.39, 0), (6.20, 5.39, 1), (5.38, 5.39, 1), (5.39, 6.20, 1),
])
def test_hold_compare_at_its_limits(liberty, second, faults):
    """The Liberty may lie up to 15 % above the second search (5.39 ns gives 6.1985 ns) and never below it."""
    found = static_check.compare_hold(liberty, second)
    print(found)
    assert len(found) == faults


def test_hold_compare_catches_a_swapped_edge():
    """The hold of a falling D is negative, so a swapped edge lies below the second search."""
    assert static_check.compare_hold(-1.13, 5.39)


def test_hold_from_liberty(tmp_path):
    path = tmp_path / "stl_test.lib"
    path.write_text("library (stl_test) {\n  cell (stl_lslat_x1) {\n    hold_rise_at_vin_1v0 : 6.018;\n  }\n}\n")
    assert static_check.liberty_hold(path) == pytest.approx(6.018)


@pytest.mark.parametrize("body,message", [
    ("  cell (stl_lslat_x1) {\n    area : 1;\n  }\n", "no hold_rise_at_vin_1v0"),
    ("  cell (stl_lslat_x1) {\n    hold_rise_at_vin_1v0 : six;\n  }\n", "is 'six'"),
    ("  cell (stl_lslat_x1) {\n", "ends inside"),
])
def test_hold_from_a_garbled_liberty_fails(tmp_path, body, message):
    path = tmp_path / "stl_test.lib"
    path.write_text("library (stl_test) {\n" + body + ("}\n" if body.endswith("}\n") else ""))
    with pytest.raises(static_check.CheckError, match=message):
        static_check.liberty_hold(path)


def test_hold_from_a_missing_liberty_fails(tmp_path):
    with pytest.raises(static_check.CheckError, match="cannot read"):
        static_check.liberty_hold(tmp_path / "stl_none.lib")
