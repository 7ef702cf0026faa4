# Sizing benches
import math
import re
import sys

import pytest

from conftest import ROOT
from study.sizing import run

CASES = ROOT / "tests" / "cases" / "sizing"
STAND_IN = CASES / "stl_sizing_inv.cdl"
VDD = 1.2
VIN = 0.5
PULL_UP, PULL_DOWN, OWN_LOAD = 20e3, 10e3, 10e-15
SUPPLY_LEAK, INPUT_LEAK = 120e3, 100e3


def settled(**changes):
    values = {}
    for load in run.LOADS:
        values.update({f"ylow{load}": 0.0, f"ylowq{load}": 0.0, f"yhigh{load}": VDD, f"yhighq{load}": VDD,
                       f"tphl{load}": 1e-9, f"tplh{load}": 2e-9})
    values.update(changes)
    return values


# Y of the stand-in, which switches when A passes 0.25 V halfway up each input edge
def stand_in_level(time, load):
    capacitance = OWN_LOAD + load * 1e-15
    switches = [run.START + index * run.HOLD + run.EDGE / 2 for index in range(4)]
    level, since, falling = VDD, 0.0, False
    for switch in switches + [math.inf]:
        until = min(time, switch)
        if falling:
            level *= math.exp(-(until - since) / (PULL_DOWN * capacitance))
        else:
            level = VDD - (VDD - level) * math.exp(-(until - since) / (PULL_UP * capacitance))
        if time <= switch:
            return level
        since, falling = switch, not falling


def fake_ngspice(tmp_path, monkeypatch, body):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(body)
    monkeypatch.setattr(run, "NGSPICE", [sys.executable, str(script)])


# Full-swing band
@pytest.mark.parametrize("load", run.LOADS)
@pytest.mark.parametrize("name,limit,inside", [("ylow", 0.12, -1), ("ylowq", 0.12, -1),
                                               ("yhigh", 1.08, 1), ("yhighq", 1.08, 1)])
@pytest.mark.parametrize("offset,works", [(1e-3, True), (-1e-3, False)])
def test_full_swing_band_at_both_rails(load, name, limit, inside, offset, works):
    value = limit + inside * offset
    result = run.judge(settled(**{f"{name}{load}": value}), VDD)
    print(f"{name}{load} = {value:.3f} V: works {result['works']}")
    assert result["works"] is works
    assert (f"delay{load}" in result) is works
    other = run.LOADS[1 - run.LOADS.index(load)]
    assert result[f"delay{other}"] == pytest.approx(1.5e-9)


def test_missing_level_fails():
    values = settled()
    del values["ylowq950"]
    with pytest.raises(run.RunError, match="ylowq950"):
        run.judge(values, VDD)


@pytest.mark.parametrize("edge", ["tphl", "tplh"])
@pytest.mark.parametrize("offset,kept", [(-1e-12, True), (1e-12, False)])
def test_crossing_must_fall_inside_the_hold(edge, offset, kept):
    result = run.judge(settled(**{f"{edge}950": run.HOLD + offset}), VDD)
    assert result["works"] is kept
    assert ("delay950" in result) is kept and (f"{edge}950" in result) is kept


def test_unsettled_load_prints_no_delay():
    result = run.judge(settled(ylowq950=0.2, tphl950=18.8e-9), VDD)
    result.update(ivin=-1e-6, izero=-1e-6, energy=43.2e-15)
    row = run.sweep_row("tt_1p20V_25C", 0.4, result).split()
    print(" ".join(row))
    assert row[2] == "no" and row[5] == "1500"
    assert row[6:9] == ["-", "-", "-"]
    assert row[-1] == "43.2"


# Stand-in transient
def test_stand_in_against_hand_calculation(tmp_path):
    result = run.transient("stand_in", STAND_IN, "tt_1p20V_25C", VIN, tmp_path / "transient")
    light = OWN_LOAD + run.LOADS[0] * 1e-15
    fall, end = run.START + 3 * run.HOLD, run.START + 4 * run.HOLD
    expected = {
        "tphl50": math.log(2) * PULL_DOWN * light,
        "tplh50": math.log(2) * PULL_UP * light,
        "ylow950": stand_in_level(fall - 0.1e-9, 950),
        "ylowq950": stand_in_level(fall - run.HOLD / 4, 950),
        "yhigh950": stand_in_level(end - 0.1e-9, 950),
        "yhighq950": stand_in_level(end - run.HOLD / 4, 950),
        "ivin": -(VDD / SUPPLY_LEAK + (VDD - VIN) / INPUT_LEAK),
        "izero": -(VDD / SUPPLY_LEAK + VDD / INPUT_LEAK),
    }
    for name, value in expected.items():
        print(f"{name}: {result[name]:.4g} against {value:.4g}")
        assert result[name] == pytest.approx(value, rel=0.01)
    assert result["delay50"] == pytest.approx((expected["tphl50"] + expected["tplh50"]) / 2, rel=0.01)

    # The rising output draws C V2 from VDD and the falling one nothing, so the mean is half of it.
    print(f"energy: {result['energy'] * 1e15:.2f} fJ against {light * VDD ** 2 / 2 * 1e15:.2f} fJ")
    assert result["energy"] == pytest.approx(light * VDD ** 2 / 2, rel=0.01)

    # The 950 fF output crosses VDD/2 but is still 174 mV up a quarter hold before the end.
    assert result["works"] is False
    assert "delay950" not in result and "tphl950" not in result

    row = run.sweep_row("tt_1p20V_25C", VIN, result).split()
    assert row[2:5] == ["no", "0.0", "1200.0"]
    assert float(row[5]) == pytest.approx(623.8, abs=2)
    assert row[6:9] == ["-", "-", "-"]
    assert float(row[9]) == pytest.approx(17000, rel=0.001) and float(row[10]) == pytest.approx(22000, rel=0.001)
    assert float(row[11]) == pytest.approx(43.2, rel=0.01)


def test_output_current_against_hand_calculation(tmp_path):
    cell, pins, include = run.read_cdl(STAND_IN)
    up, down = run.output_current(cell, pins, VDD, 0.0, VIN, include, tmp_path)
    print(f"pull-up {up * 1e6:.2f} uA, pull-down {down * 1e6:.2f} uA")
    assert up == pytest.approx(VDD / PULL_UP, rel=0.001)
    assert down == pytest.approx(-VDD / PULL_DOWN, rel=0.001)
    assert run.drive_row(cell, up, down).split() == [cell, "60", "120"]


# Lowest working VIN
@pytest.mark.parametrize("threshold", [0.3333, 0.6071])
def test_search_finds_known_threshold(threshold):
    calls = []

    def works(vin, label):
        calls.append((label, vin))
        return vin >= threshold

    found = run.search(works)
    print(f"threshold {threshold} V: lowest {found['lowest']:.3f} V after {len(calls)} runs, {found['note']}")
    assert threshold <= found["lowest"] <= threshold + 0.005
    assert found["note"] == "confirmed"
    labels = dict(calls)
    assert labels["above"] == pytest.approx(found["lowest"] + 0.010)
    assert labels["below"] == pytest.approx(found["lowest"] - 0.010)
    assert len(calls) <= 14


@pytest.mark.parametrize("odd", ["above", "below"])
def test_search_flags_a_failed_confirmation(odd):
    def works(vin, label):
        return (vin >= 0.45) != (label == odd)

    found = run.search(works)
    assert found["lowest"] == pytest.approx(0.45, abs=0.005)
    assert found["note"] == "not monotonic near the edge"


def test_search_bounds():
    assert run.search(lambda vin, label: False) == {"lowest": None, "note": "fails at 1.000 V"}
    assert run.search(lambda vin, label: True)["lowest"] == 0.20


def test_mismatch_spread_in_both_orders(tmp_path):
    form = "stand_in"
    for order in ([0.476, 0.468], [0.468, 0.476]):
        sweeps, lowest = {}, {}
        for name in run.MISMATCH_CORNERS:
            for seed, value in enumerate(order, 1):
                sweeps[(form, name, seed)] = {"works": seed == 2, "delay950": 3e-9 if seed == 2 else None}
                lowest[(form, name, seed)] = {"lowest": value, "note": "confirmed"}
        found = {"samples": 2, "searched": 2, "sweeps": sweeps, "lowest": lowest}
        lines = run.mismatch_report({form: tmp_path}, found)
        spread = [line.split() for line in lines if line.startswith(form) and " V " in line]
        assert [fields[2:8] for fields in spread] == [["0.468", "V", "0.472", "V", "0.476", "V"]] * 2
        counts = [line.split() for line in lines if line.startswith(form) and " V " not in line]
        assert [fields[2:] for fields in counts] == [["2", "1", "1"]] * 2


# Netlist and output faults
def test_project_cdls_read():
    for path in run.FORMS.values():
        cell, pins, include = run.read_cdl(path)
        cards = [line for line in path.read_text().splitlines() if line.startswith("M")]
        lines = include.splitlines()
        print(f"{cell}: {len(cards)} M cards")
        assert pins == run.PINS
        assert lines[0] == f".SUBCKT {cell} A Y VDD VSS" and lines[-1] == f".ENDS {cell}"
        assert lines[1:-1] == ["X" + card for card in cards]


def test_stand_in_cards_go_in_as_written():
    cell, pins, include = run.read_cdl(STAND_IN)
    cards = [line for line in STAND_IN.read_text().splitlines() if not line.startswith("*")]
    assert include.splitlines() == cards[:-1] + [f".ENDS {cell}"]


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(run.RunError, match="missing CDL"):
        run.read_cdl(tmp_path / "stl_none.cdl")


@pytest.mark.parametrize("card,message", [
    ("MN1 Y A VSS sg13_lv_nmos m=1 w=1u l=130n", "device needs four nets and a model"),
    ("MN1 Y A VSS VSS sg13_lv_nmos m=1 w=1u l=", "cannot read value ''"),
    ("MN1 Y A VSS VSS sg13_lv_nmos m=1 w=1.2.3u l=130n", "cannot read value '1.2.3u'"),
    ("MN1 Y A VSS VSS sg13_lv_nmos_none m=1 w=1u l=130n", "unknown model sg13_lv_nmos_none"),
    ("RLOAD Y VSS", "R card needs two nets and a value"),
    ("CY Y VSS 0", "CY has a value out of range"),
    ("BUP VDD Y v(A)/1e4", "B card needs two nets and V= or I="),
    ("BUP VDD Y I=(v(A)/1e4", "unbalanced parentheses"),
    ("QN1 Y A VSS npn", "cannot read 'QN1 Y A VSS npn'"),
    (".ENDX", "cannot read '.ENDX'"),
])
def test_garbled_cdl_line_fails(tmp_path, card, message):
    path = tmp_path / "stl_garbled.cdl"
    path.write_text(f".SUBCKT stl_garbled A Y VDD VSS\n{card}\n.ENDS\n")
    with pytest.raises(run.RunError, match=f"garbled CDL: .*stl_garbled.cdl:2: {re.escape(message)}"):
        run.read_cdl(path)


def test_cut_off_cdl_fails(tmp_path):
    path = tmp_path / "stl_cut.cdl"
    path.write_text(STAND_IN.read_text().replace(".ENDS", ""))
    with pytest.raises(run.RunError, match="no .ENDS"):
        run.read_cdl(path)
    path.write_text("* nothing\n")
    with pytest.raises(run.RunError, match="no .SUBCKT"):
        run.read_cdl(path)


def test_parse_reads_values_and_failures():
    text = ("ylow50              =  1.300981e-09\n"
            " meas tran tphl50 trig v(a) val=0.25 rise=1 td=4.05e-08 targ v(y50) val=0.54 fall=1 failed!\n"
            "tplh50              =  1.858518e-09 targ=  6.288352e-08 trig=  6.102500e-08\n"
            f"{run.END_MARK}\n"
            "Error: measure  tphl50  trig(TARG) : out of interval\n")
    assert run.parse(text, ["ylow50"], ["tphl50", "tplh50"]) == {"ylow50": 1.300981e-09, "tplh50": 1.858518e-09}


@pytest.mark.parametrize("text,message", [
    ("ylow50 = 1.2.3\n", "garbled"),
    ("ylow50 = nan\n", "garbled"),
    ("ylow50 = 1e-3 targ=\n", "garbled"),
    ("ylow50 = 1e-3\nylow50 = 2e-3\n", "twice"),
    ("tphl50 = 1e-9\n", "no value for ylow50"),
    ("ylow50 = 1e-3\n", "neither value nor failure for tphl50"),
    (" meas tran ylow50 find v(y50) at=6.09e-08 failed!\ntphl50 = 1e-9\n", "ylow50 failed"),
    ("Error on line 4 or its substitute:\nylow50 = 1e-3\ntphl50 = 1e-9\n", "ngspice error"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(run.RunError, match=message):
        run.parse(text + f"{run.END_MARK}\n", ["ylow50"], ["tphl50"])


def test_truncated_output_fails():
    with pytest.raises(run.RunError, match="ends before the end mark"):
        run.parse("ylow50 = 1e-3\ntphl50 = 1e-9\n", ["ylow50"], ["tphl50"])


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(run.RunError, match="unknown model sg13_lv_nmos_none"):
        run.transient("bad_model", CASES / "stl_sizing_badmodel.cdl", "tt_1p20V_25C", VIN, tmp_path)
    with pytest.raises(run.RunError, match="exited with code 1"):
        run.transient("no_subcircuit", CASES / "stl_sizing_nosubckt.cdl", "tt_1p20V_25C", VIN, tmp_path)
    assert "unknown subckt" in (tmp_path / "ngspice.log").read_text()


@pytest.mark.parametrize("body,message", [
    ("import time\ntime.sleep(30)\n", "timed out"),
    ("import sys\nsys.exit(3)\n", "exited with code 3"),
    ("print('ylow50 = 1e-3')\n", "ends before the end mark"),
])
def test_stuck_or_broken_simulator_fails(tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    monkeypatch.setattr(run, "TIMEOUT", 1)
    with pytest.raises(run.RunError, match=message):
        run.transient("stand_in", STAND_IN, "tt_1p20V_25C", VIN, tmp_path / "case")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "NGSPICE", [str(tmp_path / "ngspice")])
    with pytest.raises(run.RunError, match="cannot start"):
        run.transient("stand_in", STAND_IN, "tt_1p20V_25C", VIN, tmp_path / "case")
    with pytest.raises(SystemExit, match="not on PATH"):
        run.main(["--cdl", f"stand_in={STAND_IN}", "--only", "stand_in", "--output", str(tmp_path / "out.txt")])


def test_command_fails_loudly(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "import sys\nsys.exit(1)\n")
    monkeypatch.setattr(run, "BUILD", tmp_path / "build")
    output = tmp_path / "results.txt"
    with pytest.raises(SystemExit, match="sizing run failed: ngspice exited with code 1"):
        run.main(["--cdl", f"stand_in={STAND_IN}", "--only", "stand_in", "--no-bisect", "--output", str(output)])
    with pytest.raises(SystemExit, match="missing CDL"):
        run.main(["--cdl", f"stand_in={tmp_path / 'none.cdl'}", "--only", "stand_in", "--output", str(output)])
    assert not output.exists()


# Extracted netlists
def test_extracted_netlist_goes_in_as_it_is(tmp_path):
    path = tmp_path / "stl_cut.spice"
    path.write_text(".subckt stl_cut A Y VDD VSS\nCw0 1 21 1.0332e-16\n.ends\n")
    cell, pins, text = run.read_form(path)
    assert (cell, pins) == ("stl_cut", ["A", "Y", "VDD", "VSS"])
    assert "1.0332e-16" in text


@pytest.mark.parametrize("text,message", [
    (".subckt a A Y VDD VSS\n.ends\n.subckt b A Y VDD VSS\n.ends\n", "exactly one"),
    ("Cw0 1 21 1f\n", "exactly one"),
    (".subckt a A Y VDD VSS\nCw0 1 21 1f\n", "no .ends"),
    (".subckt a\n.ends\n", "exactly one"),
])
def test_garbled_extracted_netlist_fails(tmp_path, text, message):
    path = tmp_path / "stl_bad.spice"
    path.write_text(text)
    with pytest.raises(run.RunError, match=message):
        run.read_form(path)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(run.RunError, match="missing netlist"):
        run.read_form(tmp_path / "stl_none.spice")


# Latch forms: the hold verdict and the form reader
from study.sizing import latch  # noqa: E402


@pytest.mark.parametrize("level,rising,kept", [
    (0.119, True, True), (0.121, True, False), (-0.121, True, False),
    (1.081, False, True), (1.079, False, False),
])
def test_latch_hold_verdict_at_the_band(level, rising, kept):
    """10 % of 1.2 V: a rising D is held below 0.12 V, a falling one above 1.08 V."""
    assert latch.kept(f"q_end = {level}\nhold deck end\n", VDD, rising) is kept


@pytest.mark.parametrize("text,message", [
    ("q_end = 0.0\n", "ends before"),
    ("hold deck end\n", "printed no q_end"),
    ("q_end = 0.0\nq_end = 0.1\nhold deck end\n", "printed twice"),
])
def test_latch_hold_missing_or_garbled_output_fails(text, message):
    with pytest.raises(latch.BenchError, match=message):
        latch.kept(text, VDD, True)


def test_latch_form_needs_its_pins(tmp_path):
    with pytest.raises(latch.FormError, match="not D EN Q VDD VSS"):
        latch.netlist("shifter", ROOT / "cells" / "stl_lsup_x1" / "stl_lsup_x1.cdl", tmp_path)


def test_latch_form_needs_its_file(tmp_path):
    with pytest.raises(latch.FormError, match="cannot read"):
        latch.netlist("none", tmp_path / "stl_none.cdl", tmp_path)


def test_latch_forms_take_the_cell_name(tmp_path):
    text = latch.netlist("d1", latch.FORMS["d1"], tmp_path).read_text()
    assert text.startswith(".SUBCKT stl_lslat_x1 D EN Q VDD VSS") and text.count("sg13_lv_") == 24


# Latch timing at both ends of the swing range
from types import SimpleNamespace  # noqa: E402

from study.sizing import latch_timing  # noqa: E402


def test_latch_timing_runs_every_corner_at_both_swings():
    found = latch_timing.corners()
    print([(corner.name, corner.vin) for corner in found])
    assert len(found) == 12
    assert {corner.vin for corner in found} == {0.5, 1.0}


def test_latch_timing_takes_the_first_entries():
    table = [[1.0, 2.0], [3.0, 4.0]]
    arcs = [SimpleNamespace(related="D", tables={"cell_rise": table, "cell_fall": [[5.0]]}),
            SimpleNamespace(related="EN", tables={"cell_rise": [[6.0]], "cell_fall": [[7.0]]})]
    result = SimpleNamespace(arcs=arcs, constraints={("hold", "rise"): [[8.0, 9.0]]}, pulse=[0.4, 0.5])
    row = latch_timing.first_entries(result)
    assert row == {"D_rise": 1.0, "D_fall": 5.0, "EN_rise": 6.0, "EN_fall": 7.0, "hold_rise": 8.0, "pulse": 0.4}


def test_latch_timing_needs_its_netlist(tmp_path, capsys):
    assert latch_timing.main(["--netlist", str(tmp_path / "stl_none.spice"), "--output", str(tmp_path / "out.txt")]) == 1
    assert "no netlist" in capsys.readouterr().out


def test_latch_timing_report_names_a_failed_corner():
    text = latch_timing.report([(("slow_1p08V_m40C", 1.0), {"error": "setup fall: no boundary"})])
    assert "slow_1p08V_m40C  VIN 1.0 V  no figures: setup fall: no boundary" in text
