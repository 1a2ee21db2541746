/* Datasheet cases: each pick of the datasheet in both orders, on a 2 x 2 grid
   whose points off the study point would reverse every pick. */
library (zr_case_slow) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (zr_case_first_1) {
    cell_leakage_power : 1004.4;
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.1, 0.1", "0.2, 0.1");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.3, 0.3", "0.1, 0.3");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.3, 0.3", "0.15, 0.3");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.1, 0.1", "0.12, 0.1");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.001, 0.001", "0.003, 0.001");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.009, 0.009", "0.002, 0.009");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.009, 0.009", "0.0005, 0.009");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
  }
  cell (zr_case_second_1) {
    cell_leakage_power : 506.2;
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.3, 0.3", "0.15, 0.3");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.1, 0.1", "0.12, 0.1");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.1, 0.1", "0.2, 0.1");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.3, 0.3", "0.1, 0.3");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.009, 0.009", "0.002, 0.009");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.009, 0.009", "0.0005, 0.009");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.001, 0.001", "0.003, 0.001");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
  }
  cell (zr_case_pair_1) {
    cell_leakage_power : 200;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.05, 0.5", "0.1, 0.6");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.04, 0.4", "0.08, 0.5");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.004, 0.004", "0.004, 0.004");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.002, 0.002", "0.002, 0.002");
        }
      }
    }
    pin (Z) {
      direction : output;
      function : "!B";
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.04, 0.4", "0.09, 0.5");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.03, 0.3", "0.07, 0.4");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
  }
  cell (zr_case_single_1) {
    cell_leakage_power : 300;
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.2, 0.9", "0.3, 1.0");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.2, 0.8", "0.25, 0.9");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.01, 0.01", "0.01, 0.01");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.3");
          values ("0.005, 0.005", "0.005, 0.005");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
  }
  cell (zr_case_fill_1) {
    area : 3.6288;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
