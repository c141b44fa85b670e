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
      value : 181.492;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 361.074;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 179.729;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 242.875;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 122.927;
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
      value : 240.009;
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
      value : 119.684;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 184.373;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 64.0612;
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
            "0.0185411, 0.0588545, 0.0864189, 0.131878, 0.207977, 0.334794, 0.54617", \
            "0.0356976, 0.090274, 0.117975, 0.163504, 0.239633, 0.366485, 0.577862", \
            "0.0431719, 0.118541, 0.149372, 0.195115, 0.271329, 0.398016, 0.609347", \
            "0.0506216, 0.157005, 0.201257, 0.257423, 0.33454, 0.461697, 0.67302", \
            "0.05452, 0.204129, 0.268044, 0.350076, 0.454459, 0.588672, 0.80078", \
            "0.0457654, 0.255287, 0.346644, 0.4652, 0.618235, 0.811419, 1.05413", \
            "0.00685286, 0.297752, 0.426914, 0.595565, 0.816379, 1.09986, 1.45725" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0129243, 0.0704748, 0.110561, 0.177209, 0.288849, 0.474967, 0.785156", \
            "0.0307555, 0.0752542, 0.112187, 0.1776, 0.289019, 0.47504, 0.785214", \
            "0.0445318, 0.09228, 0.12305, 0.181986, 0.289425, 0.475541, 0.785493", \
            "0.0660601, 0.132101, 0.160865, 0.208673, 0.302734, 0.477925, 0.786312", \
            "0.102078, 0.195012, 0.235584, 0.288823, 0.366019, 0.513349, 0.796043", \
            "0.161329, 0.29484, 0.351987, 0.426504, 0.524213, 0.654884, 0.887842", \
            "0.261436, 0.454259, 0.537234, 0.643623, 0.781586, 0.962998, 1.19716" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381181, 0.162128, 0.24709, 0.387399, 0.622157, 1.01328, 1.66508", \
            "0.0603451, 0.18502, 0.269959, 0.410387, 0.645334, 1.03663, 1.68855", \
            "0.0761777, 0.209916, 0.294413, 0.434263, 0.668819, 1.06006, 1.71195", \
            "0.100296, 0.261842, 0.345506, 0.484755, 0.717898, 1.10775, 1.75928", \
            "0.138024, 0.344295, 0.446137, 0.588643, 0.820518, 1.20838, 1.85646", \
            "0.196997, 0.462161, 0.593855, 0.776778, 1.03058, 1.41476, 2.0597", \
            "0.295752, 0.638981, 0.806747, 1.0419, 1.37183, 1.82721, 2.4756" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0374349, 0.201739, 0.315971, 0.504959, 0.821485, 1.34904, 2.2283", \
            "0.0492519, 0.202129, 0.316155, 0.505116, 0.821551, 1.3491, 2.22833", \
            "0.0615101, 0.20458, 0.316695, 0.505693, 0.821887, 1.3493, 2.22848", \
            "0.0814002, 0.226255, 0.326168, 0.507634, 0.823247, 1.35014, 2.22884", \
            "0.114798, 0.284874, 0.377693, 0.537586, 0.831146, 1.35315, 2.22999", \
            "0.17095, 0.381576, 0.49205, 0.649409, 0.909776, 1.38086, 2.23614", \
            "0.268676, 0.531883, 0.668341, 0.86692, 1.14665, 1.57004, 2.32829" \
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
            "0.0203148, 0.0606993, 0.0882056, 0.133728, 0.209823, 0.336638, 0.547975", \
            "0.0402187, 0.0921699, 0.11986, 0.16542, 0.241492, 0.368318, 0.579644", \
            "0.0497958, 0.121058, 0.151269, 0.197024, 0.273182, 0.399958, 0.611204", \
            "0.0605949, 0.160908, 0.204208, 0.259577, 0.336668, 0.463461, 0.67483", \
            "0.0694684, 0.210357, 0.272855, 0.353558, 0.456908, 0.590604, 0.802312", \
            "0.0699812, 0.265742, 0.354701, 0.471168, 0.622316, 0.814274, 1.05621", \
            "0.0473635, 0.317427, 0.442003, 0.606875, 0.824382, 1.10511, 1.4609" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0148876, 0.0727345, 0.112975, 0.179555, 0.291137, 0.477263, 0.787456", \
            "0.0324956, 0.0773443, 0.114272, 0.179692, 0.291361, 0.477357, 0.787497", \
            "0.0464712, 0.0938144, 0.125058, 0.18434, 0.291646, 0.477571, 0.787676", \
            "0.0686051, 0.133395, 0.162237, 0.209958, 0.304595, 0.479344, 0.788716", \
            "0.104807, 0.196667, 0.237025, 0.290152, 0.367214, 0.514837, 0.799347", \
            "0.162172, 0.295187, 0.353096, 0.428025, 0.526447, 0.656324, 0.889333", \
            "0.255874, 0.452204, 0.53538, 0.643068, 0.782531, 0.962579, 1.20005" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046274, 0.16948, 0.254395, 0.394643, 0.629351, 1.02045, 1.67223", \
            "0.065926, 0.191228, 0.276471, 0.417027, 0.651953, 1.04322, 1.69511", \
            "0.0796649, 0.213456, 0.298713, 0.439497, 0.674452, 1.06578, 1.71774", \
            "0.101214, 0.25874, 0.344344, 0.48489, 0.720037, 1.11153, 1.76336", \
            "0.136606, 0.333486, 0.432985, 0.577923, 0.81234, 1.20358, 1.85512", \
            "0.194051, 0.446226, 0.570713, 0.745683, 0.999534, 1.38936, 2.04041", \
            "0.286907, 0.616994, 0.776685, 0.9989, 1.31292, 1.75738, 2.41654" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0376213, 0.201728, 0.315929, 0.504976, 0.821484, 1.34904, 2.2283", \
            "0.045516, 0.201985, 0.316099, 0.50513, 0.821536, 1.34909, 2.22834", \
            "0.0578505, 0.204294, 0.316469, 0.505688, 0.821888, 1.34931, 2.22847", \
            "0.0784353, 0.220454, 0.324524, 0.507022, 0.822656, 1.35015, 2.22897", \
            "0.112024, 0.269363, 0.364626, 0.530638, 0.829839, 1.35223, 2.23086", \
            "0.166789, 0.354654, 0.462511, 0.621219, 0.890293, 1.37617, 2.23632", \
            "0.257282, 0.494116, 0.620647, 0.805363, 1.0846, 1.52381, 2.30982" \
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
            "0.0213917, 0.062407, 0.0900795, 0.135679, 0.211872, 0.33876, 0.550155", \
            "0.0433066, 0.0938497, 0.121648, 0.167328, 0.24348, 0.370364, 0.581764", \
            "0.0546144, 0.123284, 0.153116, 0.19894, 0.275071, 0.402024, 0.613294", \
            "0.0681567, 0.164491, 0.206969, 0.261742, 0.33873, 0.465445, 0.676811", \
            "0.0817071, 0.21628, 0.277397, 0.356951, 0.459471, 0.592721, 0.804264", \
            "0.0906833, 0.276014, 0.362471, 0.476966, 0.626772, 0.817361, 1.05838", \
            "0.0837922, 0.337365, 0.457454, 0.618422, 0.832768, 1.1108, 1.46465" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167797, 0.074806, 0.115111, 0.181722, 0.293441, 0.479605, 0.789891", \
            "0.0339882, 0.0790992, 0.116356, 0.182028, 0.293648, 0.479672, 0.789941", \
            "0.0480617, 0.0951597, 0.126612, 0.186218, 0.294189, 0.479976, 0.790178", \
            "0.0711719, 0.13427, 0.163134, 0.211861, 0.306733, 0.481563, 0.790983", \
            "0.107016, 0.197702, 0.238323, 0.290856, 0.368727, 0.517023, 0.801246", \
            "0.164302, 0.296369, 0.354024, 0.428719, 0.526405, 0.657641, 0.891114", \
            "0.258973, 0.450814, 0.533671, 0.642376, 0.783021, 0.963495, 1.19895" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0512825, 0.174483, 0.259384, 0.399637, 0.634344, 1.02545, 1.67723", \
            "0.069589, 0.19413, 0.27933, 0.419869, 0.65481, 1.04608, 1.69797", \
            "0.0814744, 0.212582, 0.298009, 0.438704, 0.673771, 1.06513, 1.7171", \
            "0.0992026, 0.249483, 0.33545, 0.476392, 0.711542, 1.10346, 1.7561", \
            "0.127527, 0.310901, 0.407744, 0.553262, 0.788025, 1.17959, 1.83295", \
            "0.175976, 0.408367, 0.523885, 0.691486, 0.942974, 1.33407, 1.98553", \
            "0.253358, 0.558632, 0.705063, 0.909437, 1.20423, 1.63843, 2.29982" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037783, 0.201712, 0.315969, 0.504976, 0.821481, 1.34903, 2.22831", \
            "0.0424303, 0.202059, 0.31619, 0.505133, 0.821584, 1.34909, 2.22833", \
            "0.0521463, 0.203965, 0.316962, 0.505573, 0.82184, 1.34928, 2.22843", \
            "0.0710998, 0.216821, 0.323496, 0.507612, 0.822659, 1.35013, 2.2289", \
            "0.107594, 0.257953, 0.356057, 0.527053, 0.830037, 1.35168, 2.23071", \
            "0.162777, 0.333449, 0.436435, 0.601644, 0.879195, 1.37429, 2.23768", \
            "0.254008, 0.465929, 0.581632, 0.758332, 1.04117, 1.49639, 2.30324" \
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
            "0.0215444, 0.0634029, 0.0911586, 0.136843, 0.21302, 0.339746, 0.550778", \
            "0.0451935, 0.0949485, 0.122856, 0.168513, 0.244645, 0.371362, 0.582377", \
            "0.0577936, 0.124783, 0.154336, 0.200181, 0.276376, 0.402996, 0.613963", \
            "0.0736229, 0.167155, 0.208934, 0.263124, 0.339864, 0.466743, 0.677457", \
            "0.0913721, 0.220864, 0.280969, 0.359568, 0.461349, 0.594063, 0.805196", \
            "0.108243, 0.284957, 0.369539, 0.481909, 0.629956, 0.819423, 1.05945", \
            "0.117305, 0.356317, 0.472274, 0.629185, 0.839323, 1.11514, 1.46694" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181038, 0.0767306, 0.116931, 0.183425, 0.294978, 0.480798, 0.790492", \
            "0.0354306, 0.0806211, 0.118038, 0.183763, 0.29518, 0.480854, 0.79052", \
            "0.0495873, 0.0963699, 0.128166, 0.18777, 0.295949, 0.481331, 0.790728", \
            "0.0734281, 0.135423, 0.16429, 0.213021, 0.307004, 0.483518, 0.791848", \
            "0.109394, 0.198978, 0.238811, 0.29211, 0.369172, 0.517159, 0.80149", \
            "0.166168, 0.296861, 0.354479, 0.429526, 0.527617, 0.658927, 0.891843", \
            "0.261505, 0.450081, 0.532887, 0.641179, 0.780807, 0.962826, 1.20086" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0531801, 0.176177, 0.261059, 0.401293, 0.635994, 1.02709, 1.67886", \
            "0.0709459, 0.194848, 0.279976, 0.420462, 0.655359, 1.04661, 1.69849", \
            "0.0818365, 0.210284, 0.29559, 0.436077, 0.671082, 1.06239, 1.71434", \
            "0.0966955, 0.239872, 0.325993, 0.466905, 0.701902, 1.09335, 1.74524", \
            "0.117368, 0.288048, 0.382864, 0.52852, 0.763434, 1.15531, 1.80772", \
            "0.152996, 0.366625, 0.475313, 0.637214, 0.887503, 1.27965, 1.93141", \
            "0.211415, 0.49017, 0.624307, 0.814244, 1.09529, 1.52246, 2.18527" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03774, 0.201676, 0.315972, 0.504947, 0.821467, 1.34903, 2.22831", \
            "0.0405388, 0.20211, 0.316232, 0.505106, 0.821558, 1.3491, 2.22832", \
            "0.047428, 0.203567, 0.316973, 0.505669, 0.821794, 1.34932, 2.22848", \
            "0.0620597, 0.213735, 0.322572, 0.507648, 0.822924, 1.3498, 2.22893", \
            "0.0971189, 0.246211, 0.348955, 0.524735, 0.830316, 1.35305, 2.23089", \
            "0.15571, 0.312607, 0.417718, 0.586679, 0.872522, 1.37396, 2.23604", \
            "0.245872, 0.436195, 0.545148, 0.720686, 1.00561, 1.47755, 2.29801" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00710211, 0.00745219, 0.00755086, 0.00759068, 0.0076133, 0.0076334, 0.0076404", \
            "0.00721092, 0.00731905, 0.00732802, 0.00747508, 0.0075419, 0.0075886, 0.0076165", \
            "0.00772721, 0.00740493, 0.0073754, 0.00729998, 0.007445, 0.0075343, 0.0075746", \
            "0.00904391, 0.00805348, 0.00780165, 0.00755638, 0.0073464, 0.0073787, 0.007503", \
            "0.0120388, 0.00984607, 0.00933239, 0.00881198, 0.008091, 0.0075485, 0.0070047", \
            "0.0181919, 0.0145657, 0.0133525, 0.0121981, 0.0110542, 0.0095388, 0.0081826", \
            "0.030913, 0.0256415, 0.023495, 0.02101, 0.018481, 0.0160869, 0.0133775" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000324438, 0.000724217, 0.000772966, 0.000805277, 0.000826743, 0.000840502, 0.00084929", \
            "0.000399218, 0.000520792, 0.00060187, 0.000672512, 0.000734363, 0.000779528, 0.000810325", \
            "0.000875857, 0.000606533, 0.000621413, 0.000662139, 0.000713258, 0.000757226, 0.00079097", \
            "0.0020377, 0.00117579, 0.00101385, 0.00091382, 0.000863993, 0.000832334, 0.000844639", \
            "0.00473657, 0.00287254, 0.00241394, 0.00196667, 0.00161253, 0.00134315, 0.00115628", \
            "0.0106822, 0.0072019, 0.00619692, 0.0051571, 0.00411917, 0.00322209, 0.00250111", \
            "0.0231917, 0.0173077, 0.0153453, 0.0132655, 0.0109963, 0.00868611, 0.00663274" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00868168, 0.00890721, 0.0089885, 0.00903758, 0.0090591, 0.0090905, 0.0091058", \
            "0.00875321, 0.00880032, 0.00878275, 0.00892548, 0.0089975, 0.0090347, 0.0090811", \
            "0.00922301, 0.0089274, 0.00886312, 0.00881218, 0.0089182, 0.0089988, 0.0090355", \
            "0.0105329, 0.00960294, 0.00931109, 0.00906578, 0.0088517, 0.0088637, 0.0089762", \
            "0.0134303, 0.0114555, 0.0109408, 0.0103736, 0.0096147, 0.0090797, 0.0083824", \
            "0.0194742, 0.0163127, 0.0151376, 0.0139072, 0.0127247, 0.011117, 0.0097757", \
            "0.0318759, 0.0274822, 0.0254896, 0.0230658, 0.0204597, 0.0179164, 0.0151107" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000515516, 0.000780193, 0.000810814, 0.000831996, 0.000846113, 0.000855228, 0.000861146", \
            "0.000339725, 0.000572434, 0.000650545, 0.000718022, 0.00077038, 0.000807691, 0.000832806", \
            "0.000529018, 0.000546865, 0.000601096, 0.000663196, 0.000721967, 0.000769265, 0.00080373", \
            "0.00138943, 0.000857386, 0.000794615, 0.000769321, 0.000773313, 0.000789459, 0.000811169", \
            "0.00385488, 0.00220555, 0.00184026, 0.00151742, 0.00127479, 0.00110858, 0.00100164", \
            "0.00953288, 0.00611217, 0.0051597, 0.00420263, 0.0033262, 0.00257069, 0.0020016", \
            "0.021575, 0.0157033, 0.0137608, 0.0116968, 0.00956893, 0.00746883, 0.00568124" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010226, 0.0104153, 0.0104995, 0.0105437, 0.0105936, 0.0106335, 0.0106693", \
            "0.0102858, 0.0103091, 0.0102933, 0.0104285, 0.0104962, 0.010556, 0.0106026", \
            "0.0107537, 0.0104521, 0.0103671, 0.0103258, 0.0104323, 0.0105121, 0.0105583", \
            "0.0120236, 0.0111488, 0.0108685, 0.0105857, 0.0103942, 0.0103934, 0.010514", \
            "0.0150267, 0.0130809, 0.0125375, 0.0119599, 0.0111921, 0.0106333, 0.0099437", \
            "0.0213651, 0.0181365, 0.0169204, 0.0156397, 0.0143835, 0.0127739, 0.0112792", \
            "0.0343496, 0.0298262, 0.0277556, 0.0252339, 0.0224514, 0.0198268, 0.0168176" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000527108, 0.000784979, 0.00081504, 0.000835866, 0.000849743, 0.000858709, 0.000864537", \
            "0.000291064, 0.000562289, 0.000643812, 0.000713627, 0.00076746, 0.000805827, 0.000831583", \
            "0.000359642, 0.000485744, 0.000558593, 0.000637807, 0.000704203, 0.000758607, 0.000797295", \
            "0.000970246, 0.000676974, 0.000664076, 0.000677184, 0.000712416, 0.000755115, 0.000794463", \
            "0.00330117, 0.00183947, 0.00154651, 0.00130387, 0.00112321, 0.00101074, 0.000947607", \
            "0.00921737, 0.00572505, 0.00478954, 0.00389239, 0.00307508, 0.00239574, 0.00189147", \
            "0.0218667, 0.0158279, 0.0137543, 0.0115824, 0.00941654, 0.00736787, 0.00554137" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116297, 0.0117998, 0.0118908, 0.0119494, 0.0120011, 0.0120607, 0.0121094", \
            "0.0117484, 0.0117308, 0.0117025, 0.0118356, 0.0119118, 0.0119659, 0.0120341", \
            "0.0122047, 0.0119043, 0.0118104, 0.0117442, 0.0118525, 0.011938, 0.0119959", \
            "0.0135312, 0.0126435, 0.0123215, 0.0120588, 0.0118421, 0.0118361, 0.0119572", \
            "0.0166671, 0.0146751, 0.0140733, 0.0134646, 0.0127117, 0.0121036, 0.011392", \
            "0.0234124, 0.0199726, 0.0186976, 0.017344, 0.0160481, 0.0143174, 0.0128452", \
            "0.0370955, 0.0322878, 0.0300868, 0.0274182, 0.0244946, 0.0216451, 0.0185745" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000512454, 0.000741171, 0.000767824, 0.000786308, 0.000798662, 0.000806668, 0.000811904", \
            "0.000292413, 0.000541886, 0.00061432, 0.000676596, 0.000725075, 0.00075944, 0.00078252", \
            "0.000314002, 0.000458543, 0.000527423, 0.000600124, 0.000664161, 0.000714037, 0.000749645", \
            "0.000755323, 0.000584298, 0.000592704, 0.000621347, 0.000661078, 0.000701359, 0.000737424", \
            "0.00288157, 0.00160598, 0.0013685, 0.00117275, 0.00103024, 0.000942165, 0.000889162", \
            "0.00900491, 0.00547976, 0.00456418, 0.00371365, 0.00295931, 0.00232085, 0.00183535", \
            "0.0224089, 0.0162244, 0.0140115, 0.0117236, 0.00949171, 0.00743177, 0.00565509" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00335051;
      rise_capacitance : 0.00334915;
      fall_capacitance : 0.00335186;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00322644;
      rise_capacitance : 0.00324871;
      fall_capacitance : 0.00320417;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00319333;
      rise_capacitance : 0.00321488;
      fall_capacitance : 0.00317178;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0030201;
      rise_capacitance : 0.00304788;
      fall_capacitance : 0.00299233;
    }
  }
}
