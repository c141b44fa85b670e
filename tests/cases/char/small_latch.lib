/* A made-up latch on a 2 x 2 delay grid and a 3 x 3 constraint grid for the specify tests.
   Every entry differs from every other, and the holds are negative. */
library (small_latch_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.02");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.08, 0.5");
    index_2 ("0.02, 0.08, 0.5");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.08, 0.5");
  }
  cell (case_latch) {
    area : 10.8864;
    latch (IQ,IQN) {
      data_in : "D";
      enable : "WL";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.101, 0.102", "0.103, 0.104");
        }
        cell_fall (delay_2x2) {
          values ("0.111, 0.112", "0.113, 0.114");
        }
      }
      timing () {
        related_pin : "WL";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.121, 0.122", "0.123, 0.124");
        }
        cell_fall (delay_2x2) {
          values ("0.131, 0.132", "0.133, 0.134");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.004;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.051, 0.052, 0.053", "0.054, 0.055, 0.056", "0.057, 0.058, 0.059");
        }
        fall_constraint (constraint_3x3) {
          values ("0.041, 0.042, 0.043", "0.044, 0.045, 0.046", "0.047, 0.048, 0.049");
        }
      }
      timing () {
        related_pin : "WL";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.021, -0.022, -0.023", "-0.024, -0.025, -0.026", "-0.027, -0.028, -0.029");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.031, -0.032, -0.033", "-0.034, -0.035, -0.036", "-0.037, -0.038, -0.039");
        }
      }
    }
    pin (WL) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.061, 0.062, 0.063");
        }
      }
    }
    pin (WLB) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
