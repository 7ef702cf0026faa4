# BL capacitance check of stl_rfbit_x1
import pytest

from char import setup
from conftest import ROOT
from stilra import cdl
from study.benches import bl_check

CASES = ROOT / "tests" / "cases" / "bl_check"
CDL = ROOT / "cells" / "stl_rfbit_x1" / "stl_rfbit_x1.cdl"
EVEN = {0: {"rise": 1e-15, "fall": 1e-15}, 1: {"rise": 1e-15, "fall": 1e-15}}

# Drain junction of the kit's devices at zero bias, from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/
# sg13g2_moslv_parm.lib, models sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp: cjorbot in F/m2, cjorsti and
# cjorgat in F/m. The mos_tt section of cornerMOSlv.lib scales each by 1.
JUNCTION = {
    "nmos": {"cjorbot": 0.97636e-3, "cjorsti": 2.5279e-11, "cjorgat": 3e-11},
    "pmos": {"cjorbot": 0.86306e-3, "cjorsti": 3.1915e-11, "cjorgat": 2.7474e-11},
}

# A CDL device gives no ad or pd, so sg13g2_moslv_mod.lib takes ad = w * z1 and pd = 2 * (w + z1) for one
# finger, with z1 = 0.34 um. swjuncap = 3 in the parm file makes PSP put pd - w along STI and w along the gate.
Z1 = 0.34e-6

# Gate overlap and fringe of the same models with pre_layout = 1: epsroxo 3.9 over toxovo times lov, and cfrw
# per um of width. The junction alone is about half of BL's charge, so the hand figure carries these too.
EPSILON_OXIDE = 3.9 * 8.854e-12
OVERLAP = {
    "nmos": {"toxovo": 2.2404e-9, "lov": 2.9423e-8, "cfrw": 2e-16},
    "pmos": {"toxovo": 1.9704e-9, "lov": 2.5254e-8, "cfrw": 1e-16},
}


def drain_junction(device):
    width = device.width * 1e-6
    kit = JUNCTION[device.kind]
    area, perimeter = width * Z1, 2 * (width + Z1)
    return kit["cjorbot"] * area + kit["cjorsti"] * (perimeter - width) + kit["cjorgat"] * width


def overlap_and_fringe(device):
    width = device.width * 1e-6
    kit = OVERLAP[device.kind]
    return EPSILON_OXIDE / kit["toxovo"] * kit["lov"] * width + kit["cfrw"] * width / 1e-6


# Liberty limits of 1.35 both ways, against a 1 fF bench
@pytest.mark.parametrize("case,faults", [
    ("inside_high", []), ("past_high", ["capacitance", "rise_capacitance", "fall_capacitance"]),
    ("inside_low", []), ("past_low", ["capacitance", "rise_capacitance", "fall_capacitance"]),
    ("past_rise", ["rise_capacitance"]), ("past_fall_low", ["fall_capacitance"]), ("capacitance_only", []),
])
def test_liberty_against_its_limits(case, faults):
    corner, liberty = bl_check.liberty_figures(CASES / f"{case}.lib")
    rows, found = bl_check.compare(liberty, EVEN)
    print(rows, found)
    assert corner.name == "typ_1p20V_25C"
    assert [fault.split(": ")[1].split()[0] for fault in found] == faults
    assert all(fault.startswith(bl_check.FAILURE) for fault in found)


@pytest.mark.parametrize("liberty,first,second", [
    (1.36e-15, 1.00e-15, 1.02e-15), (1.36e-15, 1.02e-15, 1.00e-15),
    (0.75e-15, 1.00e-15, 1.02e-15), (0.75e-15, 1.02e-15, 1.00e-15),
])
def test_compare_takes_the_worse_stored_value(liberty, first, second):
    """1.36 / 1.02 and 1.00 / 0.75 pass, so only the stored value that is worse fails."""
    bench = {0: {"rise": first, "fall": first}, 1: {"rise": second, "fall": second}}
    rows, faults = bl_check.compare({"capacitance": liberty}, bench)
    print(rows, faults)
    assert len(faults) == 1
    assert rows["capacitance"][1] == pytest.approx(1.00e-15 if liberty > 1e-15 else 1.02e-15)


def test_compare_averages_the_edges_for_capacitance():
    """Rise 0.8 fF and fall 1.2 fF average to 1 fF, which 1.3 fF passes; rise_capacitance 1.3 fF fails."""
    bench = {stored: {"rise": 0.8e-15, "fall": 1.2e-15} for stored in (0, 1)}
    _, faults = bl_check.compare({"capacitance": 1.3e-15, "rise_capacitance": 1.3e-15}, bench)
    assert len(faults) == 1 and "rise_capacitance" in faults[0]


@pytest.mark.parametrize("case,message", [
    ("no_capacitance", "no capacitance"),
    ("no_pin", "0 pin BL"),
    ("no_cell", "0 cell stl_rfbit_x1"),
    ("two_corners", "more than one corner"),
    ("wrong_voltage", "voltage 1.08"),
    ("unknown_corner", "has no corner typ_9p99V_25C"),
    ("stl_none", "no Liberty file"),
])
def test_unusable_liberty_fails(case, message):
    with pytest.raises(bl_check.CheckError, match=message):
        bl_check.liberty_figures(CASES / f"{case}.lib")


def test_missing_liberty_fails_before_any_run(tmp_path, capsys):
    code = bl_check.main([str(CASES / "stl_rfbit_nokit.spice"), "--lib", str(CASES / "schematic_typ.lib"),
                          "--lib", str(tmp_path / "stl_none.lib"), "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert "FAIL no Liberty file" in output and output.rstrip().endswith("bl check failed")
    assert not list(tmp_path.glob("*/bl_cap.sp"))


# Bench output
def test_bench_output_of_a_run():
    found = bl_check.capacitances((CASES / "bench_typ.log").read_text(), 1.2)
    assert found[0]["rise"] == pytest.approx(1.81698e-15 / 1.2)
    assert found[1]["fall"] == pytest.approx(1.82017e-15 / 1.2)


@pytest.mark.parametrize("change,message", [
    (lambda text: text.split("No. of Data Rows")[0], "printed no charge_rise_0"),
    (lambda text: text.replace("charge_fall_1 ", "charge_fall_0 "), "printed twice"),
    (lambda text: text.replace("-1.81698e-15", "1.81698e-15"), "wrong sign"),
    (lambda text: text.replace("from=  3.00000e-09", "from=  2.00000e-09", 1), "charge_rise_0 is taken from 2"),
])
def test_garbled_bench_output_fails(change, message):
    with pytest.raises(bl_check.CheckError, match=message):
        bl_check.capacitances(change((CASES / "bench_typ.log").read_text()), 1.2)


def test_run_that_stops_early_fails():
    """ngspice cuts the rising window short and prints a falling charge of 0 from nan when the run ends at
    7 ns."""
    with pytest.raises(bl_check.CheckError, match="charge_rise_0 is taken from 3.00000e-09 to 7.00000e-09"):
        bl_check.capacitances((CASES / "bench_stopped_early.log").read_text(), 1.2)


@pytest.mark.parametrize("text,message", [
    (".subckt stl_rfbit_x1 D GN RE VDD VSS\n.ends\n", "the bench needs"),
    (".subckt stl_other D GN RE BL VDD VSS\n.ends\n", "holds 0 .subckt"),
])
def test_netlist_without_the_cell_fails(tmp_path, text, message):
    path = tmp_path / "stl_rfbit_x1.spice"
    path.write_text(text)
    with pytest.raises(bl_check.CheckError, match=message):
        bl_check.measure(path, setup.corner("typ_1p20V_25C"), tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bl_check.CheckError, match="no netlist"):
        bl_check.measure(tmp_path / "stl_none.spice", setup.corner("typ_1p20V_25C"), tmp_path)


def test_ngspice_failure_fails(tmp_path):
    with pytest.raises(bl_check.CheckError, match="ngspice failed"):
        bl_check.measure(CASES / "stl_rfbit_nokit.spice", setup.corner("typ_1p20V_25C"), tmp_path)


# Runs on the schematic
def test_schematic_bench_against_hand_calculation(tmp_path):
    circuit = cdl.read(CDL, "stl_rfbit_x1")
    drivers = [circuit.device(name) for name in ("MPT2", "MNT2")]
    assert all(device.drain == "BL" and device.fingers == 1 for device in drivers)
    junction = sum(drain_junction(device) for device in drivers)
    hand = junction + sum(overlap_and_fringe(device) for device in drivers)

    netlist = bl_check.schematic_netlist(CDL, tmp_path / "schematic")
    bench = bl_check.measure(netlist, setup.corner("typ_1p20V_25C"), tmp_path)
    print(f"junction {junction * 1e15:.4g} fF, with overlap and fringe {hand * 1e15:.4g} fF, bench {bench}")

    # Both hand terms are their largest values, at zero bias and with the overlap accumulated, so the bench
    # lies a little below them
    for stored in (0, 1):
        for edge in ("rise", "fall"):
            assert 0.7 <= bench[stored][edge] / hand <= 1.02
    assert bench[0]["rise"] == pytest.approx(bench[1]["rise"], rel=0.01)


def test_check_on_the_schematic(tmp_path, capsys):
    """A Liberty near the bench passes and one taken with the driver on fails on every attribute, from one run."""
    code = bl_check.main([str(CDL), "--lib", str(CASES / "schematic_typ.lib"), "--lib",
                          str(CASES / "driver_on_typ.lib"), "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert code == 1
    assert len(failures) == 3 and all("driver_on_typ.lib" in line for line in failures)
    assert all(bl_check.FAILURE in line for line in failures)
    assert output.count("bench with RE at 0") == 1 and len(list(tmp_path.glob("*/bl_cap.sp"))) == 1
