# Study benches, report, checks and plots
import csv
import math
import sys

import pytest

from char import libparse, setup
from conftest import ROOT

sys.path.insert(0, str(ROOT / "study" / "benches"))
import bench  # noqa: E402
import lowest_vin  # noqa: E402
from study import checks, paper, plots, report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "study"
VALUES = CASES / "values.csv"
TYPICAL = setup.corner("typ_1p20V_25C")
VDD = 1.2
PULL_UP, PULL_DOWN, OWN = 2e3, 1e3, 10e-15


def table(tmp_path, rows, name="values.csv"):
    path = tmp_path / name
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(rows)
    return path


# Reading the tables
def test_read_keys_by_corner_load_swing_and_sample():
    values = report.read([VALUES])
    assert values["study_lsup_delay"][("typ_1p20V_25C", 950, 0.5, None)] == 2173
    assert values["study_lsup_lowest_vin"][("typ_1p20V_25C", None, None, None)] == 0.338
    assert values["study_lsup_edp_samples"][("typ_1p20V_25C", 50, 0.5, 2)] == 62


@pytest.mark.parametrize("rows,message", [
    ([["study_lsup_delay", "typ_1p20V_25C load=50f", "1", "ps", "layout"]], "cannot read where"),
    ([["study_lsup_delay", "typ_1p20V_25C cload=50f vin=0.5", "fast", "ps", "layout"]], "has no number"),
])
def test_garbled_table_fails(tmp_path, rows, message):
    with pytest.raises(report.ReportError, match=message):
        report.read([table(tmp_path, rows)])


def test_missing_or_headless_table_fails(tmp_path):
    with pytest.raises(report.ReportError, match="cannot read"):
        report.read([tmp_path / "none.csv"])
    (tmp_path / "bare.csv").write_text("a,b\n1,2\n")
    with pytest.raises(report.ReportError, match="not a table"):
        report.read([tmp_path / "bare.csv"])


def test_report_needs_study_rows(tmp_path):
    values = report.read([table(tmp_path, [["tap_rail_current", "typ_1p20V_25C", "0", "nA", "layout"]])])
    with pytest.raises(report.ReportError, match="no study row"):
        report.report(values)


# Misses
def test_misses_name_every_corner_and_swing_that_fails():
    found = report.misses(report.read([VALUES]))
    print("\n".join(found))
    assert "stl_lsup_x1, extracted: no full swing from 0.4 V at typ_1p20V_25C, 950 fF" in found
    assert "stl_lsup_x1, extracted: no full swing from 0.4 V at slow_1p08V_m40C, 2 loads from 50 fF to 950 fF" in found
    assert "stl_lsup_x1, extracted: no full swing at slow_1p08V_m40C from any VIN up to 1.0 V" in found
    assert not any("0.5 V" in line for line in found)


def test_report_ends_with_the_misses():
    lines = report.report(report.read([VALUES]))
    assert lines[-4] == "misses (3)" and all(line.startswith("  MISS ") for line in lines[-3:])
    assert "  nearest kit buffer: sg13g2_buf_2" in lines


# Kit buffer by output current, in both orders
def drive(tmp_path, lsup, buf2, buf4):
    rows = [["study_drive_lsup_up", "typ_1p20V_25C", lsup[0], "uA", "layout"],
            ["study_drive_lsup_down", "typ_1p20V_25C", lsup[1], "uA", "layout"],
            ["study_drive_buf1_up", "typ_1p20V_25C", 237, "uA", "layout"],
            ["study_drive_buf1_down", "typ_1p20V_25C", 290, "uA", "layout"],
            ["study_drive_buf2_up", "typ_1p20V_25C", buf2[0], "uA", "layout"],
            ["study_drive_buf2_down", "typ_1p20V_25C", buf2[1], "uA", "layout"],
            ["study_drive_buf4_up", "typ_1p20V_25C", buf4[0], "uA", "layout"],
            ["study_drive_buf4_down", "typ_1p20V_25C", buf4[1], "uA", "layout"]]
    return report.read([table(tmp_path, rows)])


@pytest.mark.parametrize("lsup,nearest", [((478, 569), "buf2"), ((900, 1100), "buf4"), ((250, 300), "buf1")])
def test_nearest_buffer_by_output_current(tmp_path, lsup, nearest):
    assert report.nearest_buffer(drive(tmp_path, lsup, (473, 580), (947, 1160)), "typ_1p20V_25C")[0] == nearest


def test_report_refuses_a_buffer_that_is_not_the_nearest(tmp_path):
    values = drive(tmp_path, (900, 1100), (473, 580), (947, 1160))
    values["study_lsup_switched"] = {("typ_1p20V_25C", 50, 0.5, None): 1}
    with pytest.raises(report.ReportError, match="nearest by output current is sg13g2_buf_4"):
        report.report(values)


def test_missing_drive_current_fails(tmp_path):
    values = drive(tmp_path, (478, 569), (473, 580), (947, 1160))
    del values["study_drive_buf4_down"]
    with pytest.raises(report.ReportError, match="no output current study_drive_buf4_down"):
        report.nearest_buffer(values, "typ_1p20V_25C")


# Mismatch spread
def test_spread_by_hand():
    table_ = report.spread(report.read([VALUES]))
    count, mean, sigma, ratio, least, greatest = table_[("typ_1p20V_25C", 0.5, 50)]
    assert (count, mean, least, greatest) == (3, 60, 58, 62)
    assert sigma == pytest.approx(2.0) and ratio == pytest.approx(2 / 60)


def test_spread_of_one_sample_fails(tmp_path):
    values = report.read([table(tmp_path, [["study_lsup_edp_samples", "typ_1p20V_25C cload=50f vin=0.5 sample 1",
                                            "60", "fJ ns", "layout"]])])
    with pytest.raises(report.ReportError, match="1 sample"):
        report.spread(values)


# Checks against hand calculations
def slope_values(tmp_path, light, heavy):
    return report.read([table(tmp_path, [
        ["study_lsup_energy", "typ_1p20V_25C cload=50f vin=0.5", light, "fJ", "layout"],
        ["study_lsup_energy", "typ_1p20V_25C cload=950f vin=0.5", heavy, "fJ", "layout"]])])


@pytest.mark.parametrize("scale,ok", [(1.029, True), (1.031, False), (0.971, True), (0.969, False), (2.0, False)])
def test_energy_slope_just_inside_and_past_its_tolerance(tmp_path, scale, ok):
    expected = 900 * VDD ** 2 / 2
    values = slope_values(tmp_path, 50.0, 50.0 + scale * expected)
    assert checks.energy_slope(values, "typ_1p20V_25C", 0.5, VDD)[2] is ok


def test_energy_slope_needs_both_loads(tmp_path):
    values = slope_values(tmp_path, 50.0, 700.0)
    del values["study_lsup_energy"][("typ_1p20V_25C", 950, 0.5, None)]
    with pytest.raises(report.ReportError, match="no study_lsup_energy"):
        checks.energy_slope(values, "typ_1p20V_25C", 0.5, VDD)


LIBRARY = """library (x) { cell (stl_lsup_x1) { pin (Y) { internal_power () { related_pin : "A";
  rise_power (e) { index_1 ("0.01, 0.04"); index_2 ("0.04, 0.1"); values ("0.010, 0.020", "0.030, 0.040"); }
  fall_power (e) { index_1 ("0.01, 0.04"); index_2 ("0.04, 0.1"); values ("0.011, 0.021", "0.011, 0.021"); } } } } }
"""


def test_liberty_energy_interpolates_the_load():
    """At 50 fF, a sixth of the way from 40 fF to 100 fF: rise 31.67 fJ, fall 12.67 fJ."""
    library = libparse.parse(LIBRARY)
    assert checks.liberty_energy(library, 1, 0.05) == pytest.approx((31.667 + 12.667) / 2, rel=1e-3)
    with pytest.raises(report.ReportError, match="outside the table"):
        checks.liberty_energy(library, 1, 0.2)


@pytest.mark.parametrize("own,ok", [(22.17 * 1.19, True), (22.17 * 1.21, False), (22.17 * 0.81, True),
                                    (22.17 * 0.79, False)])
def test_own_energy_just_inside_and_past_its_tolerance(tmp_path, own, ok):
    light = own + 50 * VDD ** 2 / 2
    values = slope_values(tmp_path, light, light + 648)
    assert checks.own_energy(values, libparse.parse(LIBRARY), "typ_1p20V_25C", 0.5, VDD)[2] is ok


def test_finer_divides_the_largest_step():
    text = "* t\n.control\ntran 10p 41n 0 0.2n\n.endc\n"
    assert "tran 10p 41n 0 0.02n" in checks.finer(text)
    with pytest.raises(bench.BenchError, match="no 'tran"):
        checks.finer("* t\n.control\ntran 10p 41n\n.endc\n")


# Study deck on a stand-in inverter
@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin")
    deck = (ROOT / "study" / "benches" / "study_lsup.sp").read_text()
    return {load: checks.direct(TYPICAL, CASES / "stl_inverter_standin.spice", 0.5, load, folder / str(load), deck)
            for load in (50, 950)}


@pytest.mark.parametrize("load", [50, 950])
def test_study_deck_against_hand_calculation(standin, load):
    """50 % delays ln 2 R C of each pull, and half of C V2 a transition, with C the stand-in's own and the load."""
    found = standin[load]
    capacitance = OWN + load * 1e-15
    delay = math.log(2) * (PULL_UP + PULL_DOWN) / 2 * capacitance * 1e12
    energy = capacitance * VDD ** 2 / 2 * 1e15
    print(f"{load} fF: delay {found['delay_ps']:.1f} ps against {delay:.1f}, energy {found['energy_fj']:.2f} fJ "
          f"against {energy:.2f}")
    assert found["switched"] == 1
    assert found["delay_ps"] == pytest.approx(delay, rel=0.02)
    assert found["energy_fj"] == pytest.approx(energy, rel=0.02)
    assert found["edp_fj_ns"] == pytest.approx(found["energy_fj"] * found["delay_ps"] / 1000, rel=1e-6)


def test_study_deck_prints_no_delay_where_the_output_does_not_swing(tmp_path):
    deck = (ROOT / "study" / "benches" / "study_lsup.sp").read_text()
    found = checks.direct(TYPICAL, CASES / "stl_inverter_standin.spice", 0.2, 50, tmp_path, deck)
    assert found["switched"] == 0 and found["delay_ps"] == -1 and found["edp_fj_ns"] == -1


# Lowest working swing
def reads(first, second):
    found = {}
    for index in range(len(lowest_vin.LOADS)):
        found.update({f"first_early{index}": first, f"first_end{index}": first,
                      f"second_early{index}": second, f"second_end{index}": second})
    return found


@pytest.mark.parametrize("inverting", [True, False])
@pytest.mark.parametrize("low,high,works", [(0.119, 1.081, True), (0.121, 1.081, False), (0.119, 1.079, False)])
def test_full_swing_band_at_both_rails(inverting, low, high, works):
    found = reads(low, high) if inverting else reads(high, low)
    assert lowest_vin.full_swing(found, VDD, inverting) is works


def test_full_swing_at_every_load():
    found = reads(0.0, 1.2)
    found["second_end1"] = 1.0
    assert lowest_vin.full_swing(found, VDD, True) is False


def test_levels_need_a_complete_run():
    with pytest.raises(bench.BenchError, match="ends before"):
        lowest_vin.levels("first_early0 = 0\n", {"first_early0": 0.0})
    with pytest.raises(bench.BenchError, match="printed no"):
        lowest_vin.levels("swing deck end\n", {"first_early0": 0.0})


def test_figures_printed_twice_fail():
    assert bench.figures("delay_ps = 1.5\nq_rise = -1e-14 from= 1e-09 to= 2e-08\n") == {"delay_ps": 1.5, "q_rise": -1e-14}
    with pytest.raises(bench.BenchError, match="twice"):
        bench.figures("delay_ps = 1\ndelay_ps = 2\n")


def test_command_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert lowest_vin.main(["--cell", "stl_lsup_x1"]) == 1
    assert "signoff runs this bench" in capsys.readouterr().out


def test_lowest_vin_of_the_stand_in(tmp_path):
    """The stand-in switches where A passes 0.25 V, so its lowest working swing lies just above 0.25 V."""
    run = bench.Run.local(TYPICAL, tmp_path, [CASES / "stl_inverter_standin.spice"], {"vin": "0.5"})

    def works(vin, label):
        text = run.simulate(label, lowest_vin.deck(run, "stl_lsup_x1", vin, True))
        return lowest_vin.full_swing(lowest_vin.levels(text, bench.figures(text)), run.vdd, True)

    found = lowest_vin.search(works, low=lowest_vin.LOW, high=lowest_vin.HIGH, resolution=lowest_vin.RESOLUTION,
                              steps=lowest_vin.STEPS)
    print(found)
    assert 0.25 <= found["lowest"] <= 0.26 and found["note"] == "confirmed"


# Paper form
def test_paper_loads():
    assert paper.loads(100) == [f"{load}f" for load in range(50, 951, 100)]
    assert len(paper.loads(50)) == 19


def test_paper_netlist_from_its_cdl(tmp_path):
    text = paper.netlist(tmp_path).read_text()
    assert ".SUBCKT stl_lsup_paper A Y VDD VSS" in text and "XMP1 1 A VDD VDD sg13_lv_pmos" in text


# Plots
def test_plots_from_a_table(tmp_path):
    out = tmp_path / "plots"
    assert plots.main([str(VALUES), "--out", str(out)]) == 0
    names = sorted(path.name for path in out.iterdir())
    print(names)
    assert "lsup_delay.png" in names and "lsup_edp_mismatch_typ_1p20V_25C_vin0.5.png" in names


def test_plots_without_study_rows_fail(tmp_path, capsys):
    path = table(tmp_path, [["tap_rail_current", "typ_1p20V_25C", "0", "nA", "layout"]])
    assert plots.main([str(path), "--out", str(tmp_path / "plots")]) == 1
    assert "no study figure" in capsys.readouterr().out


def test_static_table_keeps_both_states_apart(tmp_path):
    values = report.read([table(tmp_path, [
        ["study_lsup_static_at_vin", "typ_1p20V_25C vin=0.5", "283", "nA", "layout"],
        ["study_lsup_static_at_zero", "typ_1p20V_25C vin=0.5", "0.295", "nA", "layout"],
        ["study_lsup_static_at_vin", "typ_1p20V_25C vin=1.0", "0.25", "nA", "layout"]])])
    lines = report.static_table(values, "lsup")
    print("\n".join(lines))
    assert lines[1].split()[1:] == ["283,", "0.295", "0.25,", "-"]
