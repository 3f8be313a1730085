library (settled_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (plest_lsup24_1) {
    area : 117.936;
    pin (A) {
      direction : input;
      capacitance : 0.08;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.0186, 2.5");
          index_2 ("0.001, 0.3");
          values ( \
            "1.0, 2.0", \
            "3.0, 4.0" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.0186, 2.5");
          index_2 ("0.001, 0.3");
          values ( \
            "1.2, 2.2", \
            "3.2, 4.2" \
          );
        }
      }
    }
  }
}
