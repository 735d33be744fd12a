/* an inverter and a two-input nor, functions and areas only */
library (lavf_gates) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_8) {
    area : 18.5;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pin (A) {
      direction : input;
      capacitance : 0.03;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
      }
    }
  }
  cell (sg13g2_nor2_2) {
    area : 12.5;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A&!B";
    }
  }
}
