library (urf_typ_1p20V_25C) {
  comment : "usable-regfile slices at typ_1p20V_25C, characterised by char/characterise.py on the netlists of signoff extract";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 80.2188;
    leakage_power () {
      value : 75.3758;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 81.4597;
      when : "!A&!B&!C&D";
    }
    leakage_power () {
      value : 62.0504;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 88.5817;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 58.561;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 67.4726;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 44.7813;
      when : "!A&B&C&!D";
    }
    leakage_power () {
      value : 108.672;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 57.4827;
      when : "A&!B&!C&!D";
    }
    leakage_power () {
      value : 64.5307;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 43.5924;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 82.7327;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 40.7493;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 58.6559;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 34.7449;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 314.058;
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
            "0.0253151, 0.0884757, 0.131765, 0.203218, 0.322823, 0.522167, 0.854387", \
            "0.0510829, 0.122039, 0.165462, 0.237048, 0.356703, 0.556107, 0.888341", \
            "0.065242, 0.155481, 0.19899, 0.270728, 0.390435, 0.589799, 0.922055", \
            "0.0830293, 0.214224, 0.266217, 0.338518, 0.458496, 0.657798, 0.989792", \
            "0.103161, 0.294214, 0.371622, 0.468479, 0.594009, 0.793685, 1.12587", \
            "0.120439, 0.39489, 0.510021, 0.655504, 0.837958, 1.06526, 1.39792", \
            "0.12338, 0.512134, 0.680361, 0.89579, 1.17044, 1.51139, 1.93357" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192935, 0.109393, 0.172045, 0.275673, 0.449364, 0.738845, 1.22134", \
            "0.0362137, 0.110291, 0.172151, 0.275901, 0.449465, 0.738923, 1.2214", \
            "0.0524282, 0.119307, 0.175546, 0.27667, 0.449649, 0.739239, 1.22156", \
            "0.0785311, 0.155326, 0.199506, 0.287272, 0.452497, 0.739732, 1.22214", \
            "0.120209, 0.231326, 0.277708, 0.346343, 0.483881, 0.749381, 1.22483", \
            "0.187612, 0.351122, 0.41899, 0.504713, 0.620093, 0.834225, 1.25436", \
            "0.297268, 0.536981, 0.637854, 0.765092, 0.927653, 1.13607, 1.46806" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0539998, 0.232112, 0.354499, 0.556826, 0.895439, 1.45968, 2.40002", \
            "0.0783572, 0.256365, 0.379029, 0.581743, 0.92065, 1.48509, 2.42555", \
            "0.0987151, 0.28207, 0.40458, 0.606868, 0.945798, 1.51035, 2.45087", \
            "0.128339, 0.335844, 0.457874, 0.659471, 0.997254, 1.56136, 2.50187", \
            "0.170934, 0.440284, 0.567203, 0.767765, 1.10447, 1.66629, 2.60488", \
            "0.232318, 0.59069, 0.759113, 0.987274, 1.32302, 1.88178, 2.81737", \
            "0.323805, 0.797483, 1.02442, 1.33162, 1.74729, 2.32166, 3.25291" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0529641, 0.28432, 0.445712, 0.712705, 1.15973, 1.90478, 3.14655", \
            "0.0597183, 0.284639, 0.445875, 0.712824, 1.1598, 1.90483, 3.14658", \
            "0.0755944, 0.285054, 0.446329, 0.713255, 1.16004, 1.90492, 3.14668", \
            "0.101392, 0.295753, 0.448265, 0.71417, 1.1608, 1.90557, 3.147", \
            "0.141405, 0.348229, 0.480113, 0.724436, 1.16272, 1.90731, 3.14819", \
            "0.206157, 0.472719, 0.602638, 0.811056, 1.1999, 1.91368, 3.15215", \
            "0.311865, 0.661626, 0.832809, 1.06567, 1.40711, 2.02229, 3.16997" \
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
            "0.0281229, 0.0913647, 0.134625, 0.206151, 0.325777, 0.525126, 0.857319", \
            "0.0561045, 0.124967, 0.168426, 0.239951, 0.359654, 0.55901, 0.891235", \
            "0.0729615, 0.158506, 0.202031, 0.273634, 0.393445, 0.592712, 0.924955", \
            "0.0947861, 0.218555, 0.269447, 0.341531, 0.461178, 0.660761, 0.992834", \
            "0.120438, 0.301025, 0.37663, 0.472247, 0.597207, 0.797265, 1.12936", \
            "0.145943, 0.40593, 0.518592, 0.661424, 0.842341, 1.0683, 1.40136", \
            "0.161997, 0.529656, 0.69354, 0.905987, 1.17761, 1.51631, 1.93712" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0224116, 0.112534, 0.175154, 0.278909, 0.452636, 0.742141, 1.22467", \
            "0.0379012, 0.113012, 0.175559, 0.2791, 0.452755, 0.742223, 1.2247", \
            "0.0544563, 0.121631, 0.178306, 0.27996, 0.453213, 0.742514, 1.22489", \
            "0.081635, 0.156626, 0.201626, 0.290189, 0.455208, 0.743278, 1.22535", \
            "0.123175, 0.232774, 0.279354, 0.348116, 0.486558, 0.75185, 1.22715", \
            "0.189119, 0.352252, 0.41974, 0.50676, 0.622384, 0.834076, 1.25651", \
            "0.294143, 0.536959, 0.638669, 0.767872, 0.929174, 1.13728, 1.46701" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0650794, 0.242156, 0.364549, 0.56682, 0.90539, 1.4696, 2.40991", \
            "0.0891126, 0.267242, 0.389988, 0.592568, 0.931364, 1.49573, 2.43615", \
            "0.109209, 0.292131, 0.415105, 0.61805, 0.956974, 1.52144, 2.46193", \
            "0.138495, 0.342653, 0.465972, 0.669129, 1.00844, 1.57305, 2.51363", \
            "0.179263, 0.439106, 0.56805, 0.771401, 1.1111, 1.67626, 2.61707", \
            "0.240753, 0.586985, 0.74918, 0.975406, 1.31698, 1.88194, 2.8245", \
            "0.337399, 0.79829, 1.01499, 1.30855, 1.71388, 2.2966, 3.23561" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0529384, 0.284358, 0.445743, 0.712689, 1.15972, 1.90478, 3.14655", \
            "0.0561229, 0.28462, 0.445831, 0.712813, 1.15979, 1.90482, 3.14658", \
            "0.0685776, 0.285173, 0.44655, 0.713042, 1.15995, 1.90498, 3.14665", \
            "0.0924091, 0.292438, 0.447874, 0.714634, 1.16102, 1.90554, 3.14703", \
            "0.133471, 0.333539, 0.471538, 0.72109, 1.1633, 1.90717, 3.14817", \
            "0.197713, 0.437152, 0.572047, 0.787583, 1.18879, 1.91166, 3.15303", \
            "0.296048, 0.609405, 0.767182, 0.996422, 1.35305, 1.99846, 3.1686" \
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
            "0.0298768, 0.0939474, 0.137415, 0.209093, 0.328864, 0.528321, 0.860606", \
            "0.0594021, 0.127606, 0.171117, 0.242811, 0.362647, 0.562105, 0.894406", \
            "0.078228, 0.161164, 0.20475, 0.276655, 0.396436, 0.595844, 0.928133", \
            "0.103234, 0.222298, 0.272355, 0.344461, 0.464456, 0.663876, 0.996001", \
            "0.133752, 0.307126, 0.381371, 0.475792, 0.600328, 0.800333, 1.13257", \
            "0.166839, 0.415819, 0.526054, 0.667444, 0.846763, 1.07178, 1.40422", \
            "0.194896, 0.546079, 0.706403, 0.915909, 1.18441, 1.52147, 1.94084" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0251128, 0.115371, 0.17806, 0.281911, 0.455693, 0.74529, 1.22792", \
            "0.0392948, 0.116179, 0.178504, 0.281962, 0.45581, 0.745377, 1.22797", \
            "0.0558539, 0.124039, 0.181266, 0.282678, 0.456276, 0.745598, 1.22811", \
            "0.0830584, 0.158039, 0.204067, 0.292902, 0.458647, 0.746517, 1.22866", \
            "0.126055, 0.23417, 0.280312, 0.349343, 0.487875, 0.755156, 1.23047", \
            "0.189897, 0.354077, 0.421115, 0.50731, 0.623726, 0.83713, 1.2599", \
            "0.295056, 0.536972, 0.639226, 0.768502, 0.929857, 1.13919, 1.47257" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0717707, 0.248851, 0.371247, 0.573514, 0.912088, 1.4763, 2.41661", \
            "0.0954639, 0.273519, 0.396257, 0.598831, 0.937624, 1.50199, 2.4424", \
            "0.114675, 0.295741, 0.418645, 0.621399, 0.960322, 1.52481, 2.46529", \
            "0.142503, 0.33992, 0.463342, 0.666402, 1.00563, 1.57054, 2.51155", \
            "0.180002, 0.423238, 0.552285, 0.755884, 1.09611, 1.66175, 2.60358", \
            "0.232396, 0.553416, 0.708133, 0.93228, 1.27517, 1.84029, 2.78263", \
            "0.317094, 0.746064, 0.946722, 1.22294, 1.61816, 2.20318, 3.14242" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052915, 0.284352, 0.445717, 0.712705, 1.15973, 1.90478, 3.14656", \
            "0.0544021, 0.284502, 0.445867, 0.712817, 1.15979, 1.90482, 3.14657", \
            "0.0631022, 0.285156, 0.44657, 0.713234, 1.16003, 1.90494, 3.14667", \
            "0.0816182, 0.290755, 0.447495, 0.714454, 1.16102, 1.90551, 3.14701", \
            "0.119288, 0.323954, 0.46777, 0.720747, 1.16319, 1.90759, 3.14812", \
            "0.187027, 0.412326, 0.548296, 0.775717, 1.1877, 1.91337, 3.15099", \
            "0.28996, 0.568702, 0.720246, 0.949123, 1.32142, 1.98704, 3.16999" \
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
            "0.030206, 0.0954967, 0.139164, 0.210956, 0.33076, 0.530086, 0.862013", \
            "0.0610921, 0.129172, 0.17289, 0.244666, 0.364498, 0.563813, 0.895758", \
            "0.0814805, 0.162843, 0.20655, 0.27844, 0.398276, 0.59753, 0.929485", \
            "0.10911, 0.224922, 0.274396, 0.34643, 0.466488, 0.665629, 0.997369", \
            "0.143657, 0.311656, 0.384989, 0.478365, 0.602353, 0.801867, 1.13404", \
            "0.183515, 0.423622, 0.532169, 0.672013, 0.84993, 1.07367, 1.40574", \
            "0.222807, 0.560767, 0.717346, 0.923968, 1.1902, 1.52542, 1.94309" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0273936, 0.117926, 0.18063, 0.284324, 0.45791, 0.74717, 1.22921", \
            "0.0401577, 0.118166, 0.18082, 0.284395, 0.458053, 0.747212, 1.22923", \
            "0.0573646, 0.126092, 0.18357, 0.285381, 0.458478, 0.747543, 1.22943", \
            "0.0853982, 0.159022, 0.205648, 0.294604, 0.460719, 0.74807, 1.22966", \
            "0.128641, 0.234954, 0.281051, 0.350457, 0.490208, 0.756645, 1.23155", \
            "0.192474, 0.354883, 0.422584, 0.508538, 0.624318, 0.839332, 1.2613", \
            "0.293953, 0.53782, 0.640655, 0.768524, 0.931761, 1.14014, 1.46794" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0742856, 0.251149, 0.37352, 0.575778, 0.91434, 1.47855, 2.41885", \
            "0.098196, 0.275945, 0.398624, 0.601144, 0.939902, 1.50425, 2.44464", \
            "0.116923, 0.296519, 0.419312, 0.621944, 0.960821, 1.52526, 2.46572", \
            "0.14394, 0.335503, 0.458607, 0.661503, 1.00058, 1.56512, 2.5057", \
            "0.179462, 0.406985, 0.535753, 0.73903, 1.0788, 1.64386, 2.58514", \
            "0.223561, 0.518198, 0.667457, 0.889444, 1.23354, 1.80015, 2.74295", \
            "0.291602, 0.686592, 0.872751, 1.13592, 1.52368, 2.11135, 3.05129" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0529325, 0.284344, 0.44574, 0.712682, 1.15971, 1.90478, 3.14655", \
            "0.0535819, 0.284594, 0.445891, 0.712796, 1.15977, 1.90482, 3.14658", \
            "0.0592612, 0.285138, 0.446431, 0.713069, 1.15996, 1.90497, 3.14665", \
            "0.0731908, 0.289882, 0.447797, 0.714571, 1.16083, 1.90546, 3.14698", \
            "0.103686, 0.316507, 0.464651, 0.720572, 1.16257, 1.90714, 3.14846", \
            "0.16867, 0.388657, 0.530969, 0.766901, 1.18524, 1.91419, 3.15136", \
            "0.277633, 0.526561, 0.676313, 0.915008, 1.30188, 1.98279, 3.17159" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00583963, 0.00614014, 0.00616471, 0.00619018, 0.0061955, 0.0062079, 0.0062105", \
            "0.00567095, 0.00594282, 0.00604999, 0.00610564, 0.006151, 0.0061794, 0.0062024", \
            "0.00572551, 0.00586619, 0.00590987, 0.00601007, 0.0060939, 0.0061411, 0.0061647", \
            "0.00610697, 0.00589745, 0.00587691, 0.00587466, 0.0058615, 0.0060437, 0.0061003", \
            "0.00702065, 0.00632019, 0.00617915, 0.00595511, 0.005844, 0.0055924, 0.0059352", \
            "0.00906837, 0.00753457, 0.00717558, 0.0068329, 0.0063187, 0.0058456, 0.0052902", \
            "0.0135614, 0.0108297, 0.00997225, 0.0091327, 0.0083276, 0.0073936, 0.0063628" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000462849, 0.000712502, 0.000737362, 0.000753913, 0.000764997, 0.000772524, 0.000777948", \
            "0.000256012, 0.000540609, 0.000608702, 0.000666238, 0.000707832, 0.000736539, 0.000756031", \
            "0.000356493, 0.000470167, 0.000538407, 0.000602652, 0.000659356, 0.00070046, 0.000729278", \
            "0.000697625, 0.00052355, 0.000544495, 0.000587232, 0.000632902, 0.000680795, 0.000715433", \
            "0.00154627, 0.000924973, 0.000814648, 0.000749887, 0.000728534, 0.000724263, 0.000738845", \
            "0.00352115, 0.00217248, 0.00182915, 0.00151783, 0.00126773, 0.00108792, 0.000958492", \
            "0.00784733, 0.00530612, 0.00457937, 0.00381115, 0.00304205, 0.00238337, 0.00184271" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00707385, 0.00728829, 0.00731857, 0.0073389, 0.0073609, 0.0073822, 0.0073989", \
            "0.00688271, 0.00709637, 0.00719845, 0.0072678, 0.0073057, 0.0073425, 0.0073737", \
            "0.00696143, 0.00706178, 0.00707686, 0.0071785, 0.0072556, 0.0073052, 0.0073364", \
            "0.0072668, 0.00709757, 0.00707335, 0.0070602, 0.0070629, 0.007219, 0.0072851", \
            "0.00817964, 0.00753674, 0.00738598, 0.0071754, 0.0070502, 0.0068136, 0.0071456", \
            "0.0101464, 0.00880964, 0.0084502, 0.0081063, 0.0075545, 0.0071214, 0.0065714", \
            "0.0144102, 0.0121431, 0.0113207, 0.0104729, 0.0096457, 0.0086761, 0.0074123" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000602485, 0.000747629, 0.000762375, 0.000772529, 0.000779493, 0.000784449, 0.000788485", \
            "0.000377046, 0.000618512, 0.000668763, 0.000709306, 0.000738647, 0.000758922, 0.000772614", \
            "0.000347101, 0.000536675, 0.000597828, 0.00065181, 0.000695239, 0.000727, 0.00074922", \
            "0.000460541, 0.000504812, 0.000552275, 0.000606773, 0.000657611, 0.000700563, 0.00073287", \
            "0.000995207, 0.00068788, 0.000654497, 0.000649357, 0.000665167, 0.000693022, 0.000722841", \
            "0.00265008, 0.00157263, 0.00133807, 0.00113386, 0.000982153, 0.000885709, 0.00083186", \
            "0.00655798, 0.00420936, 0.00356833, 0.00293753, 0.00233728, 0.00183553, 0.00149006" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00825306, 0.00842126, 0.00846418, 0.0084926, 0.0085308, 0.008567, 0.0085901", \
            "0.00804834, 0.00822948, 0.00832806, 0.0083971, 0.0084537, 0.0085024, 0.0085434", \
            "0.00811702, 0.00821096, 0.00822061, 0.0083195, 0.0084003, 0.0084644, 0.0085105", \
            "0.00842754, 0.00827013, 0.00822332, 0.0081903, 0.008223, 0.0083829, 0.0084534", \
            "0.00928143, 0.00872668, 0.00856123, 0.0083662, 0.0082209, 0.0079715, 0.008323", \
            "0.011308, 0.0100315, 0.00965172, 0.0093214, 0.0087552, 0.008351, 0.0077717", \
            "0.0156628, 0.0134625, 0.0126264, 0.0117764, 0.0109421, 0.0099059, 0.0088299" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000603666, 0.000752408, 0.000767087, 0.000777197, 0.000784138, 0.000789084, 0.000793118", \
            "0.000382379, 0.000621676, 0.000672575, 0.000712713, 0.00074205, 0.000762324, 0.000776328", \
            "0.000334443, 0.000533339, 0.000598681, 0.00065227, 0.000696983, 0.000729315, 0.000751878", \
            "0.000362424, 0.000474255, 0.00053026, 0.000594242, 0.00064942, 0.000697583, 0.000733345", \
            "0.000706736, 0.000566381, 0.000568459, 0.000591818, 0.000629283, 0.000670661, 0.000710836", \
            "0.00216108, 0.0012742, 0.00110127, 0.00096403, 0.000864725, 0.000810059, 0.000785939", \
            "0.00610375, 0.00376748, 0.0031768, 0.00261062, 0.0021025, 0.00167547, 0.00137119" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0092512, 0.009441, 0.00948185, 0.0095233, 0.0095775, 0.0096305, 0.0096797", \
            "0.0091, 0.00925994, 0.00935904, 0.0094255, 0.0094881, 0.0095397, 0.0096057", \
            "0.0091995, 0.00926266, 0.00925622, 0.0093617, 0.0094397, 0.0095138, 0.009572", \
            "0.00951301, 0.00933716, 0.00931089, 0.0092609, 0.0092807, 0.0094462, 0.009529", \
            "0.0104078, 0.00985394, 0.00966588, 0.0094562, 0.0093182, 0.0090306, 0.0093965", \
            "0.0124698, 0.0111997, 0.0108305, 0.0104735, 0.0098705, 0.0094474, 0.0088764", \
            "0.016865, 0.0147289, 0.0138763, 0.0130022, 0.0121656, 0.0110617, 0.009963" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000592837, 0.000720123, 0.000733139, 0.000742123, 0.000748343, 0.000752839, 0.000756594", \
            "0.000394262, 0.000606329, 0.00065111, 0.000686565, 0.000712593, 0.00073065, 0.00074324", \
            "0.00034334, 0.000523983, 0.000580704, 0.000630729, 0.000670269, 0.000699011, 0.00071917", \
            "0.000352804, 0.000462349, 0.000516247, 0.000572705, 0.000626311, 0.000669049, 0.00070074", \
            "0.000577064, 0.000513562, 0.000527357, 0.000557918, 0.000598009, 0.00063899, 0.000677577", \
            "0.00181146, 0.00109502, 0.00096739, 0.000865947, 0.000796087, 0.000760369, 0.000744967", \
            "0.00571051, 0.00345054, 0.00290304, 0.00240106, 0.00194924, 0.0015819, 0.00129105" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00320992;
      rise_capacitance : 0.00320498;
      fall_capacitance : 0.00321486;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00310206;
      rise_capacitance : 0.00312415;
      fall_capacitance : 0.00307997;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00307518;
      rise_capacitance : 0.00310439;
      fall_capacitance : 0.00304597;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002873;
      rise_capacitance : 0.00290323;
      fall_capacitance : 0.00284277;
    }
  }
}
