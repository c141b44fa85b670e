/* Two made-up cells on a 3 x 4 grid for the reader and specify tests.
   Every table entry differs from every other, and cell_rise from cell_fall. */
library (small_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.001, 0.01, 0.04, 0.1");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.05, 0.2");
  }
  cell (case_nand2) {
    area : 5.4432;
    leakage_power () {
      value : 12.5;
      when : "!A&!B";
    }
    leakage_power () {
      value : 31.25;
      when : "A&B";
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.04, 0.1");
          values ( \
            "0.0211, 0.0352, 0.0874, 0.1539", \
            "0.0305, 0.0468, 0.1023, 0.1712", \
            "0.0562, 0.0781, 0.1417, 0.2166" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.04, 0.1");
          values ( \
            "0.0102, 0.0261, 0.0933, 0.1788", \
            "0.0224, 0.0342, 0.0967, 0.1801", \
            "0.0531, 0.0648, 0.1152, 0.1904" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.04, 0.1");
          values ( \
            "0.0187, 0.0296, 0.0713, 0.1245", \
            "0.0263, 0.0389, 0.0841, 0.1398", \
            "0.0491, 0.0655, 0.1168, 0.1772" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.04, 0.1");
          values ( \
            "0.0093, 0.0217, 0.0744, 0.1409", \
            "0.0198, 0.0286, 0.0771, 0.1422", \
            "0.0467, 0.0552, 0.0938, 0.1516" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.04, 0.1");
          values ( \
            "0.0243, 0.0391, 0.0925, 0.1604", \
            "0.0338, 0.0507, 0.1079, 0.1781", \
            "0.0607, 0.0836, 0.1483, 0.2249" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01, 0.04, 0.1");
          values ( \
            "0.0202, 0.0318, 0.0747, 0.1291", \
            "0.0281, 0.0415, 0.0879, 0.1450", \
            "0.0524, 0.0697, 0.1219, 0.1836" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3) {
          values ("0.00121, 0.00134, 0.00187");
        }
        fall_power (scalar) {
          values ("0.00098");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.00215;
      fall_capacitance : 0.00205;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0019;
      rise_capacitance : 0.00194;
      fall_capacitance : 0.00186;
    }
  }
  cell (case_xor2) {
    area : 9.072;
    pin (Y) {
      direction : output;
      function : "A^B";
      /* the tables take their index from the template */
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ("0.0311, 0.0452, 0.0974, 0.1639", "0.0405, 0.0568, 0.1123, 0.1812", "0.0662, 0.0881, 0.1517, 0.2266");
        }
        cell_fall (delay_3x4) {
          values ("0.0287, 0.0396, 0.0813, 0.1345", "0.0363, 0.0489, 0.0941, 0.1498", "0.0591, 0.0755, 0.1268, 0.1872");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ("0.0321, 0.0462, 0.0984, 0.1649", "0.0414, 0.0578, 0.1133, 0.1822", "0.0672, 0.0891, 0.1527, 0.2276");
        }
        cell_fall (delay_3x4) {
          values ("0.0297, 0.0406, 0.0823, 0.1355", "0.0373, 0.0499, 0.0951, 0.1508", "0.0601, 0.0765, 0.1278, 0.1882");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ("0.0331, 0.0472, 0.0994, 0.1659", "0.0425, 0.0588, 0.1143, 0.1832", "0.0682, 0.0901, 0.1537, 0.2286");
        }
        cell_fall (delay_3x4) {
          values ("0.0307, 0.0416, 0.0833, 0.1365", "0.0383, 0.0509, 0.0961, 0.1518", "0.0611, 0.0775, 0.1288, 0.1892");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ("0.0341, 0.0482, 0.1004, 0.1669", "0.0435, 0.0598, 0.1153, 0.1842", "0.0692, 0.0911, 0.1547, 0.2296");
        }
        cell_fall (delay_3x4) {
          values ("0.0317, 0.0426, 0.0843, 0.1375", "0.0393, 0.0519, 0.0971, 0.1528", "0.0621, 0.0785, 0.1298, 0.1902");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0034;
    }
  }
}
