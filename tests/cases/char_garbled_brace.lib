/* Test case: a cell group that is never closed */
library (plest_core_typ_1p20V_25C) {
  voltage_map (VDD, 1.2);
  cell (plest_tiehi_1) {
    area : 5.4432;
}
