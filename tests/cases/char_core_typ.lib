/* Test case for the Liberty supply checks: the core library at typ, tables cut to two points. */
library (plest_core_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VDDH, 3.3);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5");
    index_2 ("0.001, 0.3");
  }
  power_lut_template (energy_template_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5");
    index_2 ("0.001, 0.3");
  }
  cell (plest_lsdn12_1) {
    area : 16.3296;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (2.16, 3.63);
    output_voltage_range (1.08, 1.32);
    cell_leakage_power : 78.5;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 78.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 37.5;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDDH;
      capacitance : 0.0035;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.0186, 2.5");
          index_2 ("0.001, 0.3");
          values ("0.06, 0.9", "-0.6, 0.3");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.0186, 2.5");
          index_2 ("0.001, 0.3");
          values ("0.02, 1.2", "0.08, 1.2");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.0186, 2.5");
          index_2 ("0.001, 0.3");
          values ("0.46, 1.2", "2.1, 2.9");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.0186, 2.5");
          index_2 ("0.001, 0.3");
          values ("0.08, 0.92", "0.08, 0.92");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_2x2) {
          index_1 ("0.0186, 2.5");
          index_2 ("0.001, 0.3");
          values ("-0.001, -0.0004", "-0.0007, -0.0012");
        }
        fall_power (energy_template_2x2) {
          index_1 ("0.0186, 2.5");
          index_2 ("0.001, 0.3");
          values ("0.0145, 0.0142", "0.0128, 0.0122");
        }
      }
    }
  }
  cell (plest_tiehi_1) {
    area : 5.4432;
    cell_leakage_power : 30;
    leakage_power () {
      related_pg_pin : VDD;
      value : 30;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
    }
  }
  cell (plest_tielo_1) {
    area : 7.2576;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
    }
  }
  cell (plest_tap_1) {
    area : 3.6288;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (plest_fill_1) {
    area : 1.8144;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (plest_fill_2) {
    area : 3.6288;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (plest_fill_4) {
    area : 7.2576;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
}
