/* BL at 1 fF over 1.3495 */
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
      capacitance : 0.000741;
      rise_capacitance : 0.000741;
      fall_capacitance : 0.000741;
    }
  }
}
