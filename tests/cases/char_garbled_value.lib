/* Test case: an attribute with no value */
library (plest_core_typ_1p20V_25C) {
  nom_voltage : ;
}
