# Three-state capacitance measured again
import pytest

from char import __main__ as cli
from char import setup

LIBERTY = """library (stl_typ_1p20V_25C) {
  cell (stl_other) {
    pin (BL) {
      capacitance : 9;
    }
  }
  cell (stl_rfbit_x1) {
    pin (D) {
      capacitance : 0.00137;
    }
    pin (BL) {
      direction : output;
      three_state : "!RE";
      capacitance : 0.0025;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0026;
      timing () {
        related_pin : "RE";
        capacitance : 7;
      }
    }
  }
}
"""
FOUND = {"rise": 0.1, "fall": 0.3}


def test_replaces_only_the_pin_lines():
    text = cli.output_capacitance(LIBERTY, "stl_rfbit_x1", "BL", FOUND, "case.lib")
    assert "capacitance : 0.2;" in text and "rise_capacitance : 0.1;" in text and "fall_capacitance : 0.3;" in text
    # Keep the other cell, the other pin and the timing group as they were
    assert "capacitance : 9;" in text and "capacitance : 0.00137;" in text and "capacitance : 7;" in text
    assert len(text.splitlines()) == len(LIBERTY.splitlines())


@pytest.mark.parametrize("cell,pin,edit,message", [
    ("stl_nocell", "BL", None, "has no cell stl_nocell"),
    ("stl_rfbit_x1", "Q", None, "has no pin Q"),
    ("stl_rfbit_x1", "BL", "      fall_capacitance : 0.0026;\n", "has no fall_capacitance"),
    ("stl_other", "BL", None, "has no rise_capacitance"),
])
def test_missing_parts_fail(cell, pin, edit, message):
    text = LIBERTY.replace(edit, "") if edit else LIBERTY
    with pytest.raises(setup.SetupError, match=message):
        cli.output_capacitance(text, cell, pin, FOUND, "case.lib")


def test_unclosed_pin_fails():
    with pytest.raises(setup.SetupError, match="is not closed"):
        cli.output_capacitance(LIBERTY[:LIBERTY.index("timing ()")], "stl_rfbit_x1", "BL", FOUND, "case.lib")


def test_missing_liberty_fails(tmp_path, capsys):
    assert cli.main(["capacitance", "--libs", str(tmp_path), "--out", str(tmp_path / "out"), "--jobs", "1"]) == 1
    assert "cannot read" in capsys.readouterr().out
