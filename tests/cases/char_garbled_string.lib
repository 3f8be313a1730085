/* Test case: a string that is never closed */
library (plest_core_typ_1p20V_25C) {
  comment : "PLEST core cells;
  voltage_map (VDD, 1.2);
}
