/* two cells, each with a pin CLK, and a table continued over lines */
library (clad_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (clad_tspcdiv2_1) {
    area : 40.32;
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 2.5;
    }
  }
  cell (clad_cmldiv2_1) {
    area : 241.92;
    pin (I) {
      direction : output;
      function : "IQ";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0222017;
      max_transition : 0.9ns; /* the slowest CLK slew characterised */
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (cml_width_template) {
          index_1 ("0.01, 0.04");
          values ( \
            "0.602686, 0.601882" \
          );
        }
      }
    }
    pin (IB) {
      direction : input;
    }
  }
}
