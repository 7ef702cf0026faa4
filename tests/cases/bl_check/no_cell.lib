/* a library without the cell */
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
}
