library (urf_slow_1p08V_125C) {
  comment : "usable-regfile slices at slow_1p08V_125C, characterised by char/characterise.py on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (urf_nand4_1) {
    area : 10.8864;
    cell_leakage_power : 178.687;
    leakage_power () {
      value : 34.2249;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 38.173;
      when : "!A&!B&!C&D";
    }
    leakage_power () {
      value : 36.1373;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 50.0448;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 34.6022;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 46.8076;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 43.5563;
      when : "!A&B&C&!D";
    }
    leakage_power () {
      value : 143.958;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 34.5808;
      when : "A&!B&!C&!D";
    }
    leakage_power () {
      value : 45.9619;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 42.7858;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 127.432;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 42.4298;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 121.551;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 116.811;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 1899.93;
      when : "A&B&C&D";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C&D)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0361537, 0.134299, 0.201939, 0.313682, 0.500777, 0.812544, 1.33214", \
            "0.0686085, 0.169624, 0.237383, 0.349286, 0.536456, 0.84828, 1.36791", \
            "0.0909014, 0.204759, 0.272779, 0.384658, 0.571827, 0.883653, 1.40331", \
            "0.120849, 0.275564, 0.343714, 0.455996, 0.642909, 0.954814, 1.47444", \
            "0.157547, 0.392072, 0.48209, 0.598321, 0.785633, 1.09806, 1.61738", \
            "0.200568, 0.549935, 0.688034, 0.858729, 1.07122, 1.38308, 1.90337", \
            "0.236904, 0.750909, 0.961437, 1.2243, 1.54937, 1.94761, 2.47539" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0307917, 0.169193, 0.265906, 0.425857, 0.693754, 1.14033, 1.8846", \
            "0.0418861, 0.169506, 0.266118, 0.425989, 0.693826, 1.14037, 1.88462", \
            "0.0621146, 0.171842, 0.266646, 0.426281, 0.694072, 1.14055, 1.88474", \
            "0.0943231, 0.193514, 0.275105, 0.428314, 0.695056, 1.14128, 1.88518", \
            "0.147883, 0.269917, 0.33119, 0.457389, 0.702679, 1.14406, 1.88655", \
            "0.231014, 0.417074, 0.491794, 0.591811, 0.784026, 1.17117, 1.89271", \
            "0.364996, 0.650439, 0.76258, 0.905107, 1.08631, 1.38055, 1.97763" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0878982, 0.381996, 0.584846, 0.920214, 1.48158, 2.41708, 3.97617", \
            "0.109962, 0.40607, 0.609636, 0.945514, 1.50724, 2.44298, 4.00222", \
            "0.136556, 0.431517, 0.634803, 0.970856, 1.53279, 2.46868, 4.02804", \
            "0.176834, 0.484841, 0.687768, 1.02281, 1.58459, 2.52063, 4.0801", \
            "0.235503, 0.595835, 0.797166, 1.1315, 1.69111, 2.62525, 4.1846", \
            "0.31595, 0.799002, 1.02196, 1.35337, 1.91027, 2.84139, 4.39668", \
            "0.427765, 1.08401, 1.38573, 1.79111, 2.35862, 3.28501, 4.83848" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0875085, 0.468669, 0.734094, 1.17309, 1.90817, 3.13328, 5.17514", \
            "0.088803, 0.468753, 0.734223, 1.17314, 1.90821, 3.13331, 5.17516", \
            "0.102044, 0.469466, 0.734619, 1.17341, 1.90835, 3.13339, 5.17521", \
            "0.134476, 0.470309, 0.735561, 1.17424, 1.9088, 3.13367, 5.17541", \
            "0.186918, 0.498628, 0.743193, 1.17605, 1.91121, 3.1346, 5.17613", \
            "0.270761, 0.620681, 0.825899, 1.20858, 1.91514, 3.1391, 5.17819", \
            "0.397835, 0.864344, 1.08615, 1.41022, 2.01961, 3.15578, 5.17915" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0400124, 0.138676, 0.206381, 0.318231, 0.505365, 0.817179, 1.33678", \
            "0.0737586, 0.173997, 0.24182, 0.353769, 0.540967, 0.852813, 1.3724", \
            "0.0990304, 0.209209, 0.27713, 0.389164, 0.576328, 0.888208, 1.40782", \
            "0.134198, 0.280113, 0.348154, 0.460364, 0.647667, 0.95936, 1.47898", \
            "0.179064, 0.399362, 0.487517, 0.60313, 0.79089, 1.10274, 1.62185", \
            "0.231417, 0.561799, 0.697, 0.865232, 1.07589, 1.38838, 1.90781", \
            "0.28237, 0.769667, 0.975846, 1.23463, 1.55739, 1.95316, 2.47998" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350593, 0.173735, 0.270524, 0.430602, 0.698623, 1.14527, 1.88962", \
            "0.0439704, 0.174054, 0.270752, 0.43075, 0.698652, 1.14533, 1.88964", \
            "0.0639568, 0.175352, 0.271573, 0.430973, 0.698987, 1.14551, 1.88974", \
            "0.0971986, 0.196276, 0.279086, 0.433036, 0.700243, 1.146, 1.89014", \
            "0.150756, 0.271577, 0.334307, 0.461115, 0.705755, 1.1491, 1.89136", \
            "0.233839, 0.417854, 0.493708, 0.594182, 0.787143, 1.1762, 1.89774", \
            "0.362968, 0.651545, 0.765823, 0.905981, 1.08872, 1.38297, 1.98296" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.104768, 0.39756, 0.600397, 0.935701, 1.49703, 2.4325, 3.99157", \
            "0.129638, 0.42436, 0.627642, 0.963285, 1.52483, 2.46046, 4.01963", \
            "0.155675, 0.450576, 0.654114, 0.99003, 1.55178, 2.48754, 4.0468", \
            "0.197992, 0.503599, 0.707649, 1.04405, 1.60626, 2.54222, 4.10162", \
            "0.258222, 0.611275, 0.815366, 1.15245, 1.71572, 2.6518, 4.2114", \
            "0.341523, 0.80867, 1.03155, 1.36901, 1.93282, 2.86901, 4.42922", \
            "0.463086, 1.10325, 1.39459, 1.79226, 2.36876, 3.30394, 4.86271" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0874925, 0.468668, 0.734103, 1.1731, 1.90817, 3.13328, 5.17514", \
            "0.0882406, 0.468819, 0.734213, 1.17316, 1.90822, 3.13331, 5.17516", \
            "0.0949556, 0.469172, 0.734628, 1.17343, 1.90837, 3.13341, 5.17519", \
            "0.120204, 0.46996, 0.735779, 1.17405, 1.90897, 3.13377, 5.17542", \
            "0.168567, 0.489508, 0.739889, 1.17618, 1.91093, 3.13509, 5.17631", \
            "0.252852, 0.582976, 0.80042, 1.19776, 1.91323, 3.13966, 5.179", \
            "0.380387, 0.795025, 1.01492, 1.35335, 1.99172, 3.15071, 5.17912" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0427094, 0.142691, 0.210703, 0.32279, 0.510162, 0.822159, 1.34192", \
            "0.0769531, 0.177871, 0.245963, 0.358126, 0.545486, 0.857545, 1.37731", \
            "0.10432, 0.213101, 0.281336, 0.393498, 0.580886, 0.892888, 1.41267", \
            "0.143251, 0.284165, 0.352461, 0.464696, 0.652256, 0.964072, 1.48387", \
            "0.194108, 0.405878, 0.492592, 0.6077, 0.795303, 1.10746, 1.62688", \
            "0.255177, 0.572948, 0.704982, 0.871478, 1.08093, 1.39314, 1.91319", \
            "0.319915, 0.786742, 0.989356, 1.24477, 1.56433, 1.95861, 2.48522" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0389519, 0.177813, 0.274629, 0.434851, 0.702971, 1.1498, 1.89433", \
            "0.0462912, 0.178183, 0.274878, 0.434986, 0.703085, 1.14984, 1.89436", \
            "0.0653528, 0.179772, 0.275776, 0.435366, 0.703401, 1.15004, 1.89444", \
            "0.0989963, 0.198805, 0.282974, 0.43692, 0.704535, 1.15065, 1.89471", \
            "0.152992, 0.272505, 0.336729, 0.464231, 0.710762, 1.15364, 1.89655", \
            "0.236653, 0.418906, 0.494533, 0.595693, 0.790022, 1.1791, 1.90236", \
            "0.364938, 0.652582, 0.766177, 0.907685, 1.08993, 1.3827, 1.98715" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.115177, 0.407962, 0.6108, 0.946107, 1.50743, 2.4429, 4.00198", \
            "0.141429, 0.436118, 0.639405, 0.975045, 1.53663, 2.47226, 4.03143", \
            "0.166146, 0.460948, 0.664458, 1.00034, 1.56207, 2.49784, 4.05709", \
            "0.207427, 0.509528, 0.713233, 1.04944, 1.61157, 2.54753, 4.10694", \
            "0.266771, 0.605803, 0.810372, 1.14715, 1.70979, 2.64673, 4.20724", \
            "0.345254, 0.780876, 1.00238, 1.34061, 1.9043, 2.84291, 4.40502", \
            "0.453349, 1.05062, 1.32624, 1.71567, 2.29514, 3.23082, 4.78967" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0875048, 0.468645, 0.734108, 1.1731, 1.90817, 3.13329, 5.17514", \
            "0.0883261, 0.468848, 0.734169, 1.17317, 1.90821, 3.13331, 5.17516", \
            "0.0912669, 0.469358, 0.734608, 1.17343, 1.90837, 3.1334, 5.17521", \
            "0.110028, 0.470124, 0.735917, 1.17428, 1.90897, 3.13377, 5.17541", \
            "0.148619, 0.485698, 0.73958, 1.17583, 1.91118, 3.13517, 5.17629", \
            "0.226962, 0.561584, 0.788824, 1.19549, 1.9133, 3.13942, 5.17911", \
            "0.362244, 0.745302, 0.968598, 1.32642, 1.98314, 3.15205, 5.17834" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0430775, 0.145082, 0.213421, 0.325777, 0.513273, 0.82522, 1.34466", \
            "0.0782298, 0.18021, 0.24861, 0.361013, 0.548513, 0.86048, 1.37993", \
            "0.107429, 0.215537, 0.284043, 0.396443, 0.583925, 0.895863, 1.41529", \
            "0.149242, 0.286785, 0.355165, 0.467961, 0.655277, 0.967122, 1.48646", \
            "0.205057, 0.410518, 0.496123, 0.610775, 0.798659, 1.11042, 1.6296", \
            "0.273705, 0.581133, 0.711629, 0.876478, 1.08414, 1.39667, 1.91603", \
            "0.349044, 0.802787, 1.00061, 1.25344, 1.57042, 1.96272, 2.48784" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0422345, 0.181538, 0.278351, 0.43843, 0.706385, 1.15287, 1.8968", \
            "0.0485457, 0.181846, 0.27856, 0.438489, 0.706474, 1.15291, 1.89681", \
            "0.0667544, 0.183238, 0.279313, 0.43901, 0.706618, 1.1531, 1.89693", \
            "0.100574, 0.201669, 0.286118, 0.440758, 0.707424, 1.15382, 1.89735", \
            "0.15554, 0.273749, 0.338635, 0.466575, 0.714442, 1.15659, 1.89909", \
            "0.240169, 0.420017, 0.494946, 0.596681, 0.79123, 1.18257, 1.90485", \
            "0.368145, 0.653443, 0.766312, 0.908497, 1.09018, 1.3843, 1.99196" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.118681, 0.41124, 0.614061, 0.949352, 1.51067, 2.44613, 4.0052", \
            "0.146642, 0.440874, 0.644078, 0.979683, 1.54121, 2.47682, 4.03597", \
            "0.171106, 0.465437, 0.668837, 1.0046, 1.56629, 2.50201, 4.06124", \
            "0.211973, 0.510781, 0.714413, 1.05047, 1.61234, 2.54823, 4.10759", \
            "0.270671, 0.597697, 0.80215, 1.13833, 1.70103, 2.63717, 4.19674", \
            "0.347537, 0.752781, 0.972425, 1.31094, 1.87458, 2.8121, 4.37413", \
            "0.442821, 0.9924, 1.25658, 1.64022, 2.22173, 3.15808, 4.71699" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0875351, 0.46866, 0.734102, 1.1731, 1.90817, 3.13329, 5.17514", \
            "0.0881573, 0.468837, 0.734199, 1.17315, 1.90822, 3.13331, 5.17516", \
            "0.0900519, 0.469206, 0.73445, 1.17342, 1.90837, 3.13341, 5.17521", \
            "0.102683, 0.46957, 0.735952, 1.17397, 1.90897, 3.13377, 5.1754", \
            "0.131709, 0.482001, 0.73888, 1.17618, 1.91025, 3.13506, 5.1763", \
            "0.197314, 0.545983, 0.781352, 1.19385, 1.9142, 3.13884, 5.1788", \
            "0.330113, 0.699173, 0.933364, 1.30868, 1.97895, 3.15461, 5.17917" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00469509, 0.00488426, 0.00489822, 0.00489951, 0.0049033, 0.0048967, 0.0048771", \
            "0.00450618, 0.00479842, 0.0048541, 0.00487983, 0.0048884, 0.0048915, 0.0048868", \
            "0.00449804, 0.00471106, 0.00477485, 0.00482989, 0.0048572, 0.0048765, 0.0048683", \
            "0.00454411, 0.00463455, 0.00467209, 0.00466776, 0.004792, 0.0048236, 0.0048333", \
            "0.00486536, 0.00468263, 0.00463613, 0.00462909, 0.0045714, 0.0047077, 0.0047599", \
            "0.00563932, 0.0050147, 0.00491752, 0.0047237, 0.0046029, 0.0044623, 0.0045613", \
            "0.00734659, 0.00604423, 0.00571896, 0.00545779, 0.0050571, 0.0046605, 0.0046391" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000630402, 0.00077595, 0.000791137, 0.000802416, 0.000812789, 0.000824659, 0.000841029", \
            "0.000418957, 0.000671893, 0.000718494, 0.000754296, 0.000782171, 0.000806646, 0.000830383", \
            "0.000381764, 0.000601684, 0.000658343, 0.000709266, 0.000748986, 0.000781257, 0.000811026", \
            "0.000494652, 0.00055842, 0.000611994, 0.000665617, 0.000718176, 0.000760961, 0.000799021", \
            "0.000804978, 0.000630722, 0.000631599, 0.000661361, 0.000695672, 0.000740725, 0.000782343", \
            "0.00157516, 0.00103313, 0.000925134, 0.000847815, 0.000808455, 0.000797661, 0.000819043", \
            "0.00329929, 0.00218835, 0.00188375, 0.00157884, 0.00133078, 0.00113999, 0.00102337" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00565288, 0.0058046, 0.00581987, 0.00582965, 0.0058429, 0.0058509, 0.0058468", \
            "0.00545791, 0.00571967, 0.00576702, 0.00579723, 0.0058222, 0.005829, 0.0058321", \
            "0.00545687, 0.00563958, 0.00569824, 0.00575609, 0.0057921, 0.0058156, 0.0058215", \
            "0.00550379, 0.00557899, 0.00560768, 0.00561925, 0.0057261, 0.0057719, 0.0057915", \
            "0.0057734, 0.00564517, 0.00558618, 0.00557417, 0.0054918, 0.0056608, 0.0057118", \
            "0.00655168, 0.00600972, 0.00591468, 0.00569762, 0.0055522, 0.005435, 0.0055339", \
            "0.00811703, 0.00707247, 0.00676761, 0.00647891, 0.0060868, 0.0056574, 0.0056326" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00071951, 0.000796434, 0.000805121, 0.000812787, 0.000820955, 0.0008315, 0.000847132", \
            "0.000550324, 0.000727426, 0.000758482, 0.000783111, 0.00080219, 0.000820594, 0.000841226", \
            "0.000485504, 0.000667517, 0.000710908, 0.000747289, 0.00077648, 0.00080147, 0.000826528", \
            "0.000483267, 0.000612469, 0.000660458, 0.000708715, 0.000750409, 0.000784998, 0.000817171", \
            "0.000590999, 0.00059802, 0.000628789, 0.000668735, 0.000713212, 0.000755546, 0.000795852", \
            "0.00108284, 0.000794994, 0.00075376, 0.000735838, 0.000741814, 0.000764144, 0.00079488", \
            "0.00251266, 0.00161469, 0.00140293, 0.00121094, 0.00106176, 0.000969659, 0.000920068" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00657049, 0.00670447, 0.00672999, 0.00675221, 0.0067814, 0.0068081, 0.0068208", \
            "0.00635251, 0.00660412, 0.0066496, 0.00668922, 0.0067185, 0.0067511, 0.0067765", \
            "0.00636058, 0.00652182, 0.00658975, 0.00665122, 0.0067008, 0.0067343, 0.006753", \
            "0.00639926, 0.00648796, 0.00651391, 0.00651408, 0.0066374, 0.006694, 0.0067211", \
            "0.00667515, 0.00655407, 0.00650763, 0.00650257, 0.0064236, 0.0065886, 0.0066541", \
            "0.00740052, 0.00695146, 0.00685594, 0.00662249, 0.0065315, 0.0063639, 0.0064883", \
            "0.00902927, 0.00805165, 0.00775065, 0.00746585, 0.0070659, 0.0066258, 0.0066174" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00072177, 0.000798904, 0.000807637, 0.000815327, 0.000823513, 0.000834074, 0.000849728", \
            "0.000558448, 0.000732216, 0.000762656, 0.000786848, 0.000806179, 0.000824481, 0.000845058", \
            "0.000489795, 0.000671274, 0.00071347, 0.00074905, 0.000778109, 0.000803005, 0.00082801", \
            "0.000471728, 0.000611275, 0.000661255, 0.000709648, 0.000749292, 0.00078419, 0.000816654", \
            "0.000508778, 0.000569613, 0.000609571, 0.000657941, 0.000708125, 0.000753249, 0.000797027", \
            "0.000833524, 0.000684244, 0.000673769, 0.000680949, 0.000706747, 0.000742177, 0.000785595", \
            "0.00208897, 0.00134671, 0.00119095, 0.0010582, 0.000956337, 0.000895871, 0.000874161" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00733408, 0.00748689, 0.00752393, 0.00756105, 0.0076066, 0.0076504, 0.007683", \
            "0.00715277, 0.0073855, 0.00743945, 0.00748472, 0.0075279, 0.0075742, 0.007621", \
            "0.00717578, 0.00730478, 0.00738032, 0.00745461, 0.00751, 0.0075576, 0.007592", \
            "0.00722607, 0.00729749, 0.00730727, 0.00732721, 0.007454, 0.0075218, 0.0075617", \
            "0.00749007, 0.0073835, 0.00734312, 0.00733084, 0.007289, 0.0074331, 0.0075009", \
            "0.0082703, 0.00783256, 0.00773155, 0.00752088, 0.0073789, 0.0072104, 0.0073533", \
            "0.00989619, 0.00896194, 0.0086672, 0.00837786, 0.0079603, 0.0075464, 0.0075258" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000706525, 0.00077387, 0.000781687, 0.000788773, 0.000796572, 0.000806895, 0.000822407", \
            "0.000559335, 0.000712675, 0.000739723, 0.000760303, 0.000778333, 0.000795416, 0.000815232", \
            "0.000498365, 0.00065872, 0.000696115, 0.00072767, 0.00075378, 0.000776681, 0.0008004", \
            "0.000480211, 0.00060333, 0.000649204, 0.000690087, 0.000727458, 0.000759678, 0.000790189", \
            "0.000489374, 0.000561093, 0.000599452, 0.000643044, 0.000690175, 0.000730516, 0.000770113", \
            "0.000712466, 0.000636283, 0.000637928, 0.000652326, 0.00068142, 0.000718889, 0.000760077", \
            "0.00177586, 0.00118206, 0.00106569, 0.000966994, 0.000894292, 0.000849354, 0.000837352" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0030885;
      rise_capacitance : 0.00308819;
      fall_capacitance : 0.00308881;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00297364;
      rise_capacitance : 0.00299503;
      fall_capacitance : 0.00295225;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00295696;
      rise_capacitance : 0.00297184;
      fall_capacitance : 0.00294207;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00275142;
      rise_capacitance : 0.00277485;
      fall_capacitance : 0.00272798;
    }
  }
}
