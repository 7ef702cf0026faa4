# Buffer sizing and comparison benches
import pytest

from conftest import ROOT
from study.sizing import buf, buf_compare

CASES = ROOT / "tests" / "cases" / "buf"
VDD = 1.2
BenchError = buf.BenchError
BufError = buf.BufError

RECORDED = {
    "chain": buf.DELAY_FIGURES,
    "drive": buf.DRIVE_FIGURES,
    "load_2400f": buf_compare.LOAD_FIGURES,
}

# Hand RC band: a factor of 2 either way falls outside it
HAND_LOW, HAND_HIGH = 0.8, 1.5


def recorded(deck):
    return (CASES / f"typ_{deck}.out").read_text()


# Recorded output
@pytest.mark.parametrize("deck", sorted(RECORDED))
def test_recorded_output_gives_every_figure(deck):
    found = buf.measured(recorded(deck), RECORDED[deck])
    print(f"{deck}: {len(found)} figures")
    assert set(found) == set(RECORDED[deck])


@pytest.mark.parametrize("deck", sorted(RECORDED))
def test_output_cut_before_the_end_fails(deck):
    text = recorded(deck).replace(buf.END_MARK, "")
    with pytest.raises(BenchError, match="ends before"):
        buf.measured(text, RECORDED[deck])


def test_missing_figure_fails():
    text = "\n".join(line for line in recorded("drive").splitlines() if not line.startswith("kit_down"))
    with pytest.raises(BenchError, match="kit_down"):
        buf.measured(text, buf.DRIVE_FIGURES)


def test_garbled_figure_fails():
    text = recorded("chain").replace("fall                =  ", "fall                =  x")
    assert text != recorded("chain")
    with pytest.raises(BenchError, match="fall"):
        buf.measured(text, buf.DELAY_FIGURES)


def test_failed_measure_fails():
    text = "\n".join("rise_s = failed" if line.startswith("rise_s ") else line
                     for line in recorded("load_2400f").splitlines())
    with pytest.raises(BenchError, match="rise_s"):
        buf.measured(text, buf_compare.LOAD_FIGURES)


def test_empty_output_fails():
    with pytest.raises(BenchError):
        buf.measured("", buf.DRIVE_FIGURES)


def test_figure_printed_twice_fails():
    text = recorded("drive").replace(buf.END_MARK, f"stl_up = 1e-3\n{buf.END_MARK}")
    with pytest.raises(BenchError, match="twice"):
        buf.measured(text, buf.DRIVE_FIGURES)


def test_driver_without_current_fails():
    found = buf.measured(recorded("drive"), buf.DRIVE_FIGURES)
    found["stl_down"] = 0.0
    with pytest.raises(BenchError, match="stl_down"):
        buf.drive_mismatch(found)


# Least-delay pick
@pytest.mark.parametrize("worst,chosen", [
    ({1.0: 110e-12, 2.0: 100e-12}, 2.0),
    ({1.0: 100e-12, 2.0: 110e-12}, 1.0),
    ({2.0: 100e-12, 1.0: 110e-12}, 2.0),
    ({2.0: 110e-12, 1.0: 100e-12}, 1.0),
])
def test_least_delay_in_both_orders(worst, chosen):
    assert buf.least_delay(worst) == chosen


@pytest.mark.parametrize("smaller,chosen", [(101.9e-12, 1.0), (102.1e-12, 2.0)])
def test_smaller_width_wins_within_the_tie(smaller, chosen):
    found = buf.least_delay({1.0: smaller, 2.0: 100e-12})
    print(f"{smaller * 1e12:.1f} ps against 100 ps: {found} um")
    assert found == chosen


def test_no_delay_fails():
    with pytest.raises(BufError):
        buf.least_delay({})


# Hand RC estimate
@pytest.mark.parametrize("edge,current", [("rise_s", "stl_up"), ("fall_s", "stl_down"),
                                          ("rise_k", "kit_up"), ("fall_k", "kit_down")])
def test_delay_near_hand_rc(edge, current):
    drive = buf.measured(recorded("drive"), buf.DRIVE_FIGURES)
    delay = buf.measured(recorded("load_2400f"), buf_compare.LOAD_FIGURES)[edge]
    hand = buf.hand_delay(VDD, drive[current], 2.4e-12)
    print(f"{edge}: {delay * 1e12:.1f} ps against {hand * 1e12:.1f} ps by hand")
    assert HAND_LOW < delay / hand < HAND_HIGH
    assert not HAND_LOW < delay / (2 * hand) < HAND_HIGH
    assert not HAND_LOW < delay / (hand / 2) < HAND_HIGH


def test_hand_rc_without_current_fails():
    with pytest.raises(BufError):
        buf.hand_delay(VDD, 0.0, 1e-12)


# Energy and input charge
def test_recorded_energy_and_input():
    found = buf.measured(recorded("load_2400f"), buf_compare.LOAD_FIGURES)
    for side in buf_compare.SIDES:
        energy = buf_compare.energy(found, side, VDD)
        capacitance = buf_compare.input_capacitance(found, side, VDD)
        print(f"{side}: {energy * 1e15:.1f} fJ, {capacitance * 1e15:.2f} fF")
        assert 2.4e-12 * VDD ** 2 / 2 < energy < 2.4e-12 * VDD ** 2
        assert 1e-15 < capacitance < 20e-15


# Input stage sizes
@pytest.mark.parametrize("p_width,sizes", [
    (1.0, [(1.0, 1), (0.66, 1)]),
    (1.49, [(1.49, 1), (0.99, 1)]),
    (1.6, [(1.6, 1), (1.06, 1)]),
    (1.61, [(1.61, 2), (1.07, 1)]),
    (2.98, [(2.98, 2), (1.97, 2)]),
])
def test_input_sizes(p_width, sizes):
    assert buf.input_sizes(p_width) == sizes


def test_sized_netlist_sets_only_the_input_stage():
    text = buf.buffer_text(p_width=2.98)
    print(text)
    assert "XMP0 net1 A VDD VDD sg13_lv_pmos m=1 w=2.98u l=130.00n ng=2" in text
    assert "XMN0 net1 A VSS VSS sg13_lv_nmos m=1 w=1.97u l=130.00n ng=2" in text
    assert "ng=6" in text


# Loads and areas from their sources
def test_word_line_load():
    pins, wire, total = buf.word_line()
    print(f"pins {pins * 1e15:.2f} fF, wire {wire * 1e15:.2f} fF")
    assert pins == pytest.approx(8 * 4.08413e-15)
    assert wire == pytest.approx(56.08 * 0.169121e-15)
    assert total == pytest.approx(pins + wire)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BufError, match="cannot read"):
        buf.gn_capacitance(tmp_path / "none.lib")


def test_liberty_without_pin_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text("library (x) {\n  capacitive_load_unit (1, pf);\n  cell (stl_rfbit_x1) {\n    pin (D) {\n"
                    "      capacitance : 0.002;\n    }\n  }\n}\n")
    with pytest.raises(BufError, match="GN"):
        buf.gn_capacitance(path)


def test_liberty_in_other_units_fails(tmp_path):
    path = tmp_path / "ff.lib"
    path.write_text("library (x) {\n  capacitive_load_unit (1, ff);\n  cell (stl_rfbit_x1) {\n    pin (GN) {\n"
                    "      capacitance : 4.08;\n    }\n  }\n}\n")
    with pytest.raises(BufError, match="pF"):
        buf.gn_capacitance(path)


def test_setrc_without_metal2_fails(tmp_path):
    path = tmp_path / "setRC.tcl"
    path.write_text("set_layer_rc -layer Metal3 -resistance 1E-03 -capacitance 1E-04\n")
    with pytest.raises(BufError, match="Metal2"):
        buf.metal2_per_um(path)


def test_kit_area():
    assert buf_compare.lef_area(buf_compare.KIT_LEF, "sg13g2_buf_8") == pytest.approx(6.24 * 3.78)


def test_lef_without_macro_fails():
    with pytest.raises(BufError, match="nokit_buf_8"):
        buf_compare.lef_area(buf_compare.KIT_LEF, "nokit_buf_8")


def test_kit_cell_missing_fails():
    with pytest.raises(BufError, match="nokit_buf_8"):
        buf.kit_text(cell="nokit_buf_8")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BufError, match="no netlist"):
        buf_compare.buffer_netlist(tmp_path / "stl_buf_x8.spice", tmp_path)


# Pin order
def test_extracted_pin_order_is_followed():
    text = ".subckt stl_buf_x8 VDD X A VSS\n.ends\n"
    pins = buf.subcircuit_pins(text, buf.CELL)
    line = buf.instance("X1", buf.CELL, pins, {"A": "a", "X": "x", "VDD": "vdd", "VSS": "0"})
    assert line == "X1 vdd x a 0 stl_buf_x8"


def test_wrong_pins_fail():
    with pytest.raises(BufError, match="pins"):
        buf.subcircuit_pins(".subckt stl_buf_x8 A Y VDD VSS\n.ends\n", buf.CELL)
