library (lavf_unit) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (unit) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  wire_load ("first") {
    area : 1;
  }
  wire_load ("second") {
    area : 2;
  }
  cell (sg13g2_inv_8) {
    area : 1;
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
  }
  cell (sg13g2_nor2_2) {
    area : 1;
    cell_footprint : "nor2";
    pin (Y) {
      direction : "output";
      function : "!(A+B)";
    }
  }
}
