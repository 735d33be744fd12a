/* library for the Liberty reader
   with a comment that holds cell (fake) { */
library (unit_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns"; /* trailing comment */
  comment : "a: b; c";
  slew_lower_threshold_pct_rise : \
    20;
  nom_voltage : 1.2;
  operating_conditions (unit_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.3");
  }
  default_operating_conditions : unit_typ;
  cell (unit_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.002, 0.6");
          values ( \
            "1, 2", \
            "3, 4", \
            "5, 6" \
          );
        }
        cell_fall (delay_3x2) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.002, 0.6");
          values ("1, 2", "3, 4", "5, 6");
        }
        ocv_sigma_cell_rise (delay_3x2) {
          sigma_type : early_and_late;
          index_1 ("0.5, 0.6, 0.7");
          index_2 ("0.5, 0.6");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (unit_template_1) {
    pin (Y) {
      timing () {
        rise_transition (delay_3x2) {
          values ("1, 2", "3, 4", "5, 6");
        }
        fall_transition (delay_3x2) {
          index_2 ("0.001, 0.3");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (unit_disagree_1) {
    pin (Y) {
      timing () {
        cell_rise (delay_3x2) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.002, 0.6");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
      timing () {
        fall_transition (delay_3x2) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.002, 0.7");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (unit_notable_1) {
    area : 1;
  }
  cell (unit_garbled_1) {
    pin (Y) {
      timing () {
        cell_rise (delay_3x2) {
          index_1 ("0.02, 0.2x, 2");
          index_2 ("0.002, 0.6");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
}
