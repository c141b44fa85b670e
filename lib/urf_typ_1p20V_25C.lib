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
    cell_leakage_power : 80.2185;
    leakage_power () {
      value : 75.3753;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 81.4596;
      when : "!A&!B&!C&D";
    }
    leakage_power () {
      value : 62.0504;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 88.5815;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 58.5605;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 67.4724;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 44.7813;
      when : "!A&B&C&!D";
    }
    leakage_power () {
      value : 108.671;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 57.4825;
      when : "A&!B&!C&!D";
    }
    leakage_power () {
      value : 64.5303;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 43.5922;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 82.7323;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 40.7488;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 58.6555;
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
            "0.0254584, 0.0885688, 0.131863, 0.203315, 0.322928, 0.522273, 0.854483", \
            "0.0512277, 0.122136, 0.165563, 0.237147, 0.356805, 0.556205, 0.888437", \
            "0.0654932, 0.155611, 0.199103, 0.270815, 0.390566, 0.589899, 0.922164", \
            "0.0838037, 0.214359, 0.266317, 0.33861, 0.458592, 0.657896, 0.989947", \
            "0.10348, 0.294384, 0.3717, 0.468587, 0.594084, 0.793804, 1.12609", \
            "0.121128, 0.395228, 0.510355, 0.655633, 0.838143, 1.06527, 1.39801", \
            "0.12379, 0.512434, 0.680694, 0.896025, 1.17043, 1.51153, 1.93366" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019603, 0.109557, 0.172192, 0.275837, 0.449506, 0.73897, 1.22149", \
            "0.0364908, 0.110423, 0.172287, 0.276043, 0.449613, 0.739066, 1.22154", \
            "0.0529412, 0.119671, 0.1756, 0.276826, 0.44997, 0.739382, 1.22171", \
            "0.0795548, 0.155239, 0.199681, 0.287423, 0.452634, 0.739885, 1.22235", \
            "0.12049, 0.231434, 0.277579, 0.346436, 0.483998, 0.749559, 1.22485", \
            "0.188047, 0.3508, 0.41916, 0.504752, 0.620464, 0.832176, 1.25452", \
            "0.298555, 0.537407, 0.638169, 0.765185, 0.927921, 1.13619, 1.46821" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0543688, 0.232478, 0.354862, 0.55719, 0.895828, 1.46007, 2.40039", \
            "0.0787389, 0.256724, 0.379391, 0.582109, 0.921017, 1.48546, 2.42592", \
            "0.0991955, 0.282408, 0.404935, 0.607232, 0.946166, 1.51071, 2.45124", \
            "0.128957, 0.336184, 0.458218, 0.659826, 0.997614, 1.56173, 2.50224", \
            "0.171649, 0.440683, 0.567543, 0.768111, 1.10483, 1.66666, 2.60524", \
            "0.233381, 0.591239, 0.759557, 0.987633, 1.32336, 1.88212, 2.81773", \
            "0.325404, 0.798206, 1.02502, 1.33211, 1.74768, 2.322, 3.25326" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0533483, 0.284729, 0.446122, 0.713106, 1.16013, 1.90518, 3.14696", \
            "0.0599651, 0.285046, 0.446267, 0.713227, 1.1602, 1.90523, 3.14698", \
            "0.0758517, 0.285389, 0.446795, 0.713655, 1.16043, 1.90534, 3.14708", \
            "0.101844, 0.296179, 0.448669, 0.714527, 1.16123, 1.90598, 3.1474", \
            "0.14184, 0.348458, 0.480402, 0.724814, 1.16306, 1.90764, 3.14857", \
            "0.206648, 0.472982, 0.602886, 0.811279, 1.20025, 1.91408, 3.15259", \
            "0.312471, 0.661949, 0.833082, 1.06591, 1.40738, 2.02263, 3.17037" \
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
            "0.0281295, 0.0914239, 0.134713, 0.206204, 0.325854, 0.525192, 0.857383", \
            "0.0562339, 0.125039, 0.168497, 0.240005, 0.359726, 0.559078, 0.891294", \
            "0.0731577, 0.158568, 0.20213, 0.273698, 0.393512, 0.592775, 0.92502", \
            "0.0950439, 0.218643, 0.269486, 0.34161, 0.461628, 0.660807, 0.992889", \
            "0.120916, 0.301189, 0.376752, 0.472296, 0.597293, 0.797348, 1.12943", \
            "0.146731, 0.405956, 0.518794, 0.661572, 0.842442, 1.06838, 1.40172", \
            "0.162879, 0.530066, 0.693845, 0.906218, 1.1778, 1.51644, 1.93725" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022671, 0.112715, 0.175354, 0.27906, 0.452764, 0.742314, 1.22482", \
            "0.03807, 0.113168, 0.175718, 0.279209, 0.45292, 0.742383, 1.22486", \
            "0.0546562, 0.12182, 0.178504, 0.280124, 0.45335, 0.742683, 1.22504", \
            "0.0820212, 0.156851, 0.20232, 0.29032, 0.455259, 0.743148, 1.22541", \
            "0.123867, 0.23239, 0.279551, 0.347588, 0.485848, 0.750987, 1.22718", \
            "0.187505, 0.352693, 0.419958, 0.506928, 0.622563, 0.834231, 1.25538", \
            "0.295037, 0.53811, 0.638968, 0.767978, 0.929381, 1.13714, 1.46852" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0654056, 0.242469, 0.36486, 0.567131, 0.905701, 1.46991, 2.41022", \
            "0.0894596, 0.267559, 0.3903, 0.592877, 0.931671, 1.49604, 2.43645", \
            "0.109673, 0.292456, 0.415425, 0.618365, 0.957287, 1.52175, 2.46224", \
            "0.139134, 0.342998, 0.4663, 0.669394, 1.00876, 1.57336, 2.51394", \
            "0.180083, 0.439523, 0.56838, 0.771714, 1.11142, 1.67659, 2.61739", \
            "0.241886, 0.587497, 0.749619, 0.975744, 1.31731, 1.88227, 2.82484", \
            "0.338642, 0.798747, 1.01553, 1.30896, 1.71424, 2.297, 3.23586" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0532996, 0.284758, 0.446143, 0.713094, 1.16012, 1.90519, 3.14696", \
            "0.0564777, 0.285028, 0.446244, 0.713209, 1.16019, 1.90522, 3.14697", \
            "0.0688675, 0.285552, 0.446952, 0.713457, 1.16034, 1.90538, 3.14705", \
            "0.0926651, 0.292789, 0.44828, 0.715108, 1.16143, 1.90591, 3.14744", \
            "0.133727, 0.333199, 0.471952, 0.721332, 1.16371, 1.90751, 3.14866", \
            "0.198144, 0.437545, 0.572455, 0.787884, 1.18914, 1.91204, 3.15341", \
            "0.294803, 0.60843, 0.767631, 0.99682, 1.35306, 1.99823, 3.16908" \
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
            "0.0299704, 0.0941022, 0.137603, 0.209269, 0.329045, 0.528507, 0.860794", \
            "0.059607, 0.127737, 0.17127, 0.24299, 0.362821, 0.562299, 0.894593", \
            "0.078457, 0.16132, 0.20495, 0.276777, 0.396616, 0.596008, 0.928301", \
            "0.103849, 0.222468, 0.272543, 0.344518, 0.4644, 0.664061, 0.996201", \
            "0.134596, 0.307548, 0.381755, 0.475985, 0.600722, 0.800497, 1.13273", \
            "0.167779, 0.416444, 0.526436, 0.667656, 0.847008, 1.07186, 1.40474", \
            "0.196156, 0.546683, 0.706989, 0.916385, 1.18484, 1.52202, 1.94104" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0252203, 0.115666, 0.178375, 0.282153, 0.455939, 0.745525, 1.22816", \
            "0.0394294, 0.116064, 0.178635, 0.282289, 0.456045, 0.745612, 1.22822", \
            "0.0565119, 0.124541, 0.181517, 0.283104, 0.456519, 0.745864, 1.22836", \
            "0.0826901, 0.158026, 0.20418, 0.292579, 0.458134, 0.746738, 1.22887", \
            "0.125587, 0.234225, 0.280571, 0.34945, 0.489483, 0.755091, 1.23102", \
            "0.192335, 0.354748, 0.421746, 0.507483, 0.623877, 0.838333, 1.25968", \
            "0.291874, 0.538504, 0.640224, 0.768752, 0.929978, 1.1381, 1.47234" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0723317, 0.249458, 0.371854, 0.574121, 0.912692, 1.4769, 2.41721", \
            "0.0961692, 0.274207, 0.396952, 0.599515, 0.938308, 1.50267, 2.44308", \
            "0.115526, 0.296462, 0.419377, 0.622093, 0.961025, 1.5255, 2.46599", \
            "0.143656, 0.340663, 0.463853, 0.66688, 1.00637, 1.57134, 2.51205", \
            "0.181283, 0.424103, 0.552935, 0.75649, 1.09662, 1.66251, 2.60419", \
            "0.233848, 0.554147, 0.708915, 0.933113, 1.27563, 1.84159, 2.78345", \
            "0.318715, 0.746992, 0.947417, 1.22332, 1.61892, 2.2039, 3.14281" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0530206, 0.284737, 0.446151, 0.713102, 1.16013, 1.90518, 3.14696", \
            "0.0546613, 0.285003, 0.44632, 0.713196, 1.16018, 1.90521, 3.14697", \
            "0.0633338, 0.285575, 0.446738, 0.713486, 1.16037, 1.90539, 3.14703", \
            "0.0819921, 0.291269, 0.448181, 0.715098, 1.16109, 1.90594, 3.14729", \
            "0.119386, 0.323963, 0.467895, 0.721494, 1.16352, 1.90799, 3.14831", \
            "0.186646, 0.412138, 0.547748, 0.775497, 1.18831, 1.91229, 3.15354", \
            "0.289308, 0.568375, 0.720495, 0.953146, 1.32352, 1.98906, 3.1708" \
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
            "0.0303001, 0.0957563, 0.139432, 0.211254, 0.331076, 0.530419, 0.862353", \
            "0.0613827, 0.129413, 0.17313, 0.244987, 0.364819, 0.56416, 0.896097", \
            "0.0819667, 0.163089, 0.206816, 0.278732, 0.398611, 0.597866, 0.929819", \
            "0.109814, 0.225293, 0.274663, 0.34675, 0.466777, 0.665966, 0.997717", \
            "0.144954, 0.312177, 0.385439, 0.478726, 0.602762, 0.80254, 1.13437", \
            "0.184891, 0.424421, 0.532761, 0.672412, 0.850286, 1.07396, 1.40607", \
            "0.224549, 0.561437, 0.718436, 0.924644, 1.1908, 1.52591, 1.94361" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0276863, 0.1183, 0.180931, 0.284679, 0.458268, 0.747533, 1.22957", \
            "0.040769, 0.118833, 0.181369, 0.284889, 0.458418, 0.747589, 1.22959", \
            "0.0577871, 0.126313, 0.183898, 0.285735, 0.458789, 0.747915, 1.2298", \
            "0.0858733, 0.159107, 0.206025, 0.295038, 0.460912, 0.749032, 1.23006", \
            "0.127459, 0.235056, 0.281622, 0.351678, 0.490851, 0.756069, 1.23175", \
            "0.193181, 0.354927, 0.422647, 0.508515, 0.624771, 0.838521, 1.26161", \
            "0.296929, 0.53869, 0.640974, 0.76973, 0.932013, 1.14031, 1.47001" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0750754, 0.251991, 0.374362, 0.576616, 0.915178, 1.47938, 2.41969", \
            "0.0992747, 0.276975, 0.39967, 0.602183, 0.940944, 1.50529, 2.44568", \
            "0.118178, 0.297655, 0.420438, 0.62307, 0.961947, 1.52639, 2.46685", \
            "0.145494, 0.336666, 0.4598, 0.662693, 1.00177, 1.56632, 2.50689", \
            "0.181377, 0.408294, 0.537052, 0.740342, 1.07996, 1.64541, 2.58681", \
            "0.225773, 0.519498, 0.668759, 0.890739, 1.23528, 1.80117, 2.74429", \
            "0.293476, 0.688315, 0.873922, 1.13755, 1.52517, 2.112, 3.0523" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0530784, 0.284738, 0.446118, 0.713084, 1.16012, 1.90518, 3.14695", \
            "0.0538121, 0.28505, 0.44634, 0.713199, 1.1602, 1.90523, 3.14699", \
            "0.0594644, 0.28557, 0.446814, 0.71348, 1.16036, 1.90538, 3.14706", \
            "0.0731734, 0.289788, 0.448268, 0.715099, 1.16133, 1.9058, 3.14742", \
            "0.103474, 0.316619, 0.464831, 0.720533, 1.1637, 1.90725, 3.14856", \
            "0.167904, 0.387907, 0.530965, 0.767511, 1.18683, 1.91449, 3.15168", \
            "0.277801, 0.525888, 0.675913, 0.916154, 1.30172, 1.98286, 3.17305" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00578213, 0.00608614, 0.00610965, 0.00613456, 0.0061452, 0.0061552, 0.0061557", \
            "0.00561732, 0.00588779, 0.00599498, 0.00605114, 0.0060969, 0.0061248, 0.0061477", \
            "0.00566026, 0.00581392, 0.00585358, 0.00595817, 0.0060338, 0.0060865, 0.006118", \
            "0.00605416, 0.00583641, 0.00582071, 0.00581904, 0.0058068, 0.0059889, 0.0060465", \
            "0.006966, 0.00626122, 0.00612036, 0.00589878, 0.0057886, 0.0055376, 0.0058808", \
            "0.00906696, 0.00747484, 0.007116, 0.0067849, 0.0062644, 0.0058396, 0.0052353", \
            "0.0135192, 0.01077, 0.00991354, 0.009075, 0.0082899, 0.0073367, 0.0063075" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000576612, 0.000825706, 0.000850642, 0.000867312, 0.00087834, 0.000885886, 0.0008915", \
            "0.000366264, 0.000653103, 0.000721408, 0.000779184, 0.000820993, 0.000849855, 0.000869451", \
            "0.000464877, 0.000582123, 0.000650603, 0.000715129, 0.000772228, 0.000813602, 0.000842604", \
            "0.000804673, 0.000634563, 0.000656004, 0.00069921, 0.000745245, 0.000793516, 0.000828467", \
            "0.00165044, 0.00103496, 0.00092527, 0.00086109, 0.000840289, 0.000836446, 0.000851398", \
            "0.00362262, 0.00228126, 0.00193867, 0.00162808, 0.00137867, 0.00119939, 0.00107048", \
            "0.00794352, 0.00541292, 0.00468745, 0.00392033, 0.00315196, 0.00249395, 0.00195397" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00701869, 0.00722955, 0.00725919, 0.0072811, 0.0073069, 0.0073264, 0.0073428", \
            "0.00682696, 0.00703922, 0.00714077, 0.0072097, 0.0072475, 0.0072844, 0.0073148", \
            "0.00690656, 0.00700429, 0.00702081, 0.0071212, 0.007198, 0.0072479, 0.0072788", \
            "0.00720032, 0.00702731, 0.00700847, 0.0069938, 0.0070134, 0.0071621, 0.0072269", \
            "0.00807627, 0.00748169, 0.00732581, 0.0071152, 0.0069864, 0.0067554, 0.007079", \
            "0.0100865, 0.00875056, 0.00839401, 0.0080507, 0.0074971, 0.0070646, 0.0066586", \
            "0.0143503, 0.0120774, 0.0112642, 0.0104185, 0.0095906, 0.0086201, 0.0073357" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000717927, 0.000859791, 0.000874333, 0.000884361, 0.000891254, 0.000896171, 0.000900184", \
            "0.000492538, 0.000731827, 0.000781582, 0.000821841, 0.000850941, 0.000871064, 0.000884972", \
            "0.000462695, 0.000650389, 0.00071102, 0.000764584, 0.000807659, 0.000839186, 0.000861255", \
            "0.000574413, 0.000618805, 0.000665922, 0.000719831, 0.0007704, 0.000813001, 0.000845062", \
            "0.00110433, 0.000802248, 0.000767873, 0.000762583, 0.000778308, 0.000805819, 0.000835291", \
            "0.00275004, 0.00168389, 0.00145049, 0.0012465, 0.00109507, 0.000998564, 0.000944588", \
            "0.00665737, 0.00431202, 0.00367822, 0.00304853, 0.00244851, 0.001948, 0.00160244" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0082243, 0.00841087, 0.00843856, 0.0084821, 0.0085073, 0.0085488, 0.0085817", \
            "0.00803243, 0.00822216, 0.00831794, 0.0083768, 0.0084341, 0.0084847, 0.0085281", \
            "0.00807368, 0.00817864, 0.00819766, 0.0083007, 0.0083866, 0.0084464, 0.0084901", \
            "0.00840973, 0.00824734, 0.00820773, 0.0081832, 0.0082009, 0.0083671, 0.0084376", \
            "0.00931425, 0.00870188, 0.00854808, 0.0083462, 0.0082107, 0.0079563, 0.0082974", \
            "0.0112752, 0.0100143, 0.00962664, 0.0092976, 0.008738, 0.0083142, 0.0076868", \
            "0.0155827, 0.0134345, 0.0125971, 0.0117586, 0.0109187, 0.0099357, 0.0088528" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000718262, 0.000864147, 0.000878721, 0.000888788, 0.00089571, 0.000900648, 0.000904677", \
            "0.000495934, 0.000733737, 0.0007844, 0.000824388, 0.000853635, 0.000873858, 0.000887833", \
            "0.00044825, 0.000645751, 0.000708259, 0.00076433, 0.000809036, 0.000841307, 0.000863833", \
            "0.00047702, 0.000584544, 0.000642039, 0.000703387, 0.00076234, 0.000807724, 0.000842785", \
            "0.000808631, 0.000675605, 0.000677769, 0.000700719, 0.000739649, 0.000781594, 0.000821686", \
            "0.00224939, 0.00137321, 0.00120577, 0.00107153, 0.000971837, 0.00091818, 0.000897588", \
            "0.00618135, 0.00385944, 0.00326813, 0.0027085, 0.0022049, 0.0017819, 0.00148683" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00928619, 0.0094769, 0.00951556, 0.0095679, 0.0096233, 0.0096773, 0.0097272", \
            "0.00915643, 0.00930699, 0.00940453, 0.0094651, 0.0095309, 0.0095919, 0.0096533", \
            "0.00923189, 0.00929336, 0.00929701, 0.0094044, 0.0094907, 0.0095605, 0.0096196", \
            "0.00953429, 0.00938574, 0.00934035, 0.0092977, 0.0093241, 0.0094917, 0.009576", \
            "0.0103991, 0.00988567, 0.00970493, 0.0094767, 0.009348, 0.0091241, 0.0094543", \
            "0.0124775, 0.0112371, 0.010871, 0.0105029, 0.0099198, 0.009482, 0.0089237", \
            "0.0169381, 0.0147536, 0.013915, 0.0130544, 0.0122084, 0.0111525, 0.0098053" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000699288, 0.000824584, 0.000837509, 0.000846462, 0.000852666, 0.000857159, 0.000860913", \
            "0.000500806, 0.000709603, 0.000754338, 0.000790026, 0.000816015, 0.000834049, 0.000846614", \
            "0.000447466, 0.00062802, 0.000684861, 0.00073479, 0.000774305, 0.000803039, 0.000823198", \
            "0.000454876, 0.000564783, 0.000618471, 0.000677422, 0.000727989, 0.0007709, 0.000802669", \
            "0.00066749, 0.000613001, 0.000628272, 0.000658623, 0.000699715, 0.000742541, 0.000781578", \
            "0.00187727, 0.00118175, 0.00105841, 0.000960647, 0.000894686, 0.000859081, 0.000846468", \
            "0.00574779, 0.0035151, 0.00297469, 0.00248166, 0.00203653, 0.00167054, 0.00138691" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00322522;
      rise_capacitance : 0.00322017;
      fall_capacitance : 0.00323026;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00309694;
      rise_capacitance : 0.00311892;
      fall_capacitance : 0.00307495;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00307075;
      rise_capacitance : 0.00308769;
      fall_capacitance : 0.0030538;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00289267;
      rise_capacitance : 0.00291084;
      fall_capacitance : 0.00287449;
    }
  }
}
