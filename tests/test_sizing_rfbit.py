# Register bit sizing benches
import pytest

from conftest import ROOT
from study.sizing import rfbit

CASES = ROOT / "tests" / "cases" / "rfbit"
VDD = 1.2
BenchError = rfbit.BenchError


def recorded(deck):
    return (CASES / f"typ_{deck}.log").read_text()


def passing_row():
    row = {"stored_one": VDD, "stored_zero": 0.0, "hold_one": VDD, "hold_zero": 0.0, "bl_one": VDD, "bl_zero": 0.0,
           "bl_through_zero": 0.0, "bl_through_one": VDD, "fight_one": VDD, "fight_zero": 0.0, "after_one": VDD,
           "after_zero": 0.0}
    for index, (stored, _, _) in enumerate(rfbit.LEAK_STATES):
        row[f"level_{index}"] = stored * VDD
    return row


# Recorded output
@pytest.mark.parametrize("deck", sorted(rfbit.DECKS))
def test_recorded_output_gives_every_figure(deck):
    found = rfbit.measured(recorded(deck), rfbit.DECKS[deck])
    print(f"{deck}: {len(found)} figures")
    assert set(found) == set(rfbit.DECKS[deck])


def test_output_cut_before_the_end_fails():
    text = recorded("read").replace(rfbit.END_MARK, "")
    with pytest.raises(BenchError, match="ends before"):
        rfbit.measured(text, rfbit.DECKS["read"])


def test_missing_figure_fails():
    text = "\n".join(line for line in recorded("read").splitlines() if not line.startswith("read_zero"))
    with pytest.raises(BenchError, match="read_zero"):
        rfbit.measured(text, rfbit.DECKS["read"])


def test_garbled_figure_fails():
    text = recorded("read").replace("read_one            =  ", "read_one            =  x")
    assert text != recorded("read")
    with pytest.raises(BenchError, match="read_one"):
        rfbit.measured(text, rfbit.DECKS["read"])


def test_empty_output_fails():
    with pytest.raises(BenchError):
        rfbit.measured("", rfbit.DECKS["fight"])


def test_figure_printed_twice_fails():
    text = recorded("fight").replace(rfbit.END_MARK, f"fight_one = 1.2\n{rfbit.END_MARK}")
    with pytest.raises(BenchError, match="twice"):
        rfbit.measured(text, rfbit.DECKS["fight"])


# Pass bands
def test_passing_row_has_no_failure():
    assert rfbit.failures(passing_row(), VDD) == []


@pytest.mark.parametrize("key", sorted(passing_row()))
@pytest.mark.parametrize("offset,fails", [(-1e-3, False), (1e-3, True)])
def test_level_just_past_its_band_fails(key, offset, fails):
    row = passing_row()
    limit = rfbit.BAND * VDD + offset
    row[key] = VDD - limit if row[key] == VDD else limit
    found = rfbit.failures(row, VDD)
    print(f"{key} = {row[key]:.4f} V: {found}")
    assert bool(found) is fails


# Worst picks
@pytest.mark.parametrize("first,second", [(1.8e-15, 2.2e-15), (2.2e-15, 1.8e-15)])
def test_off_capacitance_takes_the_largest_charge(first, second):
    found = {"qa_up": -first, "qa_down": first, "qb_up": -second, "qb_down": second}
    assert rfbit.off_capacitance(found, VDD) == pytest.approx(2.2e-15 / VDD)


@pytest.mark.parametrize("first,second", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_leakage_takes_the_largest_current(first, second):
    found = {}
    for index in range(len(rfbit.LEAK_STATES)):
        found[f"supply_{index}"] = -1e-12
        found[f"bitline_{index}"] = 1e-12
    found["supply_1"], found["supply_5"] = -first, -second
    found["bitline_2"], found["bitline_6"] = first, -second
    assert rfbit.leakage(found) == pytest.approx((3e-9, 3e-9))


def test_driver_without_current_fails():
    found = {"down_rail": 0.0, "down_half": -1e-4, "up_rail": 1e-4, "up_half": 1e-4}
    with pytest.raises(BenchError):
        rfbit.effective_resistance(found, VDD, False)


# Hand estimates
def test_read_delay_matches_hand_rc():
    off = rfbit.measured(recorded("offcap"), rfbit.DECKS["offcap"])
    drive = rfbit.measured(recorded("release"), rfbit.DECKS["release"])
    read = rfbit.measured(recorded("read"), rfbit.DECKS["read"])
    total = (rfbit.OTHER_DRIVERS + 1) * rfbit.off_capacitance(off, VDD) + rfbit.fixed_load_ff() * 1e-15
    resistance = rfbit.effective_resistance(drive, VDD, False)
    hand = rfbit.hand_delay(resistance, total)
    ratio = read["read_zero"] / hand
    print(f"R {resistance / 1e3:.2f} kohm, C {total * 1e15:.2f} fF: hand {hand * 1e12:.0f} ps, "
          f"bench {read['read_zero'] * 1e12:.0f} ps, ratio {ratio:.2f}")
    assert 0.75 < ratio < 1.33


def test_off_driver_matches_junction_and_overlap():
    # Zero-bias junction times its mean over a 0 to 1.2 V swing (0.84 n, 0.83 p), plus gate-drain overlap,
    # for MNT2 0.74 um and MPT2 1.60 um with the kit's default drain area and perimeter at tt
    hand = 0.84 * 0.322e-15 + 0.83 * 0.638e-15 + 0.74 * 0.4535e-15 + 1.60 * 0.4426e-15
    bench = rfbit.off_capacitance(rfbit.measured(recorded("offcap"), rfbit.DECKS["offcap"]), VDD)
    print(f"off driver: hand {hand * 1e15:.2f} fF, bench {bench * 1e15:.2f} fF")
    assert 0.8 < bench / hand < 1.25


# Inputs
def test_netlist_with_wrong_pins_fails(tmp_path):
    with pytest.raises(rfbit.RfbitError, match="pins"):
        rfbit.netlist(CASES / "stl_rfbit_x1_pins.cdl", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(rfbit.RfbitError):
        rfbit.netlist(tmp_path / "stl_rfbit_x1.cdl", tmp_path)


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(rfbit, "BUILD", tmp_path / "build")
    output = tmp_path / "rfbit.txt"
    assert rfbit.main(["--output", str(output), "--jobs", "1"]) == 1
    text = output.read_text()
    print(text)
    assert text.count("no figures") == 6
    assert " pass;" not in text
