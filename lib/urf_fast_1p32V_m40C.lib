library (urf_fast_1p32V_m40C) {
  comment : "usable-regfile slices at fast_1p32V_m40C, characterised by char/characterise.py on the netlists of signoff extract";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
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
    cell_leakage_power : 241.832;
    leakage_power () {
      value : 237.74;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 299.285;
      when : "!A&!B&!C&D";
    }
    leakage_power () {
      value : 181.493;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 361.074;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 179.73;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 242.876;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 122.928;
      when : "!A&B&C&!D";
    }
    leakage_power () {
      value : 426.4;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 178.252;
      when : "A&!B&!C&!D";
    }
    leakage_power () {
      value : 240.01;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 121.879;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 304.764;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 119.685;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 184.373;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 64.0615;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 604.762;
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
            "0.0184901, 0.058795, 0.0863526, 0.131826, 0.207921, 0.334737, 0.546117", \
            "0.0355774, 0.0902168, 0.117925, 0.163471, 0.239579, 0.36643, 0.577813", \
            "0.0428921, 0.118489, 0.149281, 0.195058, 0.271274, 0.398056, 0.609363", \
            "0.050566, 0.156917, 0.201214, 0.257363, 0.334464, 0.461644, 0.672964", \
            "0.0542569, 0.203956, 0.267931, 0.350008, 0.454399, 0.588611, 0.800725", \
            "0.0455336, 0.255072, 0.346476, 0.465076, 0.618189, 0.811364, 1.05407", \
            "0.00629744, 0.297347, 0.426706, 0.595401, 0.816257, 1.09978, 1.45718" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128439, 0.0703934, 0.110505, 0.177176, 0.288763, 0.474881, 0.785072", \
            "0.0306371, 0.0751511, 0.112025, 0.177501, 0.288931, 0.474967, 0.785165", \
            "0.0443369, 0.0923561, 0.122769, 0.181755, 0.289352, 0.475173, 0.785368", \
            "0.066265, 0.131914, 0.160905, 0.208515, 0.3026, 0.477863, 0.786246", \
            "0.101641, 0.195128, 0.23555, 0.288885, 0.365949, 0.513258, 0.795937", \
            "0.161065, 0.294349, 0.35168, 0.426477, 0.523961, 0.654226, 0.888055", \
            "0.260783, 0.454306, 0.537047, 0.643428, 0.781474, 0.96301, 1.19704" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0378951, 0.161906, 0.246867, 0.387178, 0.621934, 1.01306, 1.66486", \
            "0.0600769, 0.184805, 0.269744, 0.410166, 0.645111, 1.03641, 1.68832", \
            "0.0759382, 0.20971, 0.294196, 0.434037, 0.668589, 1.05983, 1.71172", \
            "0.099912, 0.261626, 0.345289, 0.484543, 0.717672, 1.10753, 1.75906", \
            "0.137525, 0.344015, 0.445902, 0.588436, 0.820306, 1.20816, 1.85624", \
            "0.196371, 0.4618, 0.593546, 0.776518, 1.03037, 1.41454, 2.05947", \
            "0.294913, 0.638524, 0.80636, 1.04156, 1.37156, 1.82698, 2.47539" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0371953, 0.201485, 0.315719, 0.504706, 0.821228, 1.34878, 2.22804", \
            "0.0491182, 0.201877, 0.315921, 0.504864, 0.821286, 1.34884, 2.22807", \
            "0.0613216, 0.204291, 0.316383, 0.505449, 0.821656, 1.34902, 2.22822", \
            "0.0811496, 0.226053, 0.326118, 0.507394, 0.822972, 1.34988, 2.22857", \
            "0.114578, 0.284694, 0.377508, 0.537409, 0.830871, 1.3529, 2.2297", \
            "0.170534, 0.381373, 0.491863, 0.64924, 0.909583, 1.38071, 2.23587", \
            "0.268283, 0.531649, 0.668136, 0.866727, 1.14647, 1.56984, 2.32808" \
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
            "0.0202735, 0.0606595, 0.0881662, 0.133691, 0.209781, 0.336604, 0.547944", \
            "0.0401294, 0.0921273, 0.119821, 0.165381, 0.241466, 0.368281, 0.579615", \
            "0.0496748, 0.120984, 0.151229, 0.19696, 0.273145, 0.399922, 0.611173", \
            "0.0604085, 0.160804, 0.204135, 0.259535, 0.336451, 0.463408, 0.674782", \
            "0.0691184, 0.210179, 0.272759, 0.353471, 0.456889, 0.590741, 0.802213", \
            "0.0696784, 0.26556, 0.354634, 0.470996, 0.622342, 0.814295, 1.05618", \
            "0.0463802, 0.317166, 0.441811, 0.606708, 0.824313, 1.10502, 1.4608" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0148439, 0.0726478, 0.112881, 0.179463, 0.29107, 0.477175, 0.787377", \
            "0.0322722, 0.0770667, 0.114182, 0.179704, 0.291287, 0.477267, 0.787405", \
            "0.0463694, 0.0938412, 0.124973, 0.184209, 0.291566, 0.477513, 0.787542", \
            "0.0684219, 0.133314, 0.162184, 0.209912, 0.304401, 0.479245, 0.788699", \
            "0.104458, 0.196575, 0.236918, 0.290094, 0.367154, 0.514206, 0.798356", \
            "0.161484, 0.295003, 0.353022, 0.428129, 0.526503, 0.656941, 0.88936", \
            "0.256441, 0.451988, 0.535257, 0.6429, 0.782568, 0.962504, 1.19986" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0460815, 0.169298, 0.254216, 0.394465, 0.629173, 1.02028, 1.67206", \
            "0.0656762, 0.191043, 0.276282, 0.416839, 0.65177, 1.04303, 1.69493", \
            "0.0793442, 0.213261, 0.298528, 0.43931, 0.674259, 1.0656, 1.71756", \
            "0.100818, 0.258542, 0.344155, 0.484693, 0.71985, 1.11134, 1.76318", \
            "0.136121, 0.333235, 0.432775, 0.57774, 0.812172, 1.20338, 1.85493", \
            "0.193394, 0.445907, 0.570442, 0.745456, 0.999395, 1.38913, 2.0403", \
            "0.286073, 0.616582, 0.776357, 0.998612, 1.31268, 1.75717, 2.41636" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0375621, 0.201465, 0.315664, 0.504718, 0.821225, 1.34878, 2.22804", \
            "0.0453895, 0.201737, 0.315861, 0.504878, 0.82129, 1.34882, 2.22808", \
            "0.0576595, 0.204054, 0.316246, 0.505409, 0.821651, 1.34905, 2.22822", \
            "0.0782471, 0.220292, 0.324308, 0.506793, 0.822393, 1.34989, 2.22872", \
            "0.111761, 0.269209, 0.364416, 0.530427, 0.829556, 1.35184, 2.23062", \
            "0.166668, 0.354477, 0.46231, 0.621035, 0.890662, 1.37591, 2.23617", \
            "0.25683, 0.493955, 0.620433, 0.805265, 1.08427, 1.52371, 2.30965" \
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
            "0.021307, 0.0623312, 0.0899718, 0.135571, 0.211771, 0.338658, 0.550052", \
            "0.0431961, 0.0937637, 0.121565, 0.167227, 0.243403, 0.37029, 0.581662", \
            "0.0543706, 0.123161, 0.153039, 0.198821, 0.275078, 0.401915, 0.613208", \
            "0.0677246, 0.164306, 0.206842, 0.261583, 0.338556, 0.46536, 0.676838", \
            "0.0811149, 0.216037, 0.277138, 0.356776, 0.459302, 0.592954, 0.804171", \
            "0.0898208, 0.275723, 0.362199, 0.476739, 0.626577, 0.817309, 1.0583", \
            "0.0828045, 0.33683, 0.457029, 0.618088, 0.832197, 1.11058, 1.4645" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166349, 0.0746961, 0.114983, 0.18159, 0.29331, 0.479455, 0.789755", \
            "0.0336667, 0.0789953, 0.116163, 0.181902, 0.293487, 0.479593, 0.789805", \
            "0.047996, 0.0951339, 0.126556, 0.1861, 0.293802, 0.479856, 0.790096", \
            "0.0706508, 0.134425, 0.163258, 0.211932, 0.306725, 0.481542, 0.79108", \
            "0.107102, 0.197557, 0.237853, 0.291374, 0.368565, 0.517806, 0.800692", \
            "0.162679, 0.296135, 0.353797, 0.4291, 0.526328, 0.658393, 0.889588", \
            "0.258489, 0.450591, 0.533536, 0.64218, 0.783063, 0.963423, 1.19879" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0509173, 0.174103, 0.259019, 0.399267, 0.633977, 1.02508, 1.67686", \
            "0.0691234, 0.19371, 0.278907, 0.419437, 0.654388, 1.04566, 1.69755", \
            "0.0809306, 0.212172, 0.297584, 0.438204, 0.67334, 1.06471, 1.71668", \
            "0.0985795, 0.249154, 0.335114, 0.475925, 0.711125, 1.10308, 1.75567", \
            "0.126901, 0.310553, 0.407324, 0.552855, 0.787613, 1.17912, 1.83279", \
            "0.175235, 0.407905, 0.523415, 0.69103, 0.942465, 1.33386, 1.98485", \
            "0.252514, 0.558116, 0.704381, 0.90913, 1.2044, 1.63805, 2.29955" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037537, 0.201467, 0.315703, 0.504702, 0.821212, 1.34877, 2.22805", \
            "0.042412, 0.201811, 0.315967, 0.504812, 0.821325, 1.34884, 2.22808", \
            "0.0519782, 0.203748, 0.31667, 0.505307, 0.821666, 1.34906, 2.22821", \
            "0.0712398, 0.216709, 0.323372, 0.507199, 0.822381, 1.34989, 2.2287", \
            "0.107557, 0.257987, 0.355888, 0.526829, 0.829809, 1.35193, 2.22982", \
            "0.162804, 0.333102, 0.436256, 0.601508, 0.878997, 1.37414, 2.23711", \
            "0.254049, 0.465425, 0.581563, 0.75908, 1.04309, 1.49569, 2.304" \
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
            "0.0214531, 0.0632422, 0.0910178, 0.136669, 0.212836, 0.339565, 0.550587", \
            "0.0449156, 0.0947996, 0.122693, 0.168331, 0.244474, 0.371176, 0.582187", \
            "0.0575136, 0.124594, 0.154172, 0.200013, 0.276089, 0.402825, 0.613771", \
            "0.0731177, 0.166909, 0.20874, 0.262989, 0.33983, 0.466509, 0.67739", \
            "0.0906727, 0.220476, 0.280644, 0.359298, 0.461139, 0.59388, 0.805019", \
            "0.107083, 0.284567, 0.36892, 0.481525, 0.629739, 0.819201, 1.05915", \
            "0.116069, 0.355472, 0.471715, 0.628474, 0.83921, 1.11478, 1.46699" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180196, 0.0765196, 0.116688, 0.183257, 0.294695, 0.480562, 0.790267", \
            "0.0347776, 0.0804637, 0.117823, 0.183575, 0.29495, 0.480645, 0.790312", \
            "0.0497865, 0.0962556, 0.127637, 0.187619, 0.295562, 0.481065, 0.790547", \
            "0.0724699, 0.135307, 0.164174, 0.213031, 0.308136, 0.482898, 0.79098", \
            "0.108961, 0.198878, 0.238821, 0.291968, 0.369067, 0.517029, 0.801384", \
            "0.166907, 0.296805, 0.354348, 0.429258, 0.528364, 0.658871, 0.891704", \
            "0.260698, 0.449613, 0.532473, 0.640795, 0.781388, 0.962601, 1.19938" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0526321, 0.175637, 0.260533, 0.400765, 0.635462, 1.02656, 1.67833", \
            "0.070224, 0.194172, 0.279308, 0.419789, 0.654686, 1.04594, 1.69782", \
            "0.0809578, 0.2096, 0.294804, 0.435413, 0.670373, 1.06168, 1.71363", \
            "0.0957204, 0.239104, 0.325316, 0.466153, 0.701094, 1.09256, 1.74445", \
            "0.116412, 0.287292, 0.382233, 0.527825, 0.762733, 1.15462, 1.80693", \
            "0.152271, 0.366001, 0.474599, 0.636568, 0.886839, 1.27899, 1.93079", \
            "0.210384, 0.489491, 0.623735, 0.813612, 1.0947, 1.52188, 2.18446" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0375268, 0.201434, 0.315684, 0.504712, 0.821218, 1.34878, 2.22805", \
            "0.0404053, 0.201839, 0.31598, 0.504865, 0.821284, 1.34884, 2.22807", \
            "0.0473078, 0.203268, 0.316291, 0.505236, 0.821665, 1.34902, 2.22817", \
            "0.0625204, 0.21376, 0.322281, 0.507585, 0.823022, 1.34962, 2.22872", \
            "0.0970925, 0.24604, 0.348874, 0.524581, 0.829921, 1.35277, 2.23065", \
            "0.154757, 0.311984, 0.416616, 0.586365, 0.872228, 1.37394, 2.2363", \
            "0.245272, 0.435555, 0.545092, 0.72076, 1.00485, 1.47758, 2.29501" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00716133, 0.00751006, 0.00760761, 0.00764878, 0.0076715, 0.0076915, 0.0076985", \
            "0.00727219, 0.00737775, 0.00738645, 0.00753218, 0.0075997, 0.0076462, 0.0076742", \
            "0.00779719, 0.00746824, 0.00742235, 0.00735538, 0.0075031, 0.0075926, 0.0076341", \
            "0.0091006, 0.00811522, 0.00786089, 0.00761518, 0.0074072, 0.0074364, 0.0075605", \
            "0.0120475, 0.00990472, 0.00938803, 0.00888258, 0.0081492, 0.0076066, 0.0070622", \
            "0.0183137, 0.0146244, 0.0134274, 0.01226, 0.0111049, 0.009584, 0.0082589", \
            "0.0309817, 0.0257064, 0.0235556, 0.0210866, 0.0185425, 0.0161487, 0.0134364" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000203866, 0.000603365, 0.000651862, 0.000684033, 0.000705384, 0.000719069, 0.000727809", \
            "0.000283617, 0.000401328, 0.000481912, 0.000552145, 0.000613599, 0.000658474, 0.000689073", \
            "0.000766464, 0.000488106, 0.000502426, 0.000542487, 0.000593149, 0.000636635, 0.000670032", \
            "0.00192594, 0.00105862, 0.00089582, 0.000795077, 0.000744572, 0.000712333, 0.000724162", \
            "0.00463018, 0.00275704, 0.00229735, 0.00184905, 0.00149407, 0.00122395, 0.00103651", \
            "0.0105796, 0.00708843, 0.006082, 0.00504085, 0.00400196, 0.00310398, 0.00238218", \
            "0.0230958, 0.0171976, 0.0152328, 0.0131512, 0.0108806, 0.00856927, 0.00651498" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00874353, 0.00897325, 0.00905161, 0.00910078, 0.0091226, 0.0091536, 0.0091689", \
            "0.00882588, 0.0088571, 0.00884412, 0.00898778, 0.0090608, 0.0090968, 0.0091431", \
            "0.00931947, 0.00899017, 0.00892416, 0.00887658, 0.0089799, 0.0090608, 0.0090997", \
            "0.0105954, 0.00966293, 0.00937194, 0.00912728, 0.0089066, 0.0089253, 0.0090375", \
            "0.0134877, 0.0115153, 0.0110011, 0.0104356, 0.0096837, 0.0091461, 0.0084434", \
            "0.0196751, 0.0163744, 0.0151975, 0.0139797, 0.0128069, 0.0112138, 0.0098326", \
            "0.0319578, 0.0275372, 0.0255522, 0.0231277, 0.0205204, 0.0179771, 0.0151692" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000392362, 0.000660021, 0.000690936, 0.000712301, 0.000726531, 0.000735715, 0.000741674", \
            "0.000213439, 0.000450685, 0.000529398, 0.000597373, 0.000650152, 0.000687746, 0.000713042", \
            "0.000407563, 0.000424967, 0.000479599, 0.000542148, 0.000601404, 0.000649078, 0.000683805", \
            "0.00127304, 0.000736451, 0.000673394, 0.000648184, 0.000652461, 0.000669038, 0.000691089", \
            "0.00374515, 0.00208676, 0.00172088, 0.00139711, 0.00115433, 0.000988226, 0.000881685", \
            "0.00942886, 0.0059964, 0.00504212, 0.00408391, 0.00320783, 0.00245074, 0.0018816", \
            "0.0214764, 0.0155908, 0.0136461, 0.0115803, 0.00945098, 0.00734991, 0.00556184" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0102412, 0.0104389, 0.0105076, 0.0105648, 0.0105976, 0.0106483, 0.0106823", \
            "0.0103105, 0.0103317, 0.0103106, 0.0104372, 0.010512, 0.0105715, 0.0106186", \
            "0.0107771, 0.0104704, 0.0103865, 0.0103392, 0.0104407, 0.0105273, 0.0105777", \
            "0.012107, 0.0111691, 0.0108703, 0.0106037, 0.0103805, 0.0104089, 0.0105188", \
            "0.0150636, 0.0131004, 0.0125378, 0.0119863, 0.0111991, 0.010634, 0.0100002", \
            "0.0214803, 0.0181744, 0.0169489, 0.0156679, 0.0144053, 0.0127872, 0.0113488", \
            "0.0342949, 0.0298517, 0.0277748, 0.0252537, 0.0225021, 0.0198439, 0.0168334" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000404584, 0.000665867, 0.000696047, 0.000716885, 0.000730785, 0.000739772, 0.000745614", \
            "0.000172438, 0.000442148, 0.000524467, 0.000594998, 0.000650364, 0.000689029, 0.000714962", \
            "0.000243955, 0.000367721, 0.000440222, 0.000517938, 0.00058449, 0.000639326, 0.000678014", \
            "0.000869255, 0.000564998, 0.000548786, 0.000560679, 0.000595194, 0.000637485, 0.000675978", \
            "0.00321447, 0.0017373, 0.00143834, 0.00119215, 0.0010103, 0.000896703, 0.000831057", \
            "0.00914024, 0.0056327, 0.00469146, 0.00378843, 0.00296581, 0.00228732, 0.00177502", \
            "0.0217878, 0.0157411, 0.0136701, 0.0114947, 0.00932793, 0.00726491, 0.00544504" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115756, 0.0117691, 0.0118357, 0.0118977, 0.011943, 0.0120042, 0.0120495", \
            "0.0117093, 0.0116803, 0.0116509, 0.011783, 0.0118583, 0.0119112, 0.0119766", \
            "0.0122133, 0.0118508, 0.0117689, 0.0116967, 0.0118006, 0.0118859, 0.0119478", \
            "0.0134718, 0.0125996, 0.012277, 0.0120156, 0.011766, 0.0117812, 0.0119031", \
            "0.0166231, 0.0146233, 0.0140475, 0.0134164, 0.0126607, 0.0120486, 0.0113478", \
            "0.0233235, 0.0199446, 0.0186367, 0.0172873, 0.0159913, 0.0142849, 0.0126946", \
            "0.0370715, 0.0322431, 0.0300579, 0.0273736, 0.0244582, 0.0215963, 0.0185906" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000400996, 0.000631103, 0.000657777, 0.000676266, 0.000688613, 0.000696612, 0.000701841", \
            "0.000182048, 0.000431562, 0.000503954, 0.000566278, 0.000614775, 0.000649143, 0.00067222", \
            "0.00020578, 0.0003483, 0.000417303, 0.000489871, 0.000553792, 0.000603524, 0.000639033", \
            "0.000671125, 0.000482344, 0.000486491, 0.000515054, 0.000553277, 0.000596062, 0.000631401", \
            "0.00282435, 0.00152195, 0.00127986, 0.00107729, 0.000930203, 0.000839248, 0.000783413", \
            "0.00898065, 0.00542237, 0.00450035, 0.00363446, 0.0028727, 0.00222813, 0.0017381", \
            "0.0223989, 0.0161871, 0.0139682, 0.0116789, 0.00942841, 0.00736019, 0.0055743" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0033355;
      rise_capacitance : 0.00333395;
      fall_capacitance : 0.00333705;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00323088;
      rise_capacitance : 0.00325402;
      fall_capacitance : 0.00320773;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00321713;
      rise_capacitance : 0.00323369;
      fall_capacitance : 0.00320058;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00301544;
      rise_capacitance : 0.00304286;
      fall_capacitance : 0.00298801;
    }
  }
}
