/* Written by `balancepoint liberty` at commit bc8a913 from balancepoint's own ngspice runs. */
library (balancepoint_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  define (metastability_tau_ps, cell, float);
  define (metastability_t0_ps, cell, float);
  define (metastability_tau_rise_ps, cell, float);
  define (metastability_t0_rise_ps, cell, float);
  define (metastability_tau_fall_ps, cell, float);
  define (metastability_t0_fall_ps, cell, float);
  define (metastability_tau_slave_rise_ps, cell, float);
  define (metastability_k_rise, cell, float);
  define (metastability_t_high_rise_ps, cell, float);
  define (metastability_k_growth_rise, cell, float);
  define (metastability_tau_slave_fall_ps, cell, float);
  define (metastability_k_fall, cell, float);
  define (metastability_t_high_fall_ps, cell, float);
  define (metastability_k_growth_fall, cell, float);
  define (metastability_reference_load_ff, cell, float);
  define (metastability_reference_slew_ps, cell, float);
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    metastability_tau_ps : 64.66893127;
    metastability_t0_ps : 326.0682077;
    metastability_tau_rise_ps : 63.6959143;
    metastability_t0_rise_ps : 320.7388891;
    metastability_tau_fall_ps : 64.66893127;
    metastability_t0_fall_ps : 326.0682077;
    metastability_tau_slave_rise_ps : 88.64039597;
    metastability_k_rise : 0.7273555194;
    metastability_t_high_rise_ps : 1134.601399;
    metastability_k_growth_rise : 0.04877530539;
    metastability_tau_slave_fall_ps : 86.96393835;
    metastability_k_fall : 0.4961275411;
    metastability_t_high_fall_ps : 1129.431319;
    metastability_k_growth_fall : 0.02513620667;
    metastability_reference_load_ff : 1;
    metastability_reference_slew_ps : 18.6;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1789632, 0.1851234, 0.1920103, 0.2067527, 0.2372948, 0.2802235, 0.351163, 0.470024, 0.668109, 0.998334", \
            "0.2122165, 0.2183718, 0.225254, 0.239997, 0.270542, 0.313466, 0.384434, 0.503226, 0.701533, 1.031611", \
            "0.238952, 0.245114, 0.252008, 0.266742, 0.297285, 0.340133, 0.411172, 0.530023, 0.728115, 1.058357", \
            "0.278946, 0.285112, 0.292007, 0.306739, 0.337274, 0.380144, 0.45109, 0.570136, 0.76825, 1.098318", \
            "0.336136, 0.342322, 0.349209, 0.363925, 0.394445, 0.437342, 0.508297, 0.627182, 0.825287, 1.155409", \
            "0.416395, 0.422508, 0.429344, 0.443981, 0.474435, 0.517302, 0.588223, 0.707216, 0.905333, 1.235409", \
            "0.526968, 0.532712, 0.53933, 0.553711, 0.583962, 0.626697, 0.697618, 0.816616, 1.01453, 1.344674" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192897, 0.02768, 0.0373469, 0.0584136, 0.1025426, 0.1647352, 0.2677227, 0.4402517, 0.728197, 1.207372", \
            "0.0192999, 0.0277025, 0.0373502, 0.0584152, 0.102559, 0.164735, 0.267645, 0.440259, 0.727984, 1.20709", \
            "0.0193, 0.027704, 0.03729, 0.058421, 0.102563, 0.164722, 0.267647, 0.440248, 0.728214, 1.207422", \
            "0.019312, 0.027711, 0.037341, 0.058428, 0.102565, 0.164785, 0.26765, 0.440259, 0.727995, 1.207125", \
            "0.019346, 0.027744, 0.037379, 0.058426, 0.102565, 0.164559, 0.267657, 0.44025, 0.728231, 1.207274", \
            "0.019574, 0.027893, 0.037465, 0.058465, 0.102586, 0.164748, 0.267765, 0.440144, 0.727727, 1.207103", \
            "0.02057, 0.028627, 0.037878, 0.05867, 0.102661, 0.164607, 0.267463, 0.440635, 0.728061, 1.207318" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158929, 0.165699, 0.172248, 0.184959, 0.209817, 0.244147, 0.300661, 0.395553, 0.552938, 0.815211", \
            "0.19241, 0.199176, 0.205723, 0.218442, 0.243289, 0.277623, 0.334181, 0.429, 0.586462, 0.848856", \
            "0.218855, 0.225616, 0.232163, 0.244878, 0.269727, 0.304047, 0.360607, 0.455497, 0.612953, 0.875433", \
            "0.257288, 0.264056, 0.270605, 0.28332, 0.308168, 0.342475, 0.399122, 0.493792, 0.651512, 0.914099", \
            "0.310191, 0.316955, 0.323502, 0.33621, 0.361076, 0.395409, 0.452027, 0.546579, 0.704385, 0.96715", \
            "0.379667, 0.386427, 0.392978, 0.405685, 0.430552, 0.464882, 0.521414, 0.616311, 0.773859, 1.03671", \
            "0.46919, 0.475944, 0.482485, 0.495184, 0.520045, 0.554376, 0.610925, 0.705725, 0.86336, 1.12618" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015209, 0.022503, 0.029982, 0.04566, 0.078111, 0.123941, 0.200545, 0.328841, 0.542228, 0.898333", \
            "0.015215, 0.022526, 0.029982, 0.045671, 0.078085, 0.12402, 0.200541, 0.328743, 0.542225, 0.898219", \
            "0.015203, 0.02252, 0.02998, 0.045671, 0.078068, 0.12405, 0.200542, 0.328877, 0.542416, 0.898195", \
            "0.015211, 0.022507, 0.030001, 0.04567, 0.078033, 0.124001, 0.200577, 0.328867, 0.542412, 0.898424", \
            "0.015223, 0.022527, 0.029976, 0.045674, 0.078111, 0.123938, 0.200315, 0.328891, 0.542205, 0.898182", \
            "0.015211, 0.022505, 0.029972, 0.045669, 0.078103, 0.123939, 0.200556, 0.328829, 0.542084, 0.898537", \
            "0.015179, 0.022469, 0.029945, 0.045621, 0.078073, 0.123932, 0.200552, 0.328639, 0.54213, 0.89838" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23633, 0.247844, 0.260151, 0.284768, 0.31903, 0.375685, 0.470365, 0.627746, 0.889202", \
            "0.269491, 0.281007, 0.293311, 0.317934, 0.352172, 0.408817, 0.503487, 0.661041, 0.922679", \
            "0.298158, 0.309669, 0.321976, 0.3466, 0.38083, 0.437475, 0.532179, 0.689842, 0.951574", \
            "0.355607, 0.368875, 0.381562, 0.406401, 0.440706, 0.497452, 0.592134, 0.74994, 1.012049", \
            "0.446871, 0.460103, 0.472777, 0.497605, 0.531884, 0.588585, 0.683659, 0.841406, 1.103965", \
            "0.57231, 0.585463, 0.598113, 0.622913, 0.65724, 0.713955, 0.808854, 0.966861, 1.229783", \
            "0.739356, 0.75236, 0.764983, 0.789747, 0.824082, 0.880821, 0.975706, 1.133696, 1.396842" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017923, 0.031561, 0.046663, 0.078721, 0.124487, 0.200804, 0.329056, 0.542827, 0.898549", \
            "0.017928, 0.031539, 0.046697, 0.078728, 0.124485, 0.200802, 0.328897, 0.542828, 0.898561", \
            "0.017922, 0.031545, 0.0467, 0.078712, 0.124446, 0.200748, 0.328991, 0.54282, 0.898537", \
            "0.017904, 0.031543, 0.046657, 0.078689, 0.124485, 0.200764, 0.329077, 0.542696, 0.898556", \
            "0.01796, 0.031543, 0.046668, 0.078719, 0.124441, 0.200598, 0.328974, 0.542803, 0.898466", \
            "0.01799, 0.031618, 0.046731, 0.078719, 0.124482, 0.200754, 0.328798, 0.542699, 0.898523", \
            "0.018119, 0.031654, 0.046736, 0.078803, 0.124508, 0.200821, 0.328698, 0.542833, 0.898564" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122679, 0.137317, 0.149349, 0.16991, 0.204679, 0.249033, 0.320699, 0.440119, 0.638278, 0.968595", \
            "0.156165, 0.1708, 0.182829, 0.203387, 0.238139, 0.282481, 0.354198, 0.473548, 0.671733, 1.002045", \
            "0.182605, 0.197241, 0.209272, 0.229824, 0.264572, 0.308905, 0.380604, 0.500004, 0.698192, 1.028474", \
            "0.221032, 0.23568, 0.247718, 0.268269, 0.303008, 0.347355, 0.418858, 0.538119, 0.736506, 1.06693", \
            "0.27392, 0.288569, 0.30061, 0.321163, 0.355915, 0.400216, 0.471948, 0.591008, 0.789456, 1.119824", \
            "0.343468, 0.358043, 0.370059, 0.39059, 0.425343, 0.469648, 0.541323, 0.660779, 0.858945, 1.189287", \
            "0.433091, 0.447587, 0.45952, 0.479932, 0.51458, 0.558856, 0.630533, 0.74992, 0.94815, 1.27842" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024773, 0.037542, 0.048964, 0.069889, 0.110414, 0.169202, 0.269976, 0.441689, 0.729225, 1.208811", \
            "0.024756, 0.03748, 0.048943, 0.069903, 0.110478, 0.169167, 0.269921, 0.441619, 0.729225, 1.208719", \
            "0.024699, 0.037488, 0.048937, 0.069879, 0.110491, 0.169096, 0.269958, 0.441804, 0.729143, 1.208693", \
            "0.024758, 0.037508, 0.04893, 0.06988, 0.11049, 0.169137, 0.269933, 0.441851, 0.729517, 1.208853", \
            "0.02474, 0.037525, 0.048977, 0.06992, 0.110434, 0.169242, 0.27017, 0.441771, 0.729399, 1.208675", \
            "0.02462, 0.037452, 0.048902, 0.069885, 0.1105, 0.169268, 0.269965, 0.441665, 0.72966, 1.208912", \
            "0.024708, 0.037333, 0.048716, 0.06966, 0.110329, 0.169167, 0.269919, 0.441685, 0.72926, 1.20868" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1365435, 0.154524, 0.1688421, 0.191777, 0.2262309, 0.2656638, 0.325014, 0.420773, 0.578895, 0.841883", \
            "0.169777, 0.1877585, 0.2020774, 0.225021, 0.25949, 0.298933, 0.358286, 0.454043, 0.612178, 0.875113", \
            "0.196534, 0.214482, 0.228783, 0.251718, 0.286201, 0.325651, 0.385024, 0.480798, 0.638934, 0.901935", \
            "0.23651, 0.254436, 0.268718, 0.291671, 0.326195, 0.365674, 0.425069, 0.520791, 0.679, 0.941933", \
            "0.293692, 0.311557, 0.325803, 0.348735, 0.383277, 0.422805, 0.482207, 0.57799, 0.736248, 0.999197", \
            "0.37331, 0.391488, 0.405854, 0.428913, 0.46355, 0.503131, 0.562598, 0.658485, 0.816687, 1.079616", \
            "0.481003, 0.500807, 0.516011, 0.539887, 0.575064, 0.61488, 0.674482, 0.770419, 0.928645, 1.191676" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0315258, 0.0448648, 0.0555251, 0.0724418, 0.1008464, 0.1408682, 0.2112073, 0.3348837, 0.546652, 0.902001", \
            "0.0315635, 0.0449239, 0.0555769, 0.0724876, 0.1009075, 0.140882, 0.211197, 0.334961, 0.546784, 0.901726", \
            "0.031569, 0.044947, 0.055601, 0.07252, 0.100946, 0.140824, 0.211201, 0.334853, 0.546704, 0.902032", \
            "0.031701, 0.045073, 0.055783, 0.072694, 0.101057, 0.140925, 0.211224, 0.335186, 0.546792, 0.901761", \
            "0.031989, 0.045385, 0.056023, 0.072883, 0.101175, 0.141019, 0.211244, 0.335136, 0.546815, 0.901932", \
            "0.033951, 0.046897, 0.05725, 0.073744, 0.101675, 0.141286, 0.211364, 0.334949, 0.546318, 0.901754", \
            "0.039789, 0.052145, 0.061868, 0.077239, 0.103766, 0.142494, 0.211899, 0.335597, 0.546708, 0.901973" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.191941, 0.226028, 0.250356, 0.2885, 0.334747, 0.407532, 0.527449, 0.725992, 1.05645", \
            "0.225535, 0.259187, 0.283512, 0.321662, 0.367901, 0.440653, 0.560453, 0.759094, 1.089527", \
            "0.259094, 0.287851, 0.312173, 0.350318, 0.396578, 0.469307, 0.58911, 0.78776, 1.118283", \
            "0.319847, 0.345751, 0.365627, 0.399623, 0.443782, 0.51558, 0.634896, 0.83324, 1.163794", \
            "0.410857, 0.436952, 0.456858, 0.490832, 0.53492, 0.606884, 0.726393, 0.92478, 1.255297", \
            "0.535769, 0.562305, 0.582318, 0.616341, 0.660453, 0.732309, 0.851835, 1.050199, 1.380925", \
            "0.701952, 0.729217, 0.749439, 0.783567, 0.827677, 0.899378, 1.019053, 1.217558, 1.548288" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035672, 0.061724, 0.081969, 0.120296, 0.176208, 0.274636, 0.444937, 0.73217, 1.211121", \
            "0.035623, 0.061744, 0.081971, 0.120304, 0.176224, 0.274634, 0.444868, 0.732176, 1.211184", \
            "0.035651, 0.06178, 0.081972, 0.120292, 0.176205, 0.274582, 0.444868, 0.732193, 1.21127", \
            "0.035602, 0.061787, 0.082004, 0.120212, 0.176247, 0.274606, 0.444946, 0.732315, 1.211173", \
            "0.035797, 0.061921, 0.082081, 0.120346, 0.176225, 0.274576, 0.444873, 0.731816, 1.21142", \
            "0.036199, 0.062193, 0.082327, 0.12041, 0.176414, 0.274563, 0.444709, 0.731671, 1.211093", \
            "0.037308, 0.062862, 0.082774, 0.120756, 0.176445, 0.274689, 0.44491, 0.732067, 1.210953" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.003748925849;
      rise_capacitance : 0.003748733024;
      rise_capacitance_range (0.00374872006, 0.003748745988);
      fall_capacitance : 0.003749118675;
      fall_capacitance_range (0.003749092226, 0.003749145124);
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.10925, 0.5409316815, 1.228925674, 2.332349396");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1493118749, 0.4631969, 1.064815, 2.0802315");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.001720402123;
      rise_capacitance : 0.001720363302;
      rise_capacitance_range (0.001720361241, 0.001720365364);
      fall_capacitance : 0.001720440943;
      fall_capacitance_range (0.001720403283, 0.001720478603);
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1205254507, 0.04695358636, 0.006253485789, -0.03568026818", \
            "0.2819061353, 0.1941646999, 0.1468137716, 0.1010759054", \
            "0.4193885653, 0.3159168424, 0.2581770524, 0.208755352", \
            "0.5634094374, 0.4450474416, 0.3790919867, 0.3226550823" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1189185373, -0.007130982267, -0.08580633574, -0.1660844087", \
            "0.2971203246, 0.1728156482, 0.0904019357, 0.006704917053", \
            "0.4515944135, 0.3294182868, 0.2490472083, 0.1648964862", \
            "0.6237696268, 0.4969608652, 0.4208613675, 0.3402577173" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.04205085594, 0.0007450008328, 0.03077563461, 0.06432522224", \
            "-0.1523112887, -0.1303152661, -0.1007850216, -0.06521463363", \
            "-0.2116617974, -0.2227190817, -0.1961103088, -0.1632633585", \
            "-0.2601008517, -0.3111183746, -0.2932077762, -0.2633437167" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.02069624654, 0.07715757516, 0.1410843408, 0.2110955922", \
            "-0.1566569446, -0.07851218452, -0.0156599799, 0.05480556818", \
            "-0.2338812791, -0.1996573026, -0.1476741573, -0.08100919995", \
            "-0.3079056495, -0.3260429262, -0.2911506489, -0.2338068057" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004001163635;
      rise_capacitance : 0.004001044313;
      rise_capacitance_range (0.003766245167, 0.00431681725);
      fall_capacitance : 0.004001282958;
      fall_capacitance_range (0.0037664575, 0.004317251917);
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1284846897, 0.05514109772, 0.01468184567, -0.02710293771", \
            "0.281934581, 0.1985717519, 0.1543805014, 0.1114434886", \
            "0.4285023247, 0.3333981356, 0.2827931913, 0.235511708", \
            "0.6071660411, 0.5025174836, 0.4452335859, 0.3929523858" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.10078125, -0.04085915, -0.005285302154, 0.03301084714", \
            "-0.24997505, -0.18004085, -0.1444670022, -0.1061708529", \
            "-0.3829700589, -0.3078116589, -0.2681328111, -0.2272656618", \
            "-0.5399734555, -0.4648150555, -0.4225652076, -0.3816980583" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1129010575, 0.6047721152, 1.314785479, 2.438349206");
        }
      }
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    metastability_tau_ps : 61.66659102;
    metastability_t0_ps : 32.32617379;
    metastability_tau_rise_ps : 61.66659102;
    metastability_t0_rise_ps : 32.32617379;
    metastability_tau_fall_ps : 61.05934176;
    metastability_t0_fall_ps : 29.34030967;
    metastability_reference_load_ff : 1;
    metastability_reference_slew_ps : 18.6;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.144975, 0.179491, 0.21088, 0.254138, 0.325479, 0.444381, 0.64252, 0.972777", \
            "0.175899, 0.210415, 0.241821, 0.284968, 0.356288, 0.475509, 0.673544, 1.003621", \
            "0.199067, 0.233575, 0.26497, 0.308216, 0.379563, 0.498607, 0.696724, 1.02682", \
            "0.233227, 0.267748, 0.299082, 0.342322, 0.4135, 0.532838, 0.730894, 1.060965", \
            "0.281239, 0.315766, 0.34714, 0.390414, 0.461727, 0.580535, 0.778928, 1.109007", \
            "0.344265, 0.378864, 0.410255, 0.45349, 0.524835, 0.644005, 0.84197, 1.172155", \
            "0.420089, 0.454955, 0.486348, 0.529528, 0.600939, 0.720175, 0.918266, 1.248361" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016564, 0.058082, 0.102493, 0.164879, 0.268457, 0.440314, 0.7282, 1.207414", \
            "0.016564, 0.05808, 0.102373, 0.16457, 0.268346, 0.440991, 0.728144, 1.207311", \
            "0.01659, 0.058025, 0.102159, 0.164735, 0.268463, 0.440717, 0.727796, 1.2072", \
            "0.016634, 0.058037, 0.102229, 0.164358, 0.268104, 0.440984, 0.728111, 1.207254", \
            "0.016739, 0.058121, 0.102506, 0.164886, 0.268105, 0.440951, 0.728072, 1.207288", \
            "0.017126, 0.058196, 0.102446, 0.164911, 0.267549, 0.440904, 0.728105, 1.207267", \
            "0.018086, 0.058454, 0.102556, 0.164947, 0.268441, 0.440997, 0.728053, 1.207255" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14975, 0.180064, 0.205375, 0.239949, 0.296568, 0.391405, 0.549082, 0.811462", \
            "0.181905, 0.212218, 0.237546, 0.272098, 0.328916, 0.423539, 0.581354, 0.843813", \
            "0.20482, 0.235132, 0.260468, 0.294974, 0.351815, 0.44659, 0.604301, 0.866793", \
            "0.23731, 0.267624, 0.292935, 0.327505, 0.384291, 0.479055, 0.636799, 0.899446", \
            "0.280021, 0.310341, 0.335668, 0.370201, 0.426981, 0.521731, 0.679413, 0.94223", \
            "0.332135, 0.362461, 0.387792, 0.422337, 0.479025, 0.573881, 0.731632, 0.994465", \
            "0.391044, 0.421382, 0.446725, 0.48125, 0.538028, 0.63271, 0.79057, 1.05343" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014863, 0.045712, 0.078014, 0.123846, 0.200479, 0.32886, 0.542132, 0.898488", \
            "0.014865, 0.045684, 0.078009, 0.123843, 0.200524, 0.328823, 0.542652, 0.898466", \
            "0.014865, 0.045707, 0.077978, 0.123847, 0.200507, 0.328828, 0.542832, 0.898179", \
            "0.014867, 0.045701, 0.07801, 0.123817, 0.200253, 0.32878, 0.542657, 0.898346", \
            "0.014879, 0.04569, 0.078013, 0.123805, 0.200186, 0.328572, 0.542439, 0.898497", \
            "0.014889, 0.04573, 0.07802, 0.12382, 0.200489, 0.32893, 0.542705, 0.898441", \
            "0.014915, 0.045702, 0.077954, 0.123933, 0.200511, 0.32882, 0.54258, 0.89852" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1664507, 0.2322424, 0.2754742, 0.3468374, 0.4656703, 0.6637826, 0.994061", \
            "0.1978156, 0.2636045, 0.3068442, 0.3781019, 0.4973025, 0.6953512, 1.0255", \
            "0.220297, 0.2860387, 0.3293309, 0.400692, 0.5195142, 0.7177276, 1.048011", \
            "0.2528168, 0.3186, 0.3617777, 0.4331183, 0.5521851, 0.750308, 1.080481", \
            "0.2986196, 0.364402, 0.407631, 0.479028, 0.597726, 0.796156, 1.126346", \
            "0.362602, 0.428405, 0.47165, 0.542958, 0.662053, 0.86017, 1.190349", \
            "0.451271, 0.517168, 0.560426, 0.631657, 0.750918, 0.948971, 1.279156" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163812, 0.1023969, 0.1648013, 0.2684511, 0.4401037, 0.7281193, 1.2072458", \
            "0.0163814, 0.1023694, 0.1648467, 0.2683692, 0.4409738, 0.7278157, 1.2071402", \
            "0.0163827, 0.1024605, 0.1649461, 0.2679217, 0.4401016, 0.7279313, 1.2073407", \
            "0.0163956, 0.1024715, 0.1643048, 0.2683801, 0.4407008, 0.7282048, 1.2071277", \
            "0.0164326, 0.1022593, 0.1648773, 0.2685427, 0.440226, 0.727818, 1.207383", \
            "0.016509, 0.10237, 0.164966, 0.267416, 0.440838, 0.728058, 1.207413", \
            "0.016871, 0.102306, 0.164889, 0.268292, 0.440998, 0.727717, 1.207418" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1432529, 0.198867, 0.2335, 0.290239, 0.385031, 0.542166, 0.803438", \
            "0.1740558, 0.22963, 0.264262, 0.321101, 0.41592, 0.57326, 0.834763", \
            "0.195705, 0.251256, 0.285884, 0.342637, 0.437501, 0.595101, 0.85697", \
            "0.225621, 0.281161, 0.31576, 0.372557, 0.467618, 0.625238, 0.887465", \
            "0.265468, 0.321009, 0.355644, 0.412464, 0.507456, 0.665301, 0.92801", \
            "0.316505, 0.372099, 0.406703, 0.463581, 0.558505, 0.716389, 0.979393", \
            "0.378198, 0.433963, 0.468514, 0.525347, 0.6202, 0.778181, 1.04123" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014396, 0.0779817, 0.123829, 0.200436, 0.328993, 0.54284, 0.898389", \
            "0.0144015, 0.077987, 0.123832, 0.200243, 0.329004, 0.542829, 0.898381", \
            "0.01441, 0.077985, 0.1239, 0.200485, 0.328834, 0.542734, 0.898551", \
            "0.014434, 0.077918, 0.12384, 0.200372, 0.329006, 0.542602, 0.898331", \
            "0.014478, 0.077999, 0.123883, 0.200303, 0.328696, 0.542804, 0.89852", \
            "0.014598, 0.078024, 0.123868, 0.200506, 0.328811, 0.542532, 0.898524", \
            "0.014919, 0.078055, 0.123922, 0.200241, 0.328873, 0.542345, 0.89828" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002798395268;
      rise_capacitance : 0.002798217708;
      rise_capacitance_range (0.00279813463, 0.002798300786);
      fall_capacitance : 0.002798572828;
      fall_capacitance_range (0.002798455646, 0.00279869001);
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.09581718378, 0.1035313543, 0.1640048206, 0.2705598447", \
            "0.2095790175, 0.1936136433, 0.2215593625, 0.2768599569", \
            "0.2887649734, 0.2592404392, 0.2711365302, 0.3042093684", \
            "0.3762971054, 0.3348850913, 0.3339565039, 0.352833671" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.04420543067, -0.07044254537, -0.1380599716, -0.2060005287", \
            "0.151392317, 0.03060848144, -0.04204695388, -0.116241383", \
            "0.2165984391, 0.09030308549, 0.01354265018, -0.06423818319", \
            "0.2782780981, 0.1474629446, 0.06556050926, -0.01508385544" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.09034397685, -0.06051346268, -0.04183433691, -0.02054860652", \
            "-0.2053331539, -0.1707581036, -0.1537321418, -0.1323557764", \
            "-0.2848938566, -0.2440000367, -0.2260644973, -0.2055470993", \
            "-0.3716635815, -0.3244373353, -0.3045732903, -0.2840558922" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.036328125, 0.078624475, 0.1494352852, 0.2256454807", \
            "-0.145166225, -0.024492425, 0.04980118515, 0.1260113807", \
            "-0.2101869282, -0.08428892823, -0.007942818077, 0.07340937743", \
            "-0.2716198557, -0.1412020557, -0.05971394556, 0.02163824995" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.003224274232;
      rise_capacitance : 0.003224306793;
      rise_capacitance_range (0.00322422344, 0.003224390147);
      fall_capacitance : 0.003224241671;
      fall_capacitance_range (0.003224143591, 0.003224339752);
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.07588566326, 0.5265781639, 1.193272655, 2.266910925");
        }
      }
    }
  }
}
