/* fall_capacitance alone below 1 over 1.35 */
library (stl_typ_1p20V_25C) {
  capacitive_load_unit (1, pf);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (stl_rfbit_x1) {
    pin (RE) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (BL) {
      direction : output;
      three_state : "!RE";
      capacitance : 0.001;
      rise_capacitance : 0.001;
      fall_capacitance : 0.00074;
    }
  }
}
