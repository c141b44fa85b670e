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
    cell_leakage_power : 178.678;
    leakage_power () {
      value : 34.2105;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 38.1569;
      when : "!A&!B&!C&D";
    }
    leakage_power () {
      value : 36.1226;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 50.0275;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 34.5903;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 46.7933;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 43.546;
      when : "!A&B&C&!D";
    }
    leakage_power () {
      value : 143.941;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 34.5704;
      when : "A&!B&!C&!D";
    }
    leakage_power () {
      value : 45.9497;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 42.7768;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 127.417;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 42.4315;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 121.549;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 116.828;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 1899.94;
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
            "0.036314, 0.134458, 0.202099, 0.313844, 0.50094, 0.812705, 1.3323", \
            "0.0688156, 0.169786, 0.237546, 0.349451, 0.536622, 0.848444, 1.36808", \
            "0.0911868, 0.204873, 0.272941, 0.384821, 0.571994, 0.883818, 1.40347", \
            "0.121372, 0.275735, 0.343943, 0.456101, 0.643226, 0.955005, 1.47462", \
            "0.159198, 0.392312, 0.482268, 0.598595, 0.785757, 1.09824, 1.61755", \
            "0.201497, 0.550261, 0.688456, 0.858944, 1.07137, 1.38324, 1.90352", \
            "0.238519, 0.751372, 0.961834, 1.22459, 1.5496, 1.94778, 2.47555" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0310379, 0.169464, 0.266158, 0.426119, 0.694014, 1.14059, 1.88486", \
            "0.0421571, 0.169769, 0.266384, 0.426245, 0.694093, 1.14064, 1.88487", \
            "0.0627993, 0.172087, 0.266879, 0.426563, 0.694327, 1.14081, 1.88499", \
            "0.0955863, 0.193243, 0.275747, 0.428703, 0.695615, 1.14154, 1.88543", \
            "0.148244, 0.270278, 0.331415, 0.456926, 0.702898, 1.14434, 1.88682", \
            "0.231933, 0.417551, 0.491442, 0.592, 0.784416, 1.17142, 1.89297", \
            "0.366184, 0.650804, 0.762924, 0.905375, 1.08655, 1.38079, 1.9779" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0886229, 0.382699, 0.585547, 0.920915, 1.48228, 2.41778, 3.97687", \
            "0.110654, 0.406774, 0.61034, 0.946222, 1.50796, 2.44369, 4.00293", \
            "0.137303, 0.432214, 0.635505, 0.971563, 1.5335, 2.4694, 4.02875", \
            "0.17783, 0.485513, 0.688458, 1.0234, 1.58531, 2.52135, 4.08082", \
            "0.236826, 0.596503, 0.797818, 1.13219, 1.6918, 2.62596, 4.18531", \
            "0.3176, 0.799844, 1.02265, 1.35404, 1.91098, 2.84208, 4.39739", \
            "0.430388, 1.08517, 1.38667, 1.79186, 2.3593, 3.28569, 4.83918" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0881969, 0.469428, 0.734844, 1.17385, 1.90893, 3.13404, 5.1759", \
            "0.0893588, 0.469523, 0.73498, 1.1739, 1.90897, 3.13407, 5.17592", \
            "0.102307, 0.470232, 0.735384, 1.17418, 1.90912, 3.13415, 5.17597", \
            "0.134959, 0.471114, 0.736436, 1.17509, 1.90945, 3.13436, 5.17619", \
            "0.187561, 0.499249, 0.743884, 1.17646, 1.91197, 3.1353, 5.17686", \
            "0.271537, 0.621178, 0.82652, 1.20922, 1.91592, 3.13992, 5.17901", \
            "0.398843, 0.86477, 1.08656, 1.41068, 2.0202, 3.1565, 5.17991" \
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
            "0.0402204, 0.138778, 0.206493, 0.318355, 0.505501, 0.817307, 1.33689", \
            "0.0739072, 0.174093, 0.241964, 0.353897, 0.541081, 0.852939, 1.37253", \
            "0.099175, 0.209353, 0.277261, 0.389253, 0.576501, 0.888338, 1.40795", \
            "0.13457, 0.280264, 0.348284, 0.460606, 0.647834, 0.95945, 1.47912", \
            "0.17966, 0.399491, 0.487675, 0.603214, 0.790613, 1.10287, 1.62196", \
            "0.23227, 0.56221, 0.697303, 0.865418, 1.07612, 1.38813, 1.90793", \
            "0.283657, 0.770452, 0.976527, 1.23494, 1.55758, 1.9533, 2.48012" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0353947, 0.174043, 0.270809, 0.430895, 0.698909, 1.14556, 1.88991", \
            "0.0443084, 0.174197, 0.270949, 0.43104, 0.699005, 1.14561, 1.88992", \
            "0.0643008, 0.17565, 0.271868, 0.431464, 0.699229, 1.14578, 1.89004", \
            "0.0975783, 0.196559, 0.279356, 0.433512, 0.700445, 1.1464, 1.89041", \
            "0.151319, 0.271653, 0.334583, 0.461204, 0.706239, 1.14939, 1.89161", \
            "0.234494, 0.418142, 0.493993, 0.594403, 0.786263, 1.17477, 1.89802", \
            "0.364628, 0.65278, 0.766381, 0.90642, 1.08893, 1.38325, 1.98311" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.105434, 0.398195, 0.601031, 0.936333, 1.49766, 2.43313, 3.9922", \
            "0.130342, 0.425004, 0.628281, 0.963919, 1.52546, 2.46109, 4.02026", \
            "0.156379, 0.45123, 0.654757, 0.990667, 1.55242, 2.48818, 4.04743", \
            "0.198916, 0.504278, 0.708317, 1.0447, 1.6069, 2.54285, 4.10224", \
            "0.259649, 0.611899, 0.816053, 1.15311, 1.71636, 2.65245, 4.21204", \
            "0.343293, 0.809495, 1.03223, 1.36965, 1.93343, 2.86966, 4.42989", \
            "0.465489, 1.10436, 1.39548, 1.79298, 2.36939, 3.30458, 4.86335" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0881624, 0.469412, 0.734864, 1.17386, 1.90892, 3.13404, 5.1759", \
            "0.0890467, 0.469587, 0.734963, 1.17392, 1.90897, 3.13407, 5.17592", \
            "0.0957157, 0.469961, 0.735391, 1.17417, 1.90913, 3.13417, 5.17596", \
            "0.120191, 0.470767, 0.736547, 1.17468, 1.90967, 3.1345, 5.1762", \
            "0.169212, 0.490056, 0.740593, 1.17694, 1.9117, 3.13585, 5.17706", \
            "0.253666, 0.58332, 0.80101, 1.19841, 1.91415, 3.14037, 5.17978", \
            "0.381303, 0.795327, 1.01536, 1.35384, 1.99221, 3.15144, 5.17987" \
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
            "0.0429164, 0.14298, 0.211004, 0.323115, 0.510491, 0.822498, 1.34224", \
            "0.0772232, 0.178161, 0.24626, 0.35842, 0.54584, 0.857864, 1.37765", \
            "0.104811, 0.213452, 0.281565, 0.393804, 0.581167, 0.893241, 1.413", \
            "0.143902, 0.284467, 0.352598, 0.465053, 0.652575, 0.964393, 1.48421", \
            "0.195245, 0.406321, 0.492882, 0.607936, 0.795578, 1.10775, 1.62707", \
            "0.256761, 0.573645, 0.705514, 0.871973, 1.0812, 1.39333, 1.9137", \
            "0.322129, 0.787839, 0.990207, 1.24541, 1.56482, 1.95898, 2.48555" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0395428, 0.178228, 0.275047, 0.435244, 0.703398, 1.15023, 1.89476", \
            "0.0463574, 0.178516, 0.275314, 0.435414, 0.7035, 1.15027, 1.89478", \
            "0.065787, 0.179691, 0.276186, 0.435822, 0.703824, 1.15042, 1.89491", \
            "0.0994377, 0.19926, 0.28317, 0.43747, 0.704928, 1.15105, 1.8951", \
            "0.153341, 0.272721, 0.337034, 0.465129, 0.711336, 1.154, 1.89657", \
            "0.236842, 0.419193, 0.494797, 0.596145, 0.790322, 1.18028, 1.90254", \
            "0.36743, 0.653077, 0.766591, 0.907975, 1.09012, 1.38327, 1.98757" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.116349, 0.409134, 0.611973, 0.947277, 1.5086, 2.44407, 4.00315", \
            "0.142688, 0.437395, 0.64068, 0.976322, 1.5379, 2.47353, 4.0327", \
            "0.167525, 0.462311, 0.665811, 1.00167, 1.56341, 2.49917, 4.05843", \
            "0.209102, 0.510862, 0.714614, 1.05077, 1.61285, 2.54882, 4.10822", \
            "0.269343, 0.607272, 0.811468, 1.1481, 1.711, 2.64837, 4.20846", \
            "0.34827, 0.782466, 1.00376, 1.34209, 1.90576, 2.8443, 4.40631", \
            "0.456891, 1.05244, 1.32777, 1.71714, 2.29661, 3.23229, 4.79116" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0882318, 0.469414, 0.734861, 1.17386, 1.90893, 3.13404, 5.1759", \
            "0.0887268, 0.46955, 0.734971, 1.17392, 1.90895, 3.13406, 5.17591", \
            "0.0919479, 0.469934, 0.735286, 1.1742, 1.90913, 3.13417, 5.17595", \
            "0.110537, 0.470896, 0.736195, 1.17515, 1.90973, 3.13453, 5.17616", \
            "0.149463, 0.486308, 0.74029, 1.1769, 1.91197, 3.1354, 5.17703", \
            "0.226969, 0.562046, 0.789118, 1.19667, 1.91485, 3.13973, 5.17908", \
            "0.362876, 0.74461, 0.96962, 1.32597, 1.98374, 3.15268, 5.17912" \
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
            "0.0433462, 0.145526, 0.213931, 0.326308, 0.513844, 0.825814, 1.34528", \
            "0.0785919, 0.180654, 0.249122, 0.361534, 0.549075, 0.861058, 1.38051", \
            "0.107877, 0.216028, 0.28452, 0.396959, 0.584471, 0.896438, 1.41589", \
            "0.150077, 0.287229, 0.355661, 0.468429, 0.655701, 0.967648, 1.48707", \
            "0.206383, 0.411177, 0.496679, 0.611211, 0.79928, 1.1111, 1.63001", \
            "0.275154, 0.581987, 0.712624, 0.877169, 1.08487, 1.39675, 1.91695", \
            "0.352328, 0.803832, 1.00225, 1.2537, 1.57102, 1.96335, 2.48842" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0428718, 0.182106, 0.278925, 0.439045, 0.707002, 1.1535, 1.89745", \
            "0.0491375, 0.18247, 0.279174, 0.439189, 0.707098, 1.15356, 1.89747", \
            "0.0670517, 0.183524, 0.279957, 0.439495, 0.70726, 1.15373, 1.89758", \
            "0.101017, 0.202159, 0.286826, 0.441113, 0.708412, 1.15436, 1.89798", \
            "0.156265, 0.273684, 0.339174, 0.466814, 0.714593, 1.15736, 1.89908", \
            "0.237584, 0.420827, 0.49549, 0.597539, 0.793598, 1.1826, 1.90314", \
            "0.370058, 0.653746, 0.76686, 0.908199, 1.08973, 1.38409, 1.99101" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.120257, 0.412804, 0.615627, 0.950916, 1.51223, 2.4477, 4.00677", \
            "0.148506, 0.442696, 0.645899, 0.981529, 1.54305, 2.47866, 4.03781", \
            "0.173064, 0.467476, 0.670877, 1.00663, 1.56833, 2.50405, 4.06328", \
            "0.214285, 0.512887, 0.716517, 1.05248, 1.61439, 2.55028, 4.10963", \
            "0.273794, 0.60008, 0.804272, 1.14086, 1.70321, 2.63939, 4.19896", \
            "0.351538, 0.755188, 0.974847, 1.31347, 1.87697, 2.8145, 4.37629", \
            "0.446697, 0.995139, 1.259, 1.64308, 2.22379, 3.16058, 4.71959" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0882587, 0.469424, 0.734853, 1.17385, 1.90893, 3.13404, 5.1759", \
            "0.0890307, 0.469601, 0.734942, 1.1739, 1.90896, 3.13406, 5.17591", \
            "0.0906833, 0.47, 0.73526, 1.17415, 1.90912, 3.13416, 5.17597", \
            "0.102978, 0.470462, 0.736277, 1.1751, 1.90953, 3.1344, 5.1762", \
            "0.131143, 0.483145, 0.739823, 1.17647, 1.91159, 3.13564, 5.177", \
            "0.197134, 0.545639, 0.781592, 1.19486, 1.91598, 3.13943, 5.17992", \
            "0.32803, 0.699121, 0.931847, 1.30899, 1.97895, 3.15519, 5.17969" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00464427, 0.00483216, 0.00484629, 0.00484722, 0.0048508, 0.004844, 0.0048248", \
            "0.00445301, 0.00474609, 0.00480174, 0.00482758, 0.0048363, 0.0048406, 0.0048347", \
            "0.00444448, 0.00465736, 0.00472242, 0.00477765, 0.0048052, 0.0048244, 0.0048163", \
            "0.00448318, 0.00458562, 0.00461263, 0.00462008, 0.0047347, 0.0047778, 0.0047809", \
            "0.00478044, 0.00462852, 0.00458368, 0.00458437, 0.0045193, 0.0046555, 0.0047077", \
            "0.00558077, 0.00495261, 0.00486327, 0.00467084, 0.0045492, 0.0044098, 0.004509", \
            "0.00729147, 0.00598905, 0.00566343, 0.00540382, 0.0050033, 0.0046076, 0.0045865" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000737266, 0.000882264, 0.000897496, 0.000908836, 0.000919253, 0.000931153, 0.000947541", \
            "0.000524689, 0.00077787, 0.00082457, 0.000860509, 0.000888496, 0.000912047, 0.000936841", \
            "0.000484643, 0.000707267, 0.000764083, 0.000815213, 0.000855124, 0.000887536, 0.0009174", \
            "0.00059703, 0.000663656, 0.000717356, 0.000771664, 0.000824066, 0.00086709, 0.000905314", \
            "0.000905702, 0.000735027, 0.000736301, 0.000766481, 0.000801043, 0.000846438, 0.000888353", \
            "0.00167352, 0.00113623, 0.00102908, 0.000952252, 0.000913313, 0.000902914, 0.000924626", \
            "0.00339426, 0.00229045, 0.0019867, 0.00168237, 0.00143491, 0.00124466, 0.00112851" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0056093, 0.00574712, 0.00576483, 0.00577396, 0.005789, 0.0057972, 0.0057911", \
            "0.00540607, 0.00566585, 0.00571285, 0.00574315, 0.0057694, 0.005775, 0.0057829", \
            "0.00541318, 0.00558642, 0.0056446, 0.00570232, 0.0057378, 0.0057618, 0.0057674", \
            "0.0054531, 0.00553509, 0.00555437, 0.00557084, 0.0056745, 0.0057187, 0.0057308", \
            "0.00572064, 0.00558778, 0.00553302, 0.0055244, 0.0054884, 0.0056074, 0.0056584", \
            "0.00649306, 0.00595088, 0.00586277, 0.0056447, 0.0055194, 0.0053905, 0.0054808", \
            "0.00806378, 0.00702039, 0.00671603, 0.00642744, 0.0060342, 0.005605, 0.0055801" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000827205, 0.00090166, 0.000910256, 0.000917851, 0.000925991, 0.000936519, 0.000952138", \
            "0.000658901, 0.000833424, 0.000864161, 0.000888582, 0.000907525, 0.00092585, 0.000946435", \
            "0.000593773, 0.000773875, 0.00081689, 0.000852968, 0.000881951, 0.000906807, 0.000931782", \
            "0.000590159, 0.00071917, 0.00076678, 0.000814605, 0.000856092, 0.000890442, 0.000922459", \
            "0.000696745, 0.000704702, 0.000735444, 0.000775077, 0.000819257, 0.000861272, 0.000901353", \
            "0.00118491, 0.00090109, 0.000860029, 0.000842138, 0.000848069, 0.000870069, 0.000900597", \
            "0.00261011, 0.00171887, 0.00150797, 0.00131663, 0.00116781, 0.00107561, 0.00102588" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00655198, 0.00668695, 0.00671238, 0.00673323, 0.0067657, 0.0067938, 0.0068041", \
            "0.00633689, 0.00658556, 0.00663199, 0.0066758, 0.0067076, 0.0067387, 0.0067616", \
            "0.00633118, 0.0065054, 0.0065722, 0.00663424, 0.0066757, 0.0067175, 0.0067361", \
            "0.00637768, 0.00646927, 0.00648448, 0.00650291, 0.0066211, 0.0066789, 0.006706", \
            "0.00664244, 0.00653558, 0.00648965, 0.00648278, 0.0063894, 0.006577, 0.0066422", \
            "0.00741085, 0.00693377, 0.00683862, 0.006615, 0.006518, 0.0063595, 0.006476", \
            "0.00900849, 0.00803355, 0.00773501, 0.00744962, 0.0070492, 0.0065855, 0.0066033" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000827945, 0.000903774, 0.000912444, 0.000920102, 0.00092827, 0.000938822, 0.000954471", \
            "0.000665503, 0.000836829, 0.000867163, 0.000891298, 0.000909837, 0.0009281, 0.000948657", \
            "0.00059479, 0.000776752, 0.000818769, 0.000854193, 0.000883158, 0.000908, 0.000932974", \
            "0.000577442, 0.000716458, 0.000766675, 0.000814905, 0.000854037, 0.000888887, 0.00092132", \
            "0.000609847, 0.000674346, 0.000715148, 0.000762458, 0.000811558, 0.000857062, 0.000900456", \
            "0.00092959, 0.000785843, 0.000776355, 0.000784289, 0.000810176, 0.000848065, 0.000889782", \
            "0.00216852, 0.00144182, 0.00128829, 0.00115769, 0.00105697, 0.000998468, 0.00097749" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0073702, 0.00752188, 0.00756254, 0.00759678, 0.0076457, 0.0076909, 0.007726", \
            "0.0071859, 0.00741976, 0.00747504, 0.0075266, 0.0075706, 0.0076212, 0.0076547", \
            "0.00720067, 0.00734356, 0.00741491, 0.00748527, 0.0075479, 0.0075973, 0.0076338", \
            "0.0072578, 0.0073344, 0.00734246, 0.00735513, 0.0074881, 0.0075602, 0.0076073", \
            "0.00752694, 0.00741093, 0.0073892, 0.00736002, 0.0072943, 0.0074703, 0.0075502", \
            "0.0082729, 0.00786133, 0.00776931, 0.00755635, 0.0074016, 0.0072845, 0.0073905", \
            "0.00992475, 0.00898584, 0.00870469, 0.00843145, 0.0080036, 0.0075903, 0.0075396" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00080817, 0.000873284, 0.00088107, 0.00088814, 0.000895931, 0.00090625, 0.000921759", \
            "0.000659321, 0.000811657, 0.000838629, 0.000859797, 0.00087773, 0.000894754, 0.000914537", \
            "0.000599231, 0.00075772, 0.000795143, 0.000826595, 0.000852647, 0.000875517, 0.000899219", \
            "0.000578005, 0.00070193, 0.000747529, 0.000790628, 0.000828002, 0.000860208, 0.000890716", \
            "0.000587087, 0.000660405, 0.000697502, 0.000743203, 0.000787456, 0.000830521, 0.000870196", \
            "0.000800817, 0.000730232, 0.000732925, 0.000749552, 0.000777357, 0.000814612, 0.000858286", \
            "0.00183803, 0.00126375, 0.00115187, 0.0010576, 0.000986835, 0.000945814, 0.000935139" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00310378;
      rise_capacitance : 0.00310338;
      fall_capacitance : 0.00310418;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00296851;
      rise_capacitance : 0.00298991;
      fall_capacitance : 0.0029471;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00293725;
      rise_capacitance : 0.0029563;
      fall_capacitance : 0.00291819;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00275671;
      rise_capacitance : 0.00277951;
      fall_capacitance : 0.00273391;
    }
  }
}
