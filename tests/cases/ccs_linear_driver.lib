/* Linear 5 kohm driver stepped to 1.2 V at the reference time, the same for every slew. */
library (nokit_linear) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  output_current_template (ccs_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        output_current_rise () {
        vector (ccs_template) {
          reference_time : 0.015;
          index_1 ("0.01");
          index_2 ("0.005");
          index_3 ("0.015, 0.01625, 0.0175, 0.01875, 0.02, 0.02125, 0.0225, 0.02375, 0.025, 0.02625, 0.0275, 0.02875, 0.03, 0.03125, 0.0325, 0.03375, 0.035, 0.03625, 0.0375, 0.03875, 0.04, 0.04125, 0.0425, 0.04375, 0.045, 0.04625, 0.0475, 0.04875, 0.05, 0.05125, 0.0525, 0.05375, 0.055, 0.05625, 0.0575, 0.05875, 0.06, 0.06125, 0.0625, 0.06375, 0.065, 0.06625, 0.0675, 0.06875, 0.07, 0.07125, 0.0725, 0.07375, 0.075, 0.07625, 0.0775, 0.07875, 0.08, 0.08125, 0.0825, 0.08375, 0.085, 0.08625, 0.0875, 0.08875, 0.09, 0.09125, 0.0925, 0.09375, 0.095, 0.09625, 0.0975, 0.09875, 0.1, 0.10125, 0.1025, 0.10375, 0.105, 0.10625, 0.1075, 0.10875, 0.11, 0.11125, 0.1125, 0.11375, 0.115, 0.11625, 0.1175, 0.11875, 0.12, 0.12125, 0.1225, 0.12375, 0.125, 0.12625, 0.1275, 0.12875, 0.13, 0.13125, 0.1325, 0.13375, 0.135, 0.13625, 0.1375, 0.13875, 0.14, 0.14125, 0.1425, 0.14375, 0.145, 0.14625, 0.1475, 0.14875, 0.15, 0.15125, 0.1525, 0.15375, 0.155, 0.15625, 0.1575, 0.15875, 0.16, 0.16125, 0.1625, 0.16375, 0.165, 0.16625, 0.1675, 0.16875, 0.17, 0.17125, 0.1725, 0.17375, 0.175, 0.17625, 0.1775, 0.17875, 0.18, 0.18125, 0.1825, 0.18375, 0.185, 0.18625, 0.1875, 0.18875, 0.19, 0.19125, 0.1925, 0.19375, 0.195, 0.19625, 0.1975, 0.19875, 0.2, 0.20125, 0.2025, 0.20375, 0.205, 0.20625, 0.2075, 0.20875, 0.21, 0.21125, 0.2125, 0.21375, 0.215, 0.21625, 0.2175, 0.21875, 0.22, 0.22125, 0.2225, 0.22375, 0.225, 0.22625, 0.2275, 0.22875, 0.23, 0.23125, 0.2325, 0.23375, 0.235, 0.23625, 0.2375, 0.23875, 0.24, 0.24125, 0.2425, 0.24375, 0.245, 0.24625, 0.2475, 0.24875, 0.25, 0.25125, 0.2525, 0.25375, 0.255, 0.25625, 0.2575, 0.25875, 0.26, 0.26125, 0.2625, 0.26375, 0.265, 0.26625, 0.2675, 0.26875, 0.27, 0.27125, 0.2725, 0.27375, 0.275, 0.27625, 0.2775, 0.27875, 0.28, 0.28125, 0.2825, 0.28375, 0.285, 0.28625, 0.2875, 0.28875, 0.29, 0.29125, 0.2925, 0.29375, 0.295, 0.29625, 0.2975, 0.29875, 0.3, 0.30125, 0.3025, 0.30375, 0.305, 0.30625, 0.3075, 0.30875, 0.31, 0.31125, 0.3125, 0.31375, 0.315");
          values ("240, 228.295, 217.161, 206.57, 196.495, 186.912, 177.796, 169.125, 160.877, 153.031, 145.567, 138.468, 131.715, 125.291, 119.18, 113.368, 107.839, 102.58, 97.5767, 92.8178, 88.2911, 83.9851, 79.8891, 75.9928, 72.2866, 68.7612, 65.4076, 62.2177, 59.1833, 56.2969, 53.5512, 50.9395, 48.4552, 46.092, 43.844, 41.7057, 39.6717, 37.7369, 35.8965, 34.1458, 32.4805, 30.8964, 29.3895, 27.9562, 26.5928, 25.2958, 24.0621, 22.8886, 21.7723, 20.7105, 19.7004, 18.7396, 17.8257, 16.9563, 16.1293, 15.3427, 14.5944, 13.8826, 13.2056, 12.5615, 11.9489, 11.3661, 10.8118, 10.2845, 9.78293, 9.30581, 8.85196, 8.42024, 8.00958, 7.61895, 7.24737, 6.89391, 6.55769, 6.23787, 5.93365, 5.64426, 5.36899, 5.10714, 4.85806, 4.62113, 4.39575, 4.18137, 3.97744, 3.78346, 3.59894, 3.42342, 3.25645, 3.09764, 2.94656, 2.80286, 2.66616, 2.53613, 2.41244, 2.29478, 2.18287, 2.07641, 1.97514, 1.87881, 1.78718, 1.70002, 1.61711, 1.53824, 1.46322, 1.39186, 1.32398, 1.2594, 1.19798, 1.13956, 1.08398, 1.03111, 0.980825, 0.93299, 0.887487, 0.844204, 0.803032, 0.763867, 0.726613, 0.691176, 0.657467, 0.625402, 0.594901, 0.565887, 0.538288, 0.512036, 0.487063, 0.463309, 0.440713, 0.419219, 0.398774, 0.379325, 0.360825, 0.343228, 0.326488, 0.310565, 0.295419, 0.281011, 0.267306, 0.254269, 0.241869, 0.230072, 0.218852, 0.208178, 0.198025, 0.188367, 0.179181, 0.170442, 0.162129, 0.154222, 0.146701, 0.139546, 0.13274, 0.126266, 0.120108, 0.114251, 0.108679, 0.103378, 0.0983364, 0.0935405, 0.0889784, 0.0846389, 0.080511, 0.0765845, 0.0728494, 0.0692965, 0.0659169, 0.0627021, 0.059644, 0.0567352, 0.0539682, 0.0513361, 0.0488324, 0.0464508, 0.0441854, 0.0420304, 0.0399806, 0.0380307, 0.0361759, 0.0344116, 0.0327333, 0.0311369, 0.0296184, 0.0281738, 0.0267998, 0.0254928, 0.0242495, 0.0230668, 0.0219418, 0.0208717, 0.0198538, 0.0188855, 0.0179644, 0.0170883, 0.0162549, 0.0154621, 0.014708, 0.0139907, 0.0133084, 0.0126593, 0.0120419, 0.0114546, 0.010896, 0.0103646, 0.00985909, 0.00937826, 0.00892088, 0.0084858, 0.00807194, 0.00767827, 0.0073038, 0.00694759, 0.00660875, 0.00628644, 0.00597984, 0.0056882, 0.00541079, 0.0051469, 0.00489588, 0.00465711, 0.00442998, 0.00421392, 0.00400841, 0.00381292, 0.00362696, 0.00345007, 0.00328181, 0.00312175, 0.0029695, 0.00282468, 0.00268692, 0.00255587, 0.00243122, 0.00231265, 0.00219986, 0.00209257, 0.00199052, 0.00189344, 0.00180109, 0.00171325, 0.0016297, 0.00155022, 0.00147461");
        }
        vector (ccs_template) {
          reference_time : 0.015;
          index_1 ("0.01");
          index_2 ("0.05");
          index_3 ("0.015, 0.0275, 0.04, 0.0525, 0.065, 0.0775, 0.09, 0.1025, 0.115, 0.1275, 0.14, 0.1525, 0.165, 0.1775, 0.19, 0.2025, 0.215, 0.2275, 0.24, 0.2525, 0.265, 0.2775, 0.29, 0.3025, 0.315, 0.3275, 0.34, 0.3525, 0.365, 0.3775, 0.39, 0.4025, 0.415, 0.4275, 0.44, 0.4525, 0.465, 0.4775, 0.49, 0.5025, 0.515, 0.5275, 0.54, 0.5525, 0.565, 0.5775, 0.59, 0.6025, 0.615, 0.6275, 0.64, 0.6525, 0.665, 0.6775, 0.69, 0.7025, 0.715, 0.7275, 0.74, 0.7525, 0.765, 0.7775, 0.79, 0.8025, 0.815, 0.8275, 0.84, 0.8525, 0.865, 0.8775, 0.89, 0.9025, 0.915, 0.9275, 0.94, 0.9525, 0.965, 0.9775, 0.99, 1.0025, 1.015, 1.0275, 1.04, 1.0525, 1.065, 1.0775, 1.09, 1.1025, 1.115, 1.1275, 1.14, 1.1525, 1.165, 1.1775, 1.19, 1.2025, 1.215, 1.2275, 1.24, 1.2525, 1.265, 1.2775, 1.29, 1.3025, 1.315, 1.3275, 1.34, 1.3525, 1.365, 1.3775, 1.39, 1.4025, 1.415, 1.4275, 1.44, 1.4525, 1.465, 1.4775, 1.49, 1.5025, 1.515, 1.5275, 1.54, 1.5525, 1.565, 1.5775, 1.59, 1.6025, 1.615, 1.6275, 1.64, 1.6525, 1.665, 1.6775, 1.69, 1.7025, 1.715, 1.7275, 1.74, 1.7525, 1.765, 1.7775, 1.79, 1.8025, 1.815, 1.8275, 1.84, 1.8525, 1.865, 1.8775, 1.89, 1.9025, 1.915, 1.9275, 1.94, 1.9525, 1.965, 1.9775, 1.99, 2.0025, 2.015, 2.0275, 2.04, 2.0525, 2.065, 2.0775, 2.09, 2.1025, 2.115, 2.1275, 2.14, 2.1525, 2.165, 2.1775, 2.19, 2.2025, 2.215, 2.2275, 2.24, 2.2525, 2.265, 2.2775, 2.29, 2.3025, 2.315, 2.3275, 2.34, 2.3525, 2.365, 2.3775, 2.39, 2.4025, 2.415, 2.4275, 2.44, 2.4525, 2.465, 2.4775, 2.49, 2.5025, 2.515, 2.5275, 2.54, 2.5525, 2.565, 2.5775, 2.59, 2.6025, 2.615, 2.6275, 2.64, 2.6525, 2.665, 2.6775, 2.69, 2.7025, 2.715, 2.7275, 2.74, 2.7525, 2.765, 2.7775, 2.79, 2.8025, 2.815, 2.8275, 2.84, 2.8525, 2.865, 2.8775, 2.89, 2.9025, 2.915, 2.9275, 2.94, 2.9525, 2.965, 2.9775, 2.99, 3.0025, 3.015");
          values ("240, 228.295, 217.161, 206.57, 196.495, 186.912, 177.796, 169.125, 160.877, 153.031, 145.567, 138.468, 131.715, 125.291, 119.18, 113.368, 107.839, 102.58, 97.5767, 92.8178, 88.2911, 83.9851, 79.8891, 75.9928, 72.2866, 68.7612, 65.4076, 62.2177, 59.1833, 56.2969, 53.5512, 50.9395, 48.4552, 46.092, 43.844, 41.7057, 39.6717, 37.7369, 35.8965, 34.1458, 32.4805, 30.8964, 29.3895, 27.9562, 26.5928, 25.2958, 24.0621, 22.8886, 21.7723, 20.7105, 19.7004, 18.7396, 17.8257, 16.9563, 16.1293, 15.3427, 14.5944, 13.8826, 13.2056, 12.5615, 11.9489, 11.3661, 10.8118, 10.2845, 9.78293, 9.30581, 8.85196, 8.42024, 8.00958, 7.61895, 7.24737, 6.89391, 6.55769, 6.23787, 5.93365, 5.64426, 5.36899, 5.10714, 4.85806, 4.62113, 4.39575, 4.18137, 3.97744, 3.78346, 3.59894, 3.42342, 3.25645, 3.09764, 2.94656, 2.80286, 2.66616, 2.53613, 2.41244, 2.29478, 2.18287, 2.07641, 1.97514, 1.87881, 1.78718, 1.70002, 1.61711, 1.53824, 1.46322, 1.39186, 1.32398, 1.2594, 1.19798, 1.13956, 1.08398, 1.03111, 0.980825, 0.93299, 0.887487, 0.844204, 0.803032, 0.763867, 0.726613, 0.691176, 0.657467, 0.625402, 0.594901, 0.565887, 0.538288, 0.512036, 0.487063, 0.463309, 0.440713, 0.419219, 0.398774, 0.379325, 0.360825, 0.343228, 0.326488, 0.310565, 0.295419, 0.281011, 0.267306, 0.254269, 0.241869, 0.230072, 0.218852, 0.208178, 0.198025, 0.188367, 0.179181, 0.170442, 0.162129, 0.154222, 0.146701, 0.139546, 0.13274, 0.126266, 0.120108, 0.114251, 0.108679, 0.103378, 0.0983364, 0.0935405, 0.0889784, 0.0846389, 0.080511, 0.0765845, 0.0728494, 0.0692965, 0.0659169, 0.0627021, 0.059644, 0.0567352, 0.0539682, 0.0513361, 0.0488324, 0.0464508, 0.0441854, 0.0420304, 0.0399806, 0.0380307, 0.0361759, 0.0344116, 0.0327333, 0.0311369, 0.0296184, 0.0281738, 0.0267998, 0.0254928, 0.0242495, 0.0230668, 0.0219418, 0.0208717, 0.0198538, 0.0188855, 0.0179644, 0.0170883, 0.0162549, 0.0154621, 0.014708, 0.0139907, 0.0133084, 0.0126593, 0.0120419, 0.0114546, 0.010896, 0.0103646, 0.00985909, 0.00937826, 0.00892088, 0.0084858, 0.00807194, 0.00767827, 0.0073038, 0.00694759, 0.00660875, 0.00628644, 0.00597984, 0.0056882, 0.00541079, 0.0051469, 0.00489588, 0.00465711, 0.00442998, 0.00421392, 0.00400841, 0.00381292, 0.00362696, 0.00345007, 0.00328181, 0.00312175, 0.0029695, 0.00282468, 0.00268692, 0.00255587, 0.00243122, 0.00231265, 0.00219986, 0.00209257, 0.00199052, 0.00189344, 0.00180109, 0.00171325, 0.0016297, 0.00155022, 0.00147461");
        }
        vector (ccs_template) {
          reference_time : 0.06;
          index_1 ("0.1");
          index_2 ("0.005");
          index_3 ("0.06, 0.06125, 0.0625, 0.06375, 0.065, 0.06625, 0.0675, 0.06875, 0.07, 0.07125, 0.0725, 0.07375, 0.075, 0.07625, 0.0775, 0.07875, 0.08, 0.08125, 0.0825, 0.08375, 0.085, 0.08625, 0.0875, 0.08875, 0.09, 0.09125, 0.0925, 0.09375, 0.095, 0.09625, 0.0975, 0.09875, 0.1, 0.10125, 0.1025, 0.10375, 0.105, 0.10625, 0.1075, 0.10875, 0.11, 0.11125, 0.1125, 0.11375, 0.115, 0.11625, 0.1175, 0.11875, 0.12, 0.12125, 0.1225, 0.12375, 0.125, 0.12625, 0.1275, 0.12875, 0.13, 0.13125, 0.1325, 0.13375, 0.135, 0.13625, 0.1375, 0.13875, 0.14, 0.14125, 0.1425, 0.14375, 0.145, 0.14625, 0.1475, 0.14875, 0.15, 0.15125, 0.1525, 0.15375, 0.155, 0.15625, 0.1575, 0.15875, 0.16, 0.16125, 0.1625, 0.16375, 0.165, 0.16625, 0.1675, 0.16875, 0.17, 0.17125, 0.1725, 0.17375, 0.175, 0.17625, 0.1775, 0.17875, 0.18, 0.18125, 0.1825, 0.18375, 0.185, 0.18625, 0.1875, 0.18875, 0.19, 0.19125, 0.1925, 0.19375, 0.195, 0.19625, 0.1975, 0.19875, 0.2, 0.20125, 0.2025, 0.20375, 0.205, 0.20625, 0.2075, 0.20875, 0.21, 0.21125, 0.2125, 0.21375, 0.215, 0.21625, 0.2175, 0.21875, 0.22, 0.22125, 0.2225, 0.22375, 0.225, 0.22625, 0.2275, 0.22875, 0.23, 0.23125, 0.2325, 0.23375, 0.235, 0.23625, 0.2375, 0.23875, 0.24, 0.24125, 0.2425, 0.24375, 0.245, 0.24625, 0.2475, 0.24875, 0.25, 0.25125, 0.2525, 0.25375, 0.255, 0.25625, 0.2575, 0.25875, 0.26, 0.26125, 0.2625, 0.26375, 0.265, 0.26625, 0.2675, 0.26875, 0.27, 0.27125, 0.2725, 0.27375, 0.275, 0.27625, 0.2775, 0.27875, 0.28, 0.28125, 0.2825, 0.28375, 0.285, 0.28625, 0.2875, 0.28875, 0.29, 0.29125, 0.2925, 0.29375, 0.295, 0.29625, 0.2975, 0.29875, 0.3, 0.30125, 0.3025, 0.30375, 0.305, 0.30625, 0.3075, 0.30875, 0.31, 0.31125, 0.3125, 0.31375, 0.315, 0.31625, 0.3175, 0.31875, 0.32, 0.32125, 0.3225, 0.32375, 0.325, 0.32625, 0.3275, 0.32875, 0.33, 0.33125, 0.3325, 0.33375, 0.335, 0.33625, 0.3375, 0.33875, 0.34, 0.34125, 0.3425, 0.34375, 0.345, 0.34625, 0.3475, 0.34875, 0.35, 0.35125, 0.3525, 0.35375, 0.355, 0.35625, 0.3575, 0.35875, 0.36");
          values ("240, 228.295, 217.161, 206.57, 196.495, 186.912, 177.796, 169.125, 160.877, 153.031, 145.567, 138.468, 131.715, 125.291, 119.18, 113.368, 107.839, 102.58, 97.5767, 92.8178, 88.2911, 83.9851, 79.8891, 75.9928, 72.2866, 68.7612, 65.4076, 62.2177, 59.1833, 56.2969, 53.5512, 50.9395, 48.4552, 46.092, 43.844, 41.7057, 39.6717, 37.7369, 35.8965, 34.1458, 32.4805, 30.8964, 29.3895, 27.9562, 26.5928, 25.2958, 24.0621, 22.8886, 21.7723, 20.7105, 19.7004, 18.7396, 17.8257, 16.9563, 16.1293, 15.3427, 14.5944, 13.8826, 13.2056, 12.5615, 11.9489, 11.3661, 10.8118, 10.2845, 9.78293, 9.30581, 8.85196, 8.42024, 8.00958, 7.61895, 7.24737, 6.89391, 6.55769, 6.23787, 5.93365, 5.64426, 5.36899, 5.10714, 4.85806, 4.62113, 4.39575, 4.18137, 3.97744, 3.78346, 3.59894, 3.42342, 3.25645, 3.09764, 2.94656, 2.80286, 2.66616, 2.53613, 2.41244, 2.29478, 2.18287, 2.07641, 1.97514, 1.87881, 1.78718, 1.70002, 1.61711, 1.53824, 1.46322, 1.39186, 1.32398, 1.2594, 1.19798, 1.13956, 1.08398, 1.03111, 0.980825, 0.93299, 0.887487, 0.844204, 0.803032, 0.763867, 0.726613, 0.691176, 0.657467, 0.625402, 0.594901, 0.565887, 0.538288, 0.512036, 0.487063, 0.463309, 0.440713, 0.419219, 0.398774, 0.379325, 0.360825, 0.343228, 0.326488, 0.310565, 0.295419, 0.281011, 0.267306, 0.254269, 0.241869, 0.230072, 0.218852, 0.208178, 0.198025, 0.188367, 0.179181, 0.170442, 0.162129, 0.154222, 0.146701, 0.139546, 0.13274, 0.126266, 0.120108, 0.114251, 0.108679, 0.103378, 0.0983364, 0.0935405, 0.0889784, 0.0846389, 0.080511, 0.0765845, 0.0728494, 0.0692965, 0.0659169, 0.0627021, 0.059644, 0.0567352, 0.0539682, 0.0513361, 0.0488324, 0.0464508, 0.0441854, 0.0420304, 0.0399806, 0.0380307, 0.0361759, 0.0344116, 0.0327333, 0.0311369, 0.0296184, 0.0281738, 0.0267998, 0.0254928, 0.0242495, 0.0230668, 0.0219418, 0.0208717, 0.0198538, 0.0188855, 0.0179644, 0.0170883, 0.0162549, 0.0154621, 0.014708, 0.0139907, 0.0133084, 0.0126593, 0.0120419, 0.0114546, 0.010896, 0.0103646, 0.00985909, 0.00937826, 0.00892088, 0.0084858, 0.00807194, 0.00767827, 0.0073038, 0.00694759, 0.00660875, 0.00628644, 0.00597984, 0.0056882, 0.00541079, 0.0051469, 0.00489588, 0.00465711, 0.00442998, 0.00421392, 0.00400841, 0.00381292, 0.00362696, 0.00345007, 0.00328181, 0.00312175, 0.0029695, 0.00282468, 0.00268692, 0.00255587, 0.00243122, 0.00231265, 0.00219986, 0.00209257, 0.00199052, 0.00189344, 0.00180109, 0.00171325, 0.0016297, 0.00155022, 0.00147461");
        }
        vector (ccs_template) {
          reference_time : 0.06;
          index_1 ("0.1");
          index_2 ("0.05");
          index_3 ("0.06, 0.0725, 0.085, 0.0975, 0.11, 0.1225, 0.135, 0.1475, 0.16, 0.1725, 0.185, 0.1975, 0.21, 0.2225, 0.235, 0.2475, 0.26, 0.2725, 0.285, 0.2975, 0.31, 0.3225, 0.335, 0.3475, 0.36, 0.3725, 0.385, 0.3975, 0.41, 0.4225, 0.435, 0.4475, 0.46, 0.4725, 0.485, 0.4975, 0.51, 0.5225, 0.535, 0.5475, 0.56, 0.5725, 0.585, 0.5975, 0.61, 0.6225, 0.635, 0.6475, 0.66, 0.6725, 0.685, 0.6975, 0.71, 0.7225, 0.735, 0.7475, 0.76, 0.7725, 0.785, 0.7975, 0.81, 0.8225, 0.835, 0.8475, 0.86, 0.8725, 0.885, 0.8975, 0.91, 0.9225, 0.935, 0.9475, 0.96, 0.9725, 0.985, 0.9975, 1.01, 1.0225, 1.035, 1.0475, 1.06, 1.0725, 1.085, 1.0975, 1.11, 1.1225, 1.135, 1.1475, 1.16, 1.1725, 1.185, 1.1975, 1.21, 1.2225, 1.235, 1.2475, 1.26, 1.2725, 1.285, 1.2975, 1.31, 1.3225, 1.335, 1.3475, 1.36, 1.3725, 1.385, 1.3975, 1.41, 1.4225, 1.435, 1.4475, 1.46, 1.4725, 1.485, 1.4975, 1.51, 1.5225, 1.535, 1.5475, 1.56, 1.5725, 1.585, 1.5975, 1.61, 1.6225, 1.635, 1.6475, 1.66, 1.6725, 1.685, 1.6975, 1.71, 1.7225, 1.735, 1.7475, 1.76, 1.7725, 1.785, 1.7975, 1.81, 1.8225, 1.835, 1.8475, 1.86, 1.8725, 1.885, 1.8975, 1.91, 1.9225, 1.935, 1.9475, 1.96, 1.9725, 1.985, 1.9975, 2.01, 2.0225, 2.035, 2.0475, 2.06, 2.0725, 2.085, 2.0975, 2.11, 2.1225, 2.135, 2.1475, 2.16, 2.1725, 2.185, 2.1975, 2.21, 2.2225, 2.235, 2.2475, 2.26, 2.2725, 2.285, 2.2975, 2.31, 2.3225, 2.335, 2.3475, 2.36, 2.3725, 2.385, 2.3975, 2.41, 2.4225, 2.435, 2.4475, 2.46, 2.4725, 2.485, 2.4975, 2.51, 2.5225, 2.535, 2.5475, 2.56, 2.5725, 2.585, 2.5975, 2.61, 2.6225, 2.635, 2.6475, 2.66, 2.6725, 2.685, 2.6975, 2.71, 2.7225, 2.735, 2.7475, 2.76, 2.7725, 2.785, 2.7975, 2.81, 2.8225, 2.835, 2.8475, 2.86, 2.8725, 2.885, 2.8975, 2.91, 2.9225, 2.935, 2.9475, 2.96, 2.9725, 2.985, 2.9975, 3.01, 3.0225, 3.035, 3.0475, 3.06");
          values ("240, 228.295, 217.161, 206.57, 196.495, 186.912, 177.796, 169.125, 160.877, 153.031, 145.567, 138.468, 131.715, 125.291, 119.18, 113.368, 107.839, 102.58, 97.5767, 92.8178, 88.2911, 83.9851, 79.8891, 75.9928, 72.2866, 68.7612, 65.4076, 62.2177, 59.1833, 56.2969, 53.5512, 50.9395, 48.4552, 46.092, 43.844, 41.7057, 39.6717, 37.7369, 35.8965, 34.1458, 32.4805, 30.8964, 29.3895, 27.9562, 26.5928, 25.2958, 24.0621, 22.8886, 21.7723, 20.7105, 19.7004, 18.7396, 17.8257, 16.9563, 16.1293, 15.3427, 14.5944, 13.8826, 13.2056, 12.5615, 11.9489, 11.3661, 10.8118, 10.2845, 9.78293, 9.30581, 8.85196, 8.42024, 8.00958, 7.61895, 7.24737, 6.89391, 6.55769, 6.23787, 5.93365, 5.64426, 5.36899, 5.10714, 4.85806, 4.62113, 4.39575, 4.18137, 3.97744, 3.78346, 3.59894, 3.42342, 3.25645, 3.09764, 2.94656, 2.80286, 2.66616, 2.53613, 2.41244, 2.29478, 2.18287, 2.07641, 1.97514, 1.87881, 1.78718, 1.70002, 1.61711, 1.53824, 1.46322, 1.39186, 1.32398, 1.2594, 1.19798, 1.13956, 1.08398, 1.03111, 0.980825, 0.93299, 0.887487, 0.844204, 0.803032, 0.763867, 0.726613, 0.691176, 0.657467, 0.625402, 0.594901, 0.565887, 0.538288, 0.512036, 0.487063, 0.463309, 0.440713, 0.419219, 0.398774, 0.379325, 0.360825, 0.343228, 0.326488, 0.310565, 0.295419, 0.281011, 0.267306, 0.254269, 0.241869, 0.230072, 0.218852, 0.208178, 0.198025, 0.188367, 0.179181, 0.170442, 0.162129, 0.154222, 0.146701, 0.139546, 0.13274, 0.126266, 0.120108, 0.114251, 0.108679, 0.103378, 0.0983364, 0.0935405, 0.0889784, 0.0846389, 0.080511, 0.0765845, 0.0728494, 0.0692965, 0.0659169, 0.0627021, 0.059644, 0.0567352, 0.0539682, 0.0513361, 0.0488324, 0.0464508, 0.0441854, 0.0420304, 0.0399806, 0.0380307, 0.0361759, 0.0344116, 0.0327333, 0.0311369, 0.0296184, 0.0281738, 0.0267998, 0.0254928, 0.0242495, 0.0230668, 0.0219418, 0.0208717, 0.0198538, 0.0188855, 0.0179644, 0.0170883, 0.0162549, 0.0154621, 0.014708, 0.0139907, 0.0133084, 0.0126593, 0.0120419, 0.0114546, 0.010896, 0.0103646, 0.00985909, 0.00937826, 0.00892088, 0.0084858, 0.00807194, 0.00767827, 0.0073038, 0.00694759, 0.00660875, 0.00628644, 0.00597984, 0.0056882, 0.00541079, 0.0051469, 0.00489588, 0.00465711, 0.00442998, 0.00421392, 0.00400841, 0.00381292, 0.00362696, 0.00345007, 0.00328181, 0.00312175, 0.0029695, 0.00282468, 0.00268692, 0.00255587, 0.00243122, 0.00231265, 0.00219986, 0.00209257, 0.00199052, 0.00189344, 0.00180109, 0.00171325, 0.0016297, 0.00155022, 0.00147461");
        }
        }
        output_current_fall () {
        vector (ccs_template) {
          reference_time : 0.015;
          index_1 ("0.01");
          index_2 ("0.005");
          index_3 ("0.015, 0.01625, 0.0175, 0.01875, 0.02, 0.02125, 0.0225, 0.02375, 0.025, 0.02625, 0.0275, 0.02875, 0.03, 0.03125, 0.0325, 0.03375, 0.035, 0.03625, 0.0375, 0.03875, 0.04, 0.04125, 0.0425, 0.04375, 0.045, 0.04625, 0.0475, 0.04875, 0.05, 0.05125, 0.0525, 0.05375, 0.055, 0.05625, 0.0575, 0.05875, 0.06, 0.06125, 0.0625, 0.06375, 0.065, 0.06625, 0.0675, 0.06875, 0.07, 0.07125, 0.0725, 0.07375, 0.075, 0.07625, 0.0775, 0.07875, 0.08, 0.08125, 0.0825, 0.08375, 0.085, 0.08625, 0.0875, 0.08875, 0.09, 0.09125, 0.0925, 0.09375, 0.095, 0.09625, 0.0975, 0.09875, 0.1, 0.10125, 0.1025, 0.10375, 0.105, 0.10625, 0.1075, 0.10875, 0.11, 0.11125, 0.1125, 0.11375, 0.115, 0.11625, 0.1175, 0.11875, 0.12, 0.12125, 0.1225, 0.12375, 0.125, 0.12625, 0.1275, 0.12875, 0.13, 0.13125, 0.1325, 0.13375, 0.135, 0.13625, 0.1375, 0.13875, 0.14, 0.14125, 0.1425, 0.14375, 0.145, 0.14625, 0.1475, 0.14875, 0.15, 0.15125, 0.1525, 0.15375, 0.155, 0.15625, 0.1575, 0.15875, 0.16, 0.16125, 0.1625, 0.16375, 0.165, 0.16625, 0.1675, 0.16875, 0.17, 0.17125, 0.1725, 0.17375, 0.175, 0.17625, 0.1775, 0.17875, 0.18, 0.18125, 0.1825, 0.18375, 0.185, 0.18625, 0.1875, 0.18875, 0.19, 0.19125, 0.1925, 0.19375, 0.195, 0.19625, 0.1975, 0.19875, 0.2, 0.20125, 0.2025, 0.20375, 0.205, 0.20625, 0.2075, 0.20875, 0.21, 0.21125, 0.2125, 0.21375, 0.215, 0.21625, 0.2175, 0.21875, 0.22, 0.22125, 0.2225, 0.22375, 0.225, 0.22625, 0.2275, 0.22875, 0.23, 0.23125, 0.2325, 0.23375, 0.235, 0.23625, 0.2375, 0.23875, 0.24, 0.24125, 0.2425, 0.24375, 0.245, 0.24625, 0.2475, 0.24875, 0.25, 0.25125, 0.2525, 0.25375, 0.255, 0.25625, 0.2575, 0.25875, 0.26, 0.26125, 0.2625, 0.26375, 0.265, 0.26625, 0.2675, 0.26875, 0.27, 0.27125, 0.2725, 0.27375, 0.275, 0.27625, 0.2775, 0.27875, 0.28, 0.28125, 0.2825, 0.28375, 0.285, 0.28625, 0.2875, 0.28875, 0.29, 0.29125, 0.2925, 0.29375, 0.295, 0.29625, 0.2975, 0.29875, 0.3, 0.30125, 0.3025, 0.30375, 0.305, 0.30625, 0.3075, 0.30875, 0.31, 0.31125, 0.3125, 0.31375, 0.315");
          values ("-240, -228.295, -217.161, -206.57, -196.495, -186.912, -177.796, -169.125, -160.877, -153.031, -145.567, -138.468, -131.715, -125.291, -119.18, -113.368, -107.839, -102.58, -97.5767, -92.8178, -88.2911, -83.9851, -79.8891, -75.9928, -72.2866, -68.7612, -65.4076, -62.2177, -59.1833, -56.2969, -53.5512, -50.9395, -48.4552, -46.092, -43.844, -41.7057, -39.6717, -37.7369, -35.8965, -34.1458, -32.4805, -30.8964, -29.3895, -27.9562, -26.5928, -25.2958, -24.0621, -22.8886, -21.7723, -20.7105, -19.7004, -18.7396, -17.8257, -16.9563, -16.1293, -15.3427, -14.5944, -13.8826, -13.2056, -12.5615, -11.9489, -11.3661, -10.8118, -10.2845, -9.78293, -9.30581, -8.85196, -8.42024, -8.00958, -7.61895, -7.24737, -6.89391, -6.55769, -6.23787, -5.93365, -5.64426, -5.36899, -5.10714, -4.85806, -4.62113, -4.39575, -4.18137, -3.97744, -3.78346, -3.59894, -3.42342, -3.25645, -3.09764, -2.94656, -2.80286, -2.66616, -2.53613, -2.41244, -2.29478, -2.18287, -2.07641, -1.97514, -1.87881, -1.78718, -1.70002, -1.61711, -1.53824, -1.46322, -1.39186, -1.32398, -1.2594, -1.19798, -1.13956, -1.08398, -1.03111, -0.980825, -0.93299, -0.887487, -0.844204, -0.803032, -0.763867, -0.726613, -0.691176, -0.657467, -0.625402, -0.594901, -0.565887, -0.538288, -0.512036, -0.487063, -0.463309, -0.440713, -0.419219, -0.398774, -0.379325, -0.360825, -0.343228, -0.326488, -0.310565, -0.295419, -0.281011, -0.267306, -0.254269, -0.241869, -0.230072, -0.218852, -0.208178, -0.198025, -0.188367, -0.179181, -0.170442, -0.162129, -0.154222, -0.146701, -0.139546, -0.13274, -0.126266, -0.120108, -0.114251, -0.108679, -0.103378, -0.0983364, -0.0935405, -0.0889784, -0.0846389, -0.080511, -0.0765845, -0.0728494, -0.0692965, -0.0659169, -0.0627021, -0.059644, -0.0567352, -0.0539682, -0.0513361, -0.0488324, -0.0464508, -0.0441854, -0.0420304, -0.0399806, -0.0380307, -0.0361759, -0.0344116, -0.0327333, -0.0311369, -0.0296184, -0.0281738, -0.0267998, -0.0254928, -0.0242495, -0.0230668, -0.0219418, -0.0208717, -0.0198538, -0.0188855, -0.0179644, -0.0170883, -0.0162549, -0.0154621, -0.014708, -0.0139907, -0.0133084, -0.0126593, -0.0120419, -0.0114546, -0.010896, -0.0103646, -0.00985909, -0.00937826, -0.00892088, -0.0084858, -0.00807194, -0.00767827, -0.0073038, -0.00694759, -0.00660875, -0.00628644, -0.00597984, -0.0056882, -0.00541079, -0.0051469, -0.00489588, -0.00465711, -0.00442998, -0.00421392, -0.00400841, -0.00381292, -0.00362696, -0.00345007, -0.00328181, -0.00312175, -0.0029695, -0.00282468, -0.00268692, -0.00255587, -0.00243122, -0.00231265, -0.00219986, -0.00209257, -0.00199052, -0.00189344, -0.00180109, -0.00171325, -0.0016297, -0.00155022, -0.00147461");
        }
        vector (ccs_template) {
          reference_time : 0.015;
          index_1 ("0.01");
          index_2 ("0.05");
          index_3 ("0.015, 0.0275, 0.04, 0.0525, 0.065, 0.0775, 0.09, 0.1025, 0.115, 0.1275, 0.14, 0.1525, 0.165, 0.1775, 0.19, 0.2025, 0.215, 0.2275, 0.24, 0.2525, 0.265, 0.2775, 0.29, 0.3025, 0.315, 0.3275, 0.34, 0.3525, 0.365, 0.3775, 0.39, 0.4025, 0.415, 0.4275, 0.44, 0.4525, 0.465, 0.4775, 0.49, 0.5025, 0.515, 0.5275, 0.54, 0.5525, 0.565, 0.5775, 0.59, 0.6025, 0.615, 0.6275, 0.64, 0.6525, 0.665, 0.6775, 0.69, 0.7025, 0.715, 0.7275, 0.74, 0.7525, 0.765, 0.7775, 0.79, 0.8025, 0.815, 0.8275, 0.84, 0.8525, 0.865, 0.8775, 0.89, 0.9025, 0.915, 0.9275, 0.94, 0.9525, 0.965, 0.9775, 0.99, 1.0025, 1.015, 1.0275, 1.04, 1.0525, 1.065, 1.0775, 1.09, 1.1025, 1.115, 1.1275, 1.14, 1.1525, 1.165, 1.1775, 1.19, 1.2025, 1.215, 1.2275, 1.24, 1.2525, 1.265, 1.2775, 1.29, 1.3025, 1.315, 1.3275, 1.34, 1.3525, 1.365, 1.3775, 1.39, 1.4025, 1.415, 1.4275, 1.44, 1.4525, 1.465, 1.4775, 1.49, 1.5025, 1.515, 1.5275, 1.54, 1.5525, 1.565, 1.5775, 1.59, 1.6025, 1.615, 1.6275, 1.64, 1.6525, 1.665, 1.6775, 1.69, 1.7025, 1.715, 1.7275, 1.74, 1.7525, 1.765, 1.7775, 1.79, 1.8025, 1.815, 1.8275, 1.84, 1.8525, 1.865, 1.8775, 1.89, 1.9025, 1.915, 1.9275, 1.94, 1.9525, 1.965, 1.9775, 1.99, 2.0025, 2.015, 2.0275, 2.04, 2.0525, 2.065, 2.0775, 2.09, 2.1025, 2.115, 2.1275, 2.14, 2.1525, 2.165, 2.1775, 2.19, 2.2025, 2.215, 2.2275, 2.24, 2.2525, 2.265, 2.2775, 2.29, 2.3025, 2.315, 2.3275, 2.34, 2.3525, 2.365, 2.3775, 2.39, 2.4025, 2.415, 2.4275, 2.44, 2.4525, 2.465, 2.4775, 2.49, 2.5025, 2.515, 2.5275, 2.54, 2.5525, 2.565, 2.5775, 2.59, 2.6025, 2.615, 2.6275, 2.64, 2.6525, 2.665, 2.6775, 2.69, 2.7025, 2.715, 2.7275, 2.74, 2.7525, 2.765, 2.7775, 2.79, 2.8025, 2.815, 2.8275, 2.84, 2.8525, 2.865, 2.8775, 2.89, 2.9025, 2.915, 2.9275, 2.94, 2.9525, 2.965, 2.9775, 2.99, 3.0025, 3.015");
          values ("-240, -228.295, -217.161, -206.57, -196.495, -186.912, -177.796, -169.125, -160.877, -153.031, -145.567, -138.468, -131.715, -125.291, -119.18, -113.368, -107.839, -102.58, -97.5767, -92.8178, -88.2911, -83.9851, -79.8891, -75.9928, -72.2866, -68.7612, -65.4076, -62.2177, -59.1833, -56.2969, -53.5512, -50.9395, -48.4552, -46.092, -43.844, -41.7057, -39.6717, -37.7369, -35.8965, -34.1458, -32.4805, -30.8964, -29.3895, -27.9562, -26.5928, -25.2958, -24.0621, -22.8886, -21.7723, -20.7105, -19.7004, -18.7396, -17.8257, -16.9563, -16.1293, -15.3427, -14.5944, -13.8826, -13.2056, -12.5615, -11.9489, -11.3661, -10.8118, -10.2845, -9.78293, -9.30581, -8.85196, -8.42024, -8.00958, -7.61895, -7.24737, -6.89391, -6.55769, -6.23787, -5.93365, -5.64426, -5.36899, -5.10714, -4.85806, -4.62113, -4.39575, -4.18137, -3.97744, -3.78346, -3.59894, -3.42342, -3.25645, -3.09764, -2.94656, -2.80286, -2.66616, -2.53613, -2.41244, -2.29478, -2.18287, -2.07641, -1.97514, -1.87881, -1.78718, -1.70002, -1.61711, -1.53824, -1.46322, -1.39186, -1.32398, -1.2594, -1.19798, -1.13956, -1.08398, -1.03111, -0.980825, -0.93299, -0.887487, -0.844204, -0.803032, -0.763867, -0.726613, -0.691176, -0.657467, -0.625402, -0.594901, -0.565887, -0.538288, -0.512036, -0.487063, -0.463309, -0.440713, -0.419219, -0.398774, -0.379325, -0.360825, -0.343228, -0.326488, -0.310565, -0.295419, -0.281011, -0.267306, -0.254269, -0.241869, -0.230072, -0.218852, -0.208178, -0.198025, -0.188367, -0.179181, -0.170442, -0.162129, -0.154222, -0.146701, -0.139546, -0.13274, -0.126266, -0.120108, -0.114251, -0.108679, -0.103378, -0.0983364, -0.0935405, -0.0889784, -0.0846389, -0.080511, -0.0765845, -0.0728494, -0.0692965, -0.0659169, -0.0627021, -0.059644, -0.0567352, -0.0539682, -0.0513361, -0.0488324, -0.0464508, -0.0441854, -0.0420304, -0.0399806, -0.0380307, -0.0361759, -0.0344116, -0.0327333, -0.0311369, -0.0296184, -0.0281738, -0.0267998, -0.0254928, -0.0242495, -0.0230668, -0.0219418, -0.0208717, -0.0198538, -0.0188855, -0.0179644, -0.0170883, -0.0162549, -0.0154621, -0.014708, -0.0139907, -0.0133084, -0.0126593, -0.0120419, -0.0114546, -0.010896, -0.0103646, -0.00985909, -0.00937826, -0.00892088, -0.0084858, -0.00807194, -0.00767827, -0.0073038, -0.00694759, -0.00660875, -0.00628644, -0.00597984, -0.0056882, -0.00541079, -0.0051469, -0.00489588, -0.00465711, -0.00442998, -0.00421392, -0.00400841, -0.00381292, -0.00362696, -0.00345007, -0.00328181, -0.00312175, -0.0029695, -0.00282468, -0.00268692, -0.00255587, -0.00243122, -0.00231265, -0.00219986, -0.00209257, -0.00199052, -0.00189344, -0.00180109, -0.00171325, -0.0016297, -0.00155022, -0.00147461");
        }
        vector (ccs_template) {
          reference_time : 0.06;
          index_1 ("0.1");
          index_2 ("0.005");
          index_3 ("0.06, 0.06125, 0.0625, 0.06375, 0.065, 0.06625, 0.0675, 0.06875, 0.07, 0.07125, 0.0725, 0.07375, 0.075, 0.07625, 0.0775, 0.07875, 0.08, 0.08125, 0.0825, 0.08375, 0.085, 0.08625, 0.0875, 0.08875, 0.09, 0.09125, 0.0925, 0.09375, 0.095, 0.09625, 0.0975, 0.09875, 0.1, 0.10125, 0.1025, 0.10375, 0.105, 0.10625, 0.1075, 0.10875, 0.11, 0.11125, 0.1125, 0.11375, 0.115, 0.11625, 0.1175, 0.11875, 0.12, 0.12125, 0.1225, 0.12375, 0.125, 0.12625, 0.1275, 0.12875, 0.13, 0.13125, 0.1325, 0.13375, 0.135, 0.13625, 0.1375, 0.13875, 0.14, 0.14125, 0.1425, 0.14375, 0.145, 0.14625, 0.1475, 0.14875, 0.15, 0.15125, 0.1525, 0.15375, 0.155, 0.15625, 0.1575, 0.15875, 0.16, 0.16125, 0.1625, 0.16375, 0.165, 0.16625, 0.1675, 0.16875, 0.17, 0.17125, 0.1725, 0.17375, 0.175, 0.17625, 0.1775, 0.17875, 0.18, 0.18125, 0.1825, 0.18375, 0.185, 0.18625, 0.1875, 0.18875, 0.19, 0.19125, 0.1925, 0.19375, 0.195, 0.19625, 0.1975, 0.19875, 0.2, 0.20125, 0.2025, 0.20375, 0.205, 0.20625, 0.2075, 0.20875, 0.21, 0.21125, 0.2125, 0.21375, 0.215, 0.21625, 0.2175, 0.21875, 0.22, 0.22125, 0.2225, 0.22375, 0.225, 0.22625, 0.2275, 0.22875, 0.23, 0.23125, 0.2325, 0.23375, 0.235, 0.23625, 0.2375, 0.23875, 0.24, 0.24125, 0.2425, 0.24375, 0.245, 0.24625, 0.2475, 0.24875, 0.25, 0.25125, 0.2525, 0.25375, 0.255, 0.25625, 0.2575, 0.25875, 0.26, 0.26125, 0.2625, 0.26375, 0.265, 0.26625, 0.2675, 0.26875, 0.27, 0.27125, 0.2725, 0.27375, 0.275, 0.27625, 0.2775, 0.27875, 0.28, 0.28125, 0.2825, 0.28375, 0.285, 0.28625, 0.2875, 0.28875, 0.29, 0.29125, 0.2925, 0.29375, 0.295, 0.29625, 0.2975, 0.29875, 0.3, 0.30125, 0.3025, 0.30375, 0.305, 0.30625, 0.3075, 0.30875, 0.31, 0.31125, 0.3125, 0.31375, 0.315, 0.31625, 0.3175, 0.31875, 0.32, 0.32125, 0.3225, 0.32375, 0.325, 0.32625, 0.3275, 0.32875, 0.33, 0.33125, 0.3325, 0.33375, 0.335, 0.33625, 0.3375, 0.33875, 0.34, 0.34125, 0.3425, 0.34375, 0.345, 0.34625, 0.3475, 0.34875, 0.35, 0.35125, 0.3525, 0.35375, 0.355, 0.35625, 0.3575, 0.35875, 0.36");
          values ("-240, -228.295, -217.161, -206.57, -196.495, -186.912, -177.796, -169.125, -160.877, -153.031, -145.567, -138.468, -131.715, -125.291, -119.18, -113.368, -107.839, -102.58, -97.5767, -92.8178, -88.2911, -83.9851, -79.8891, -75.9928, -72.2866, -68.7612, -65.4076, -62.2177, -59.1833, -56.2969, -53.5512, -50.9395, -48.4552, -46.092, -43.844, -41.7057, -39.6717, -37.7369, -35.8965, -34.1458, -32.4805, -30.8964, -29.3895, -27.9562, -26.5928, -25.2958, -24.0621, -22.8886, -21.7723, -20.7105, -19.7004, -18.7396, -17.8257, -16.9563, -16.1293, -15.3427, -14.5944, -13.8826, -13.2056, -12.5615, -11.9489, -11.3661, -10.8118, -10.2845, -9.78293, -9.30581, -8.85196, -8.42024, -8.00958, -7.61895, -7.24737, -6.89391, -6.55769, -6.23787, -5.93365, -5.64426, -5.36899, -5.10714, -4.85806, -4.62113, -4.39575, -4.18137, -3.97744, -3.78346, -3.59894, -3.42342, -3.25645, -3.09764, -2.94656, -2.80286, -2.66616, -2.53613, -2.41244, -2.29478, -2.18287, -2.07641, -1.97514, -1.87881, -1.78718, -1.70002, -1.61711, -1.53824, -1.46322, -1.39186, -1.32398, -1.2594, -1.19798, -1.13956, -1.08398, -1.03111, -0.980825, -0.93299, -0.887487, -0.844204, -0.803032, -0.763867, -0.726613, -0.691176, -0.657467, -0.625402, -0.594901, -0.565887, -0.538288, -0.512036, -0.487063, -0.463309, -0.440713, -0.419219, -0.398774, -0.379325, -0.360825, -0.343228, -0.326488, -0.310565, -0.295419, -0.281011, -0.267306, -0.254269, -0.241869, -0.230072, -0.218852, -0.208178, -0.198025, -0.188367, -0.179181, -0.170442, -0.162129, -0.154222, -0.146701, -0.139546, -0.13274, -0.126266, -0.120108, -0.114251, -0.108679, -0.103378, -0.0983364, -0.0935405, -0.0889784, -0.0846389, -0.080511, -0.0765845, -0.0728494, -0.0692965, -0.0659169, -0.0627021, -0.059644, -0.0567352, -0.0539682, -0.0513361, -0.0488324, -0.0464508, -0.0441854, -0.0420304, -0.0399806, -0.0380307, -0.0361759, -0.0344116, -0.0327333, -0.0311369, -0.0296184, -0.0281738, -0.0267998, -0.0254928, -0.0242495, -0.0230668, -0.0219418, -0.0208717, -0.0198538, -0.0188855, -0.0179644, -0.0170883, -0.0162549, -0.0154621, -0.014708, -0.0139907, -0.0133084, -0.0126593, -0.0120419, -0.0114546, -0.010896, -0.0103646, -0.00985909, -0.00937826, -0.00892088, -0.0084858, -0.00807194, -0.00767827, -0.0073038, -0.00694759, -0.00660875, -0.00628644, -0.00597984, -0.0056882, -0.00541079, -0.0051469, -0.00489588, -0.00465711, -0.00442998, -0.00421392, -0.00400841, -0.00381292, -0.00362696, -0.00345007, -0.00328181, -0.00312175, -0.0029695, -0.00282468, -0.00268692, -0.00255587, -0.00243122, -0.00231265, -0.00219986, -0.00209257, -0.00199052, -0.00189344, -0.00180109, -0.00171325, -0.0016297, -0.00155022, -0.00147461");
        }
        vector (ccs_template) {
          reference_time : 0.06;
          index_1 ("0.1");
          index_2 ("0.05");
          index_3 ("0.06, 0.0725, 0.085, 0.0975, 0.11, 0.1225, 0.135, 0.1475, 0.16, 0.1725, 0.185, 0.1975, 0.21, 0.2225, 0.235, 0.2475, 0.26, 0.2725, 0.285, 0.2975, 0.31, 0.3225, 0.335, 0.3475, 0.36, 0.3725, 0.385, 0.3975, 0.41, 0.4225, 0.435, 0.4475, 0.46, 0.4725, 0.485, 0.4975, 0.51, 0.5225, 0.535, 0.5475, 0.56, 0.5725, 0.585, 0.5975, 0.61, 0.6225, 0.635, 0.6475, 0.66, 0.6725, 0.685, 0.6975, 0.71, 0.7225, 0.735, 0.7475, 0.76, 0.7725, 0.785, 0.7975, 0.81, 0.8225, 0.835, 0.8475, 0.86, 0.8725, 0.885, 0.8975, 0.91, 0.9225, 0.935, 0.9475, 0.96, 0.9725, 0.985, 0.9975, 1.01, 1.0225, 1.035, 1.0475, 1.06, 1.0725, 1.085, 1.0975, 1.11, 1.1225, 1.135, 1.1475, 1.16, 1.1725, 1.185, 1.1975, 1.21, 1.2225, 1.235, 1.2475, 1.26, 1.2725, 1.285, 1.2975, 1.31, 1.3225, 1.335, 1.3475, 1.36, 1.3725, 1.385, 1.3975, 1.41, 1.4225, 1.435, 1.4475, 1.46, 1.4725, 1.485, 1.4975, 1.51, 1.5225, 1.535, 1.5475, 1.56, 1.5725, 1.585, 1.5975, 1.61, 1.6225, 1.635, 1.6475, 1.66, 1.6725, 1.685, 1.6975, 1.71, 1.7225, 1.735, 1.7475, 1.76, 1.7725, 1.785, 1.7975, 1.81, 1.8225, 1.835, 1.8475, 1.86, 1.8725, 1.885, 1.8975, 1.91, 1.9225, 1.935, 1.9475, 1.96, 1.9725, 1.985, 1.9975, 2.01, 2.0225, 2.035, 2.0475, 2.06, 2.0725, 2.085, 2.0975, 2.11, 2.1225, 2.135, 2.1475, 2.16, 2.1725, 2.185, 2.1975, 2.21, 2.2225, 2.235, 2.2475, 2.26, 2.2725, 2.285, 2.2975, 2.31, 2.3225, 2.335, 2.3475, 2.36, 2.3725, 2.385, 2.3975, 2.41, 2.4225, 2.435, 2.4475, 2.46, 2.4725, 2.485, 2.4975, 2.51, 2.5225, 2.535, 2.5475, 2.56, 2.5725, 2.585, 2.5975, 2.61, 2.6225, 2.635, 2.6475, 2.66, 2.6725, 2.685, 2.6975, 2.71, 2.7225, 2.735, 2.7475, 2.76, 2.7725, 2.785, 2.7975, 2.81, 2.8225, 2.835, 2.8475, 2.86, 2.8725, 2.885, 2.8975, 2.91, 2.9225, 2.935, 2.9475, 2.96, 2.9725, 2.985, 2.9975, 3.01, 3.0225, 3.035, 3.0475, 3.06");
          values ("-240, -228.295, -217.161, -206.57, -196.495, -186.912, -177.796, -169.125, -160.877, -153.031, -145.567, -138.468, -131.715, -125.291, -119.18, -113.368, -107.839, -102.58, -97.5767, -92.8178, -88.2911, -83.9851, -79.8891, -75.9928, -72.2866, -68.7612, -65.4076, -62.2177, -59.1833, -56.2969, -53.5512, -50.9395, -48.4552, -46.092, -43.844, -41.7057, -39.6717, -37.7369, -35.8965, -34.1458, -32.4805, -30.8964, -29.3895, -27.9562, -26.5928, -25.2958, -24.0621, -22.8886, -21.7723, -20.7105, -19.7004, -18.7396, -17.8257, -16.9563, -16.1293, -15.3427, -14.5944, -13.8826, -13.2056, -12.5615, -11.9489, -11.3661, -10.8118, -10.2845, -9.78293, -9.30581, -8.85196, -8.42024, -8.00958, -7.61895, -7.24737, -6.89391, -6.55769, -6.23787, -5.93365, -5.64426, -5.36899, -5.10714, -4.85806, -4.62113, -4.39575, -4.18137, -3.97744, -3.78346, -3.59894, -3.42342, -3.25645, -3.09764, -2.94656, -2.80286, -2.66616, -2.53613, -2.41244, -2.29478, -2.18287, -2.07641, -1.97514, -1.87881, -1.78718, -1.70002, -1.61711, -1.53824, -1.46322, -1.39186, -1.32398, -1.2594, -1.19798, -1.13956, -1.08398, -1.03111, -0.980825, -0.93299, -0.887487, -0.844204, -0.803032, -0.763867, -0.726613, -0.691176, -0.657467, -0.625402, -0.594901, -0.565887, -0.538288, -0.512036, -0.487063, -0.463309, -0.440713, -0.419219, -0.398774, -0.379325, -0.360825, -0.343228, -0.326488, -0.310565, -0.295419, -0.281011, -0.267306, -0.254269, -0.241869, -0.230072, -0.218852, -0.208178, -0.198025, -0.188367, -0.179181, -0.170442, -0.162129, -0.154222, -0.146701, -0.139546, -0.13274, -0.126266, -0.120108, -0.114251, -0.108679, -0.103378, -0.0983364, -0.0935405, -0.0889784, -0.0846389, -0.080511, -0.0765845, -0.0728494, -0.0692965, -0.0659169, -0.0627021, -0.059644, -0.0567352, -0.0539682, -0.0513361, -0.0488324, -0.0464508, -0.0441854, -0.0420304, -0.0399806, -0.0380307, -0.0361759, -0.0344116, -0.0327333, -0.0311369, -0.0296184, -0.0281738, -0.0267998, -0.0254928, -0.0242495, -0.0230668, -0.0219418, -0.0208717, -0.0198538, -0.0188855, -0.0179644, -0.0170883, -0.0162549, -0.0154621, -0.014708, -0.0139907, -0.0133084, -0.0126593, -0.0120419, -0.0114546, -0.010896, -0.0103646, -0.00985909, -0.00937826, -0.00892088, -0.0084858, -0.00807194, -0.00767827, -0.0073038, -0.00694759, -0.00660875, -0.00628644, -0.00597984, -0.0056882, -0.00541079, -0.0051469, -0.00489588, -0.00465711, -0.00442998, -0.00421392, -0.00400841, -0.00381292, -0.00362696, -0.00345007, -0.00328181, -0.00312175, -0.0029695, -0.00282468, -0.00268692, -0.00255587, -0.00243122, -0.00231265, -0.00219986, -0.00209257, -0.00199052, -0.00189344, -0.00180109, -0.00171325, -0.0016297, -0.00155022, -0.00147461");
        }
        }
      }
    }
  }
}
