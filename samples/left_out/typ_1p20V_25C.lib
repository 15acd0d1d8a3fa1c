library (tidemark_sg13g2_typ_1p20V_25C_left_out) {
  comment : "Characterised by tide-mark with ngspice from the kit's SPICE view at typ_1p20V_25C";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  default_max_transition : 2.5074;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (delay_template_15x19_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.00669453, 0.00781936, 0.00894418, 0.010069, 0.0111938, 0.0140563, 0.0169188, 0.0226438, 0.0340938, 0.0569938, 0.0725938, 0.0881938, 0.113994, 0.139794, 0.226194, 0.298194, 0.370194, 0.490194, 0.610194");
  }
  lu_table_template (delay_template_15x19_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.00595304, 0.00707787, 0.00820269, 0.00932752, 0.0104523, 0.0133148, 0.0161773, 0.0219023, 0.0333523, 0.0562523, 0.0718523, 0.0874523, 0.113252, 0.139052, 0.225452, 0.297452, 0.369452, 0.489452, 0.609452");
  }
  lu_table_template (delay_template_15x19_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.001, 0.00212483, 0.00324965, 0.00437448, 0.0054993, 0.0083618, 0.0112243, 0.0169493, 0.0283993, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.220499, 0.292499, 0.364499, 0.484499, 0.604499");
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    cell_leakage_power : 232.508;
    leakage_power () {
      value : 320.472;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 145.237;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 277.175;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 187.15;
      when : "A&TE_B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00329997;
      rise_capacitance : 0.00329973;
      fall_capacitance : 0.00330022;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.00673093;
      rise_capacitance : 0.00646313;
      fall_capacitance : 0.00699873;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      max_capacitance : 0.609452;
      capacitance : 0.00532379;
      rise_capacitance : 0.00569453;
      fall_capacitance : 0.00495304;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_15x19_1) {
           index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
           index_2 ("0.00669453, 0.00781936, 0.00894418, 0.010069, 0.0111938, 0.0140563, 0.0169188, 0.0226438, 0.0340938, 0.0569938, 0.0725938, 0.0881938, 0.113994, 0.139794, 0.226194, 0.298194, 0.370194, 0.490194, 0.610194");
           values ( \
             "0.0551662, 0.0594338, 0.063465, 0.0673358, 0.0710985, 0.0803176, 0.0892145, 0.106494, 0.140148, 0.206393, 0.251281, 0.296099, 0.370147, 0.44415, 0.691854, 0.898221, 1.10457, 1.44847, 1.79236", \
             "0.0636716, 0.0679095, 0.0718884, 0.0757064, 0.0794203, 0.0885645, 0.0974267, 0.11471, 0.14843, 0.214771, 0.259697, 0.30454, 0.378613, 0.452632, 0.700362, 0.90674, 1.1131, 1.457, 1.80089", \
             "0.0722572, 0.076423, 0.0803419, 0.0841241, 0.0878035, 0.0969005, 0.105748, 0.123033, 0.156797, 0.223226, 0.268196, 0.313066, 0.387171, 0.461212, 0.708977, 0.915368, 1.12173, 1.46565, 1.80955", \
             "0.0884558, 0.0925123, 0.0963323, 0.100029, 0.10363, 0.112593, 0.121349, 0.138507, 0.172069, 0.238595, 0.283619, 0.328534, 0.402693, 0.476767, 0.724599, 0.931016, 1.1374, 1.48133, 1.82524", \
             "0.113579, 0.117918, 0.121866, 0.1256, 0.129207, 0.138102, 0.146799, 0.163899, 0.197617, 0.264132, 0.309153, 0.354081, 0.428276, 0.502393, 0.750297, 0.956749, 1.16315, 1.5071, 1.85102", \
             "0.133161, 0.13786, 0.142035, 0.1459, 0.149576, 0.158482, 0.167112, 0.184115, 0.217782, 0.284333, 0.329373, 0.374314, 0.448451, 0.522572, 0.770458, 0.976905, 1.18331, 1.52728, 1.87121", \
             "0.149472, 0.15452, 0.158958, 0.163006, 0.166804, 0.175841, 0.18447, 0.201356, 0.234832, 0.301392, 0.346448, 0.391428, 0.465612, 0.539635, 0.787482, 0.993929, 1.20033, 1.54428, 1.8882", \
             "0.176306, 0.181926, 0.186856, 0.1913, 0.195408, 0.204911, 0.213689, 0.230503, 0.263639, 0.329932, 0.375013, 0.41997, 0.494229, 0.568249, 0.815549, 1.02189, 1.22823, 1.57217, 1.91604", \
             "0.198403, 0.204438, 0.20977, 0.214584, 0.219003, 0.229076, 0.238159, 0.255104, 0.288014, 0.353944, 0.398938, 0.443882, 0.518239, 0.592302, 0.840575, 1.04684, 1.25313, 1.59703, 1.94091", \
             "0.234568, 0.241172, 0.247088, 0.252473, 0.257428, 0.268635, 0.278502, 0.296176, 0.329011, 0.394313, 0.439075, 0.483874, 0.558108, 0.632227, 0.879739, 1.0859, 1.29213, 1.6359, 1.97971", \
             "0.26439, 0.271366, 0.277702, 0.28351, 0.288878, 0.301058, 0.31173, 0.33043, 0.363734, 0.4286, 0.473132, 0.517813, 0.591852, 0.665872, 0.913766, 1.11988, 1.326, 1.66974, 2.01353", \
             "0.290255, 0.297513, 0.30415, 0.310282, 0.315987, 0.328996, 0.340391, 0.360194, 0.394361, 0.459029, 0.503411, 0.547958, 0.621794, 0.695862, 0.943559, 1.14963, 1.35577, 1.69938, 2.04307", \
             "0.313368, 0.320845, 0.327741, 0.334127, 0.340108, 0.353805, 0.365858, 0.386732, 0.422004, 0.486801, 0.531019, 0.575475, 0.649282, 0.723238, 0.970713, 1.1767, 1.38282, 1.72641, 2.07006", \
             "0.334422, 0.342092, 0.349195, 0.355796, 0.36201, 0.376312, 0.388936, 0.410818, 0.447331, 0.512478, 0.556601, 0.600951, 0.674704, 0.748534, 0.995896, 1.20185, 1.40793, 1.75152, 2.09513", \
             "0.353881, 0.361697, 0.368976, 0.375792, 0.382181, 0.397004, 0.410164, 0.432983, 0.470782, 0.536531, 0.580591, 0.624928, 0.698626, 0.772528, 1.01983, 1.22562, 1.43158, 1.77514, 2.11878" \
           );
        }
        rise_transition (delay_template_15x19_1) {
           index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
           index_2 ("0.00669453, 0.00781936, 0.00894418, 0.010069, 0.0111938, 0.0140563, 0.0169188, 0.0226438, 0.0340938, 0.0569938, 0.0725938, 0.0881938, 0.113994, 0.139794, 0.226194, 0.298194, 0.370194, 0.490194, 0.610194");
           values ( \
             "0.0191613, 0.0234467, 0.0277923, 0.0321746, 0.0365997, 0.0479541, 0.0593799, 0.0822896, 0.128149, 0.219855, 0.282316, 0.344775, 0.448066, 0.551356, 0.897252, 1.1855, 1.47374, 1.95414, 2.43455", \
             "0.019187, 0.0234701, 0.0278229, 0.0322236, 0.0366527, 0.0479778, 0.0594105, 0.0823192, 0.128162, 0.219867, 0.282328, 0.344785, 0.448071, 0.551363, 0.897256, 1.1855, 1.47374, 1.95414, 2.43455", \
             "0.019244, 0.0235253, 0.0278749, 0.0322451, 0.0366813, 0.0480305, 0.0594557, 0.0823405, 0.128206, 0.219891, 0.282349, 0.344795, 0.448086, 0.551369, 0.89726, 1.1855, 1.47375, 1.95415, 2.43455", \
             "0.0201376, 0.0241399, 0.0283142, 0.0325655, 0.0369354, 0.0481312, 0.0595287, 0.0824145, 0.128274, 0.219982, 0.282415, 0.344854, 0.448119, 0.5514, 0.897274, 1.18552, 1.47376, 1.95416, 2.43455", \
             "0.0237893, 0.0273527, 0.0310908, 0.0349626, 0.0390314, 0.0495569, 0.060526, 0.0829328, 0.128444, 0.220248, 0.282598, 0.345027, 0.448271, 0.551525, 0.897316, 1.18557, 1.4738, 1.95418, 2.43458", \
             "0.0272582, 0.0306746, 0.0341311, 0.0377167, 0.0413949, 0.0514261, 0.0619736, 0.0839301, 0.128947, 0.220316, 0.282913, 0.345351, 0.448384, 0.551663, 0.897448, 1.18564, 1.47387, 1.95424, 2.43461", \
             "0.0304016, 0.0338513, 0.0371859, 0.0405863, 0.0440758, 0.0535006, 0.0635739, 0.0849304, 0.129656, 0.220736, 0.283165, 0.345426, 0.448874, 0.551977, 0.897633, 1.18568, 1.47396, 1.9543, 2.43464", \
             "0.035962, 0.0395315, 0.0428912, 0.04613, 0.0493962, 0.0580564, 0.0673242, 0.0874489, 0.130975, 0.221429, 0.283739, 0.346127, 0.449195, 0.552808, 0.897925, 1.18606, 1.47423, 1.95452, 2.43483", \
             "0.040765, 0.0445139, 0.0479973, 0.051282, 0.054523, 0.0627468, 0.071385, 0.0904006, 0.132509, 0.222184, 0.284339, 0.346377, 0.44983, 0.553156, 0.89869, 1.18623, 1.47452, 1.95468, 2.43485", \
             "0.0492386, 0.0531185, 0.0567702, 0.0602737, 0.0636107, 0.0717292, 0.0797162, 0.0970513, 0.136483, 0.223909, 0.285481, 0.347683, 0.450535, 0.553858, 0.899231, 1.18687, 1.47448, 1.95473, 2.43501", \
             "0.0567848, 0.060658, 0.0644582, 0.0681119, 0.0716322, 0.0799644, 0.0878726, 0.10414, 0.141224, 0.22615, 0.287032, 0.348796, 0.451657, 0.554782, 0.89958, 1.18714, 1.47513, 1.95498, 2.43498", \
             "0.0637121, 0.0675625, 0.0714517, 0.0752374, 0.0788294, 0.0874588, 0.0955111, 0.111322, 0.146523, 0.229025, 0.289166, 0.350259, 0.4528, 0.555495, 0.900352, 1.18775, 1.47525, 1.95523, 2.43539", \
             "0.0701681, 0.0739955, 0.0779278, 0.0817823, 0.0855489, 0.0944075, 0.102685, 0.118384, 0.152217, 0.232328, 0.291387, 0.351975, 0.453798, 0.556519, 0.901189, 1.18803, 1.4758, 1.95561, 2.43556", \
             "0.0763013, 0.0801045, 0.0840457, 0.0879306, 0.0917802, 0.101015, 0.109409, 0.125276, 0.158106, 0.235722, 0.294232, 0.354443, 0.455765, 0.558054, 0.901714, 1.1887, 1.47632, 1.95581, 2.43575", \
             "0.0821716, 0.0858894, 0.0898739, 0.0938329, 0.097694, 0.107076, 0.115909, 0.131941, 0.164113, 0.239795, 0.297046, 0.356787, 0.457535, 0.559394, 0.902764, 1.18946, 1.47675, 1.95617, 2.43612" \
           );
        }
        cell_fall (delay_template_15x19_2) {
           index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
           index_2 ("0.00595304, 0.00707787, 0.00820269, 0.00932752, 0.0104523, 0.0133148, 0.0161773, 0.0219023, 0.0333523, 0.0562523, 0.0718523, 0.0874523, 0.113252, 0.139052, 0.225452, 0.297452, 0.369452, 0.489452, 0.609452");
           values ( \
             "0.0586794, 0.0623591, 0.0657102, 0.0688295, 0.0717855, 0.0788184, 0.0854137, 0.0979559, 0.12203, 0.169116, 0.200965, 0.232747, 0.285238, 0.337683, 0.51319, 0.659389, 0.80557, 1.04919, 1.29279", \
             "0.0667805, 0.0704401, 0.0737654, 0.0768666, 0.0798061, 0.0868087, 0.0933855, 0.105926, 0.130032, 0.177157, 0.209023, 0.240815, 0.293316, 0.34577, 0.521289, 0.667493, 0.813677, 1.0573, 1.3009", \
             "0.075022, 0.078642, 0.0819368, 0.0850159, 0.0879413, 0.0949361, 0.101528, 0.114102, 0.138249, 0.185437, 0.217328, 0.24914, 0.301661, 0.354126, 0.529667, 0.67588, 0.822069, 1.06569, 1.3093", \
             "0.0909009, 0.0944492, 0.0976891, 0.100728, 0.103625, 0.110579, 0.117162, 0.129751, 0.153909, 0.201071, 0.232995, 0.26483, 0.317376, 0.369866, 0.545442, 0.69167, 0.837869, 1.0815, 1.32512", \
             "0.115507, 0.119345, 0.122781, 0.125955, 0.128952, 0.136072, 0.142757, 0.155464, 0.179693, 0.227033, 0.259, 0.290796, 0.343346, 0.395842, 0.57144, 0.717678, 0.863887, 1.10753, 1.35115", \
             "0.134164, 0.138287, 0.141933, 0.145267, 0.148383, 0.155691, 0.162469, 0.17526, 0.199674, 0.247129, 0.279095, 0.310986, 0.363612, 0.416122, 0.59167, 0.737893, 0.88409, 1.12772, 1.37133", \
             "0.149374, 0.153757, 0.157617, 0.161121, 0.164373, 0.171914, 0.17882, 0.191709, 0.216106, 0.263637, 0.295714, 0.327574, 0.380219, 0.432789, 0.608317, 0.754478, 0.900675, 1.14428, 1.38788", \
             "0.173691, 0.178505, 0.182753, 0.186584, 0.190111, 0.198173, 0.205397, 0.218593, 0.243049, 0.290343, 0.322375, 0.354349, 0.407147, 0.459738, 0.635512, 0.781572, 0.9277, 1.17124, 1.41479", \
             "0.193009, 0.198159, 0.202719, 0.206839, 0.210626, 0.219208, 0.226798, 0.240399, 0.265063, 0.312185, 0.344078, 0.375969, 0.428702, 0.481362, 0.657391, 0.803482, 0.949523, 1.19299, 1.4365", \
             "0.223203, 0.228844, 0.233882, 0.238463, 0.242685, 0.252218, 0.260542, 0.275115, 0.300514, 0.347577, 0.379256, 0.410977, 0.463469, 0.516046, 0.692093, 0.838547, 0.984443, 1.22773, 1.47113", \
             "0.246718, 0.252717, 0.258116, 0.263056, 0.26762, 0.277948, 0.286969, 0.30256, 0.32899, 0.376364, 0.40793, 0.439498, 0.491834, 0.544238, 0.72005, 0.866546, 1.01264, 1.25589, 1.4992", \
             "0.266096, 0.272366, 0.278045, 0.283269, 0.288114, 0.299141, 0.308767, 0.325364, 0.352954, 0.400947, 0.432506, 0.464008, 0.516191, 0.568505, 0.744126, 0.890523, 1.0365, 1.27993, 1.52319", \
             "0.282564, 0.289076, 0.295002, 0.30047, 0.30556, 0.317162, 0.327348, 0.344846, 0.373685, 0.422521, 0.454156, 0.485657, 0.537781, 0.590066, 0.76554, 0.911775, 1.05765, 1.30099, 1.54447", \
             "0.296912, 0.303615, 0.309756, 0.315426, 0.320728, 0.33285, 0.343515, 0.361894, 0.391949, 0.441802, 0.473605, 0.505123, 0.557281, 0.609523, 0.784967, 0.931137, 1.07696, 1.32019, 1.56357", \
             "0.309585, 0.316469, 0.322786, 0.328659, 0.334127, 0.346709, 0.357814, 0.376982, 0.408238, 0.45924, 0.491284, 0.522892, 0.57508, 0.627368, 0.802774, 0.94898, 1.09472, 1.33783, 1.58116" \
           );
        }
        fall_transition (delay_template_15x19_2) {
           index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
           index_2 ("0.00595304, 0.00707787, 0.00820269, 0.00932752, 0.0104523, 0.0133148, 0.0161773, 0.0219023, 0.0333523, 0.0562523, 0.0718523, 0.0874523, 0.113252, 0.139052, 0.225452, 0.297452, 0.369452, 0.489452, 0.609452");
           values ( \
             "0.0166144, 0.0194905, 0.0223308, 0.0251947, 0.028069, 0.0354408, 0.0429005, 0.0580072, 0.0886236, 0.150383, 0.192557, 0.234747, 0.304532, 0.374322, 0.608032, 0.802791, 0.997549, 1.32215, 1.64674", \
             "0.0166619, 0.0195118, 0.0223869, 0.0252367, 0.0280972, 0.035498, 0.0429433, 0.0580624, 0.0886564, 0.150392, 0.192572, 0.234763, 0.304542, 0.374331, 0.608039, 0.802795, 0.997552, 1.32215, 1.64675", \
             "0.0167058, 0.0195772, 0.0224183, 0.0253015, 0.0281743, 0.0355441, 0.0430003, 0.0581087, 0.0886981, 0.150423, 0.192603, 0.234776, 0.304562, 0.374348, 0.608049, 0.802798, 0.997559, 1.32215, 1.64675", \
             "0.017369, 0.0201162, 0.0229018, 0.0257025, 0.0285302, 0.0357868, 0.0431933, 0.0582159, 0.0887236, 0.150529, 0.192689, 0.234856, 0.304631, 0.3744, 0.608077, 0.802829, 0.997577, 1.32216, 1.64676", \
             "0.0212295, 0.0237724, 0.0263074, 0.0288587, 0.0314706, 0.0382542, 0.045194, 0.0595774, 0.0894438, 0.150727, 0.19296, 0.235141, 0.304843, 0.374552, 0.608193, 0.802874, 0.997649, 1.32222, 1.6468", \
             "0.0247581, 0.0272083, 0.0296122, 0.0320271, 0.0344793, 0.0408819, 0.0475316, 0.0615224, 0.0907436, 0.151448, 0.193243, 0.235311, 0.305124, 0.374698, 0.608378, 0.803058, 0.997766, 1.32231, 1.64688", \
             "0.0280048, 0.0304608, 0.0328042, 0.0351277, 0.037451, 0.0435233, 0.0499154, 0.0633354, 0.0921211, 0.15229, 0.193987, 0.235802, 0.305485, 0.37504, 0.608587, 0.803159, 0.997794, 1.32241, 1.64696", \
             "0.0337711, 0.0362644, 0.0386023, 0.0408743, 0.043109, 0.0487664, 0.0546648, 0.0671337, 0.0945781, 0.15375, 0.195298, 0.23705, 0.30638, 0.375931, 0.60968, 0.803798, 0.998205, 1.32268, 1.64723", \
             "0.0388195, 0.0413712, 0.0438044, 0.0460637, 0.048295, 0.0537772, 0.0593352, 0.071166, 0.0973287, 0.155194, 0.196278, 0.238045, 0.307302, 0.376779, 0.610236, 0.804843, 0.99899, 1.32277, 1.64748", \
             "0.0476105, 0.0502544, 0.0527931, 0.0551889, 0.0574687, 0.0629261, 0.0682547, 0.0791136, 0.103162, 0.15852, 0.198699, 0.239865, 0.308511, 0.378064, 0.610977, 0.805433, 0.999634, 1.32367, 1.64756", \
             "0.0553276, 0.0580211, 0.0606581, 0.0631569, 0.0655439, 0.0711986, 0.076514, 0.0869362, 0.109554, 0.162409, 0.201599, 0.241967, 0.31028, 0.379043, 0.611872, 0.806442, 1.00053, 1.32406, 1.64828", \
             "0.062333, 0.0650695, 0.0677748, 0.0703431, 0.0728464, 0.0787277, 0.0841354, 0.094499, 0.116049, 0.166746, 0.204901, 0.244753, 0.312003, 0.380528, 0.612754, 0.806981, 1.00101, 1.32478, 1.64884", \
             "0.0688637, 0.0716132, 0.0743554, 0.077021, 0.0795833, 0.0856911, 0.0912412, 0.101673, 0.12275, 0.171449, 0.208593, 0.247819, 0.314314, 0.382572, 0.614036, 0.807897, 1.00175, 1.32547, 1.64922", \
             "0.0749705, 0.0777721, 0.0805629, 0.083291, 0.0858801, 0.0922131, 0.0979127, 0.108528, 0.1293, 0.176323, 0.212636, 0.251119, 0.317202, 0.384718, 0.615565, 0.8092, 1.00285, 1.3261, 1.64963", \
             "0.0808195, 0.083638, 0.0864202, 0.0891994, 0.0918552, 0.0983348, 0.104291, 0.115186, 0.135734, 0.181471, 0.216966, 0.254801, 0.320107, 0.387267, 0.616762, 0.809888, 1.00339, 1.32694, 1.65036" \
           );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_15x19_1) {
           index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
           index_2 ("0.00669453, 0.00781936, 0.00894418, 0.010069, 0.0111938, 0.0140563, 0.0169188, 0.0226438, 0.0340938, 0.0569938, 0.0725938, 0.0881938, 0.113994, 0.139794, 0.226194, 0.298194, 0.370194, 0.490194, 0.610194");
           values ( \
             "0.0308426, 0.0344603, 0.0378925, 0.0412672, 0.0446078, 0.0530146, 0.061346, 0.0779082, 0.110866, 0.1766, 0.221338, 0.266063, 0.340018, 0.413966, 0.661579, 0.867913, 1.07424, 1.41812, 1.762", \
             "0.0380353, 0.0417151, 0.0451767, 0.0485583, 0.0518941, 0.0603007, 0.0686286, 0.0851994, 0.118163, 0.1839, 0.228639, 0.273365, 0.34732, 0.421268, 0.668882, 0.875216, 1.08155, 1.42543, 1.7693", \
             "0.0437445, 0.0478202, 0.051448, 0.0549043, 0.0582911, 0.0667612, 0.075127, 0.0917123, 0.124691, 0.190435, 0.235179, 0.279906, 0.353864, 0.427813, 0.675429, 0.881763, 1.08809, 1.43197, 1.77585", \
             "0.0519462, 0.05681, 0.0611897, 0.0653, 0.0692301, 0.0786422, 0.0873615, 0.104121, 0.137193, 0.202988, 0.247745, 0.29248, 0.366444, 0.440403, 0.688027, 0.894369, 1.1007, 1.44458, 1.78846", \
             "0.062071, 0.0685846, 0.0743642, 0.0796991, 0.0847315, 0.0965253, 0.107266, 0.126769, 0.16142, 0.227433, 0.27226, 0.317038, 0.391042, 0.465018, 0.712677, 0.919025, 1.12537, 1.46926, 1.81315", \
             "0.0674152, 0.0755764, 0.0827721, 0.0893382, 0.0954729, 0.109648, 0.122325, 0.144887, 0.183905, 0.251772, 0.296648, 0.341473, 0.415548, 0.489546, 0.737275, 0.943648, 1.15, 1.4939, 1.83779", \
             "0.0696587, 0.0794189, 0.088014, 0.0957797, 0.102991, 0.119517, 0.134108, 0.159701, 0.203036, 0.275735, 0.320893, 0.365868, 0.439966, 0.514006, 0.761801, 0.968198, 1.17457, 1.51848, 1.86239", \
             "0.0680183, 0.0807905, 0.0920753, 0.102182, 0.111456, 0.132505, 0.150856, 0.182436, 0.234303, 0.317979, 0.367743, 0.414204, 0.488707, 0.562855, 0.81086, 1.01732, 1.22373, 1.56769, 1.91161", \
             "0.06086, 0.0764067, 0.0901752, 0.102554, 0.113797, 0.139124, 0.161095, 0.198468, 0.258712, 0.353205, 0.408157, 0.458913, 0.536914, 0.611527, 0.859716, 1.06639, 1.2729, 1.61691, 1.96086", \
             "0.0359357, 0.0566879, 0.0749759, 0.0914721, 0.106543, 0.139911, 0.168642, 0.217057, 0.293473, 0.40908, 0.474232, 0.533276, 0.622442, 0.704636, 0.957247, 1.16429, 1.37105, 1.71535, 2.05949", \
             "0.00151319, 0.0271447, 0.0496509, 0.0698979, 0.0883806, 0.129468, 0.164421, 0.223213, 0.315013, 0.451166, 0.526309, 0.593461, 0.693504, 0.784498, 1.05366, 1.26157, 1.4687, 1.81339, 2.15773", \
             "-0.0394547, -0.00920222, 0.0173069, 0.0411061, 0.0628111, 0.111109, 0.152072, 0.220636, 0.327136, 0.483188, 0.56801, 0.643232, 0.754023, 0.853648, 1.14381, 1.35808, 1.56585, 1.91104, 2.25566", \
             "-0.0853385, -0.0507849, -0.020339, 0.00685396, 0.0316485, 0.086715, 0.133558, 0.211427, 0.332112, 0.507219, 0.601725, 0.684794, 0.806157, 0.914383, 1.2252, 1.45152, 1.6624, 2.00828, 2.35327", \
             "-0.135231, -0.0963416, -0.0622855, -0.031733, -0.00397772, 0.0576232, 0.110043, 0.196944, 0.331127, 0.524977, 0.628816, 0.719618, 0.851424, 0.968123, 1.29944, 1.53778, 1.75753, 2.10511, 2.45062", \
             "-0.188477, -0.145457, -0.107691, -0.0739972, -0.0432791, 0.0246507, 0.0823591, 0.178132, 0.325502, 0.537541, 0.650347, 0.748947, 0.89093, 1.01605, 1.36754, 1.61782, 1.84709, 2.20163, 2.5477" \
           );
        }
        rise_transition (delay_template_15x19_1) {
           index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
           index_2 ("0.00669453, 0.00781936, 0.00894418, 0.010069, 0.0111938, 0.0140563, 0.0169188, 0.0226438, 0.0340938, 0.0569938, 0.0725938, 0.0881938, 0.113994, 0.139794, 0.226194, 0.298194, 0.370194, 0.490194, 0.610194");
           values ( \
             "0.0189494, 0.0232336, 0.0275564, 0.0319302, 0.0363499, 0.0477325, 0.0592143, 0.0822162, 0.128134, 0.219854, 0.282316, 0.344775, 0.448066, 0.551357, 0.897252, 1.1855, 1.47374, 1.95414, 2.43455", \
             "0.0192244, 0.0233671, 0.0276519, 0.0319923, 0.0364319, 0.0477581, 0.0592183, 0.0822052, 0.128157, 0.21987, 0.282329, 0.344785, 0.448073, 0.551362, 0.897255, 1.1855, 1.47374, 1.95414, 2.43455", \
             "0.0208431, 0.0247801, 0.0288627, 0.0330337, 0.0372585, 0.0481861, 0.059433, 0.0823378, 0.128199, 0.219879, 0.282349, 0.344798, 0.448086, 0.55137, 0.897261, 1.1855, 1.47375, 1.95415, 2.43455", \
             "0.0251425, 0.0293534, 0.0335209, 0.0374516, 0.0413233, 0.0516209, 0.0621941, 0.0839158, 0.128538, 0.219941, 0.282377, 0.344832, 0.448125, 0.551404, 0.897284, 1.18552, 1.47375, 1.95415, 2.43456", \
             "0.0339504, 0.03873, 0.0434024, 0.0478863, 0.0522294, 0.0627646, 0.0728841, 0.0924412, 0.133742, 0.221328, 0.282687, 0.345018, 0.448236, 0.551474, 0.897354, 1.18557, 1.47379, 1.95419, 2.43458", \
             "0.043146, 0.0484797, 0.0535847, 0.0584742, 0.0631336, 0.0743419, 0.0849499, 0.105066, 0.143411, 0.226494, 0.285974, 0.346345, 0.448513, 0.551699, 0.897464, 1.18564, 1.47386, 1.9542, 2.43462", \
             "0.0523365, 0.0581648, 0.0637076, 0.0690059, 0.0739858, 0.085848, 0.0968543, 0.117667, 0.156116, 0.234794, 0.291982, 0.350814, 0.450567, 0.552122, 0.897629, 1.18567, 1.47397, 1.95429, 2.43465", \
             "0.0702224, 0.0769955, 0.0834582, 0.0894713, 0.0951369, 0.108333, 0.120351, 0.142493, 0.18286, 0.257789, 0.310716, 0.365936, 0.461044, 0.558799, 0.897797, 1.18598, 1.47418, 1.95452, 2.43484", \
             "0.0874777, 0.0951834, 0.102456, 0.109206, 0.115543, 0.130071, 0.143188, 0.166776, 0.209046, 0.285654, 0.33564, 0.387585, 0.477551, 0.571696, 0.90167, 1.18648, 1.47436, 1.95458, 2.43499", \
             "0.120132, 0.129839, 0.138512, 0.146616, 0.15414, 0.171385, 0.186538, 0.213125, 0.259333, 0.339965, 0.39166, 0.441832, 0.524434, 0.610883, 0.922109, 1.19548, 1.47663, 1.95459, 2.43491", \
             "0.151066, 0.162717, 0.172912, 0.182142, 0.190786, 0.210486, 0.227761, 0.257635, 0.307969, 0.393234, 0.446397, 0.498361, 0.581266, 0.662568, 0.956364, 1.21826, 1.4907, 1.95757, 2.43488", \
             "0.181042, 0.194011, 0.205834, 0.216296, 0.22594, 0.247959, 0.267119, 0.300071, 0.354544, 0.44489, 0.500262, 0.553281, 0.638032, 0.720645, 0.999592, 1.25143, 1.51487, 1.97032, 2.43856", \
             "0.210336, 0.224558, 0.237545, 0.249396, 0.259917, 0.284096, 0.305061, 0.340979, 0.399881, 0.494777, 0.552452, 0.60695, 0.693393, 0.777451, 1.04981, 1.29228, 1.54717, 1.9912, 2.45047", \
             "0.238999, 0.254495, 0.268455, 0.281304, 0.293074, 0.319095, 0.342049, 0.380752, 0.443572, 0.543836, 0.603553, 0.659781, 0.74813, 0.833761, 1.10624, 1.33896, 1.58608, 2.01897, 2.46922", \
             "0.267242, 0.283784, 0.298721, 0.312607, 0.325386, 0.353343, 0.37793, 0.419483, 0.486368, 0.591412, 0.653734, 0.711214, 0.802541, 0.888137, 1.16458, 1.39083, 1.63041, 2.05264, 2.49394" \
           );
        }
        cell_fall (delay_template_15x19_2) {
           index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
           index_2 ("0.00595304, 0.00707787, 0.00820269, 0.00932752, 0.0104523, 0.0133148, 0.0161773, 0.0219023, 0.0333523, 0.0562523, 0.0718523, 0.0874523, 0.113252, 0.139052, 0.225452, 0.297452, 0.369452, 0.489452, 0.609452");
           values ( \
             "0.0482367, 0.0514711, 0.0544477, 0.0572619, 0.059964, 0.0665228, 0.0728016, 0.0849519, 0.108639, 0.155421, 0.187175, 0.218897, 0.271325, 0.323732, 0.499174, 0.645349, 0.791514, 1.03512, 1.27871", \
             "0.0565647, 0.0598, 0.0627864, 0.0656121, 0.0683271, 0.074907, 0.0812089, 0.0933645, 0.117044, 0.163819, 0.195572, 0.227293, 0.279721, 0.332126, 0.507568, 0.653742, 0.799907, 1.04351, 1.2871", \
             "0.0644166, 0.0676664, 0.0706594, 0.0734896, 0.0762088, 0.0828021, 0.0891167, 0.101316, 0.125022, 0.171789, 0.203539, 0.235261, 0.287687, 0.340092, 0.515531, 0.661705, 0.80787, 1.05147, 1.29507", \
             "0.0770154, 0.0803749, 0.0834625, 0.0863647, 0.0891235, 0.095774, 0.102118, 0.114361, 0.138131, 0.184903, 0.216659, 0.248382, 0.300808, 0.353219, 0.52866, 0.674836, 0.821002, 1.0646, 1.3082", \
             "0.0947052, 0.0982969, 0.101554, 0.104573, 0.10747, 0.114366, 0.120885, 0.133362, 0.157446, 0.204575, 0.236484, 0.26824, 0.320695, 0.373098, 0.548542, 0.694717, 0.840882, 1.08448, 1.32807", \
             "0.107779, 0.111618, 0.115054, 0.118232, 0.121232, 0.128346, 0.135004, 0.147635, 0.171832, 0.219205, 0.251176, 0.28308, 0.335802, 0.388084, 0.563548, 0.709717, 0.855879, 1.09947, 1.34307", \
             "0.118256, 0.122336, 0.125959, 0.129286, 0.132407, 0.139749, 0.14656, 0.159372, 0.183684, 0.231091, 0.263182, 0.295156, 0.347789, 0.400467, 0.576029, 0.722179, 0.868335, 1.11192, 1.35552", \
             "0.134727, 0.139255, 0.143235, 0.146843, 0.150213, 0.158024, 0.165159, 0.178368, 0.20301, 0.250494, 0.28256, 0.314566, 0.367385, 0.420146, 0.596102, 0.74223, 0.888405, 1.13198, 1.37556", \
             "0.1475, 0.152445, 0.156763, 0.160649, 0.164256, 0.172518, 0.180005, 0.193647, 0.218681, 0.26634, 0.298388, 0.330395, 0.383223, 0.435957, 0.612146, 0.758249, 0.904419, 1.14801, 1.39159", \
             "0.166731, 0.172428, 0.177349, 0.181758, 0.185815, 0.194973, 0.203127, 0.21769, 0.243653, 0.29186, 0.324015, 0.356032, 0.408845, 0.461609, 0.638012, 0.784537, 0.93076, 1.17432, 1.41789", \
             "0.180911, 0.187288, 0.192778, 0.19766, 0.202103, 0.21213, 0.220914, 0.236403, 0.263411, 0.312365, 0.344672, 0.376768, 0.429656, 0.482458, 0.658858, 0.805498, 0.951822, 1.19551, 1.4391", \
             "0.191944, 0.198946, 0.204945, 0.210261, 0.2151, 0.225907, 0.235313, 0.251712, 0.279804, 0.32963, 0.362199, 0.394431, 0.447466, 0.500304, 0.676808, 0.823433, 0.969735, 1.21354, 1.45728", \
             "0.200765, 0.208351, 0.214834, 0.220571, 0.225757, 0.237324, 0.247321, 0.264608, 0.2938, 0.344592, 0.377428, 0.40984, 0.463065, 0.516038, 0.692636, 0.839448, 0.985778, 1.2296, 1.47339", \
             "0.207963, 0.216087, 0.223024, 0.229152, 0.234698, 0.246956, 0.257535, 0.275681, 0.305983, 0.357802, 0.390961, 0.42355, 0.476994, 0.530103, 0.70704, 0.853857, 1.00019, 1.24401, 1.48782", \
             "0.213862, 0.222518, 0.229889, 0.23638, 0.242249, 0.255218, 0.266333, 0.285324, 0.316717, 0.369622, 0.403115, 0.435918, 0.489584, 0.542896, 0.720166, 0.867094, 1.01349, 1.25734, 1.50112" \
           );
        }
        fall_transition (delay_template_15x19_2) {
           index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
           index_2 ("0.00595304, 0.00707787, 0.00820269, 0.00932752, 0.0104523, 0.0133148, 0.0161773, 0.0219023, 0.0333523, 0.0562523, 0.0718523, 0.0874523, 0.113252, 0.139052, 0.225452, 0.297452, 0.369452, 0.489452, 0.609452");
           values ( \
             "0.0149487, 0.0183175, 0.0215143, 0.0246283, 0.027678, 0.0353107, 0.0428885, 0.0580737, 0.0886804, 0.150397, 0.192561, 0.234748, 0.304533, 0.374322, 0.608032, 0.802791, 0.997549, 1.32215, 1.64674", \
             "0.014997, 0.0183442, 0.021518, 0.0246234, 0.0276976, 0.0353523, 0.0429491, 0.0581273, 0.0887114, 0.150412, 0.192569, 0.234762, 0.304545, 0.374328, 0.608037, 0.802795, 0.997552, 1.32215, 1.64675", \
             "0.0149948, 0.0183417, 0.0215231, 0.0246202, 0.027691, 0.0353402, 0.0429478, 0.0581499, 0.088747, 0.150442, 0.192603, 0.234775, 0.304559, 0.374348, 0.608049, 0.802799, 0.997559, 1.32215, 1.64675", \
             "0.0156441, 0.0189139, 0.0220384, 0.025064, 0.0280744, 0.0356269, 0.0431478, 0.0582769, 0.0888929, 0.15056, 0.192693, 0.234851, 0.304629, 0.374402, 0.608072, 0.802828, 0.997578, 1.32217, 1.64676", \
             "0.0168331, 0.0200644, 0.023145, 0.026169, 0.029158, 0.0366547, 0.0441345, 0.0591151, 0.089425, 0.15088, 0.192943, 0.235114, 0.304752, 0.374562, 0.608157, 0.802919, 0.99764, 1.32222, 1.6468", \
             "0.0181005, 0.0212888, 0.0243238, 0.0273105, 0.0302273, 0.0375912, 0.0449457, 0.059747, 0.0899773, 0.151254, 0.193249, 0.235466, 0.30515, 0.37487, 0.608302, 0.802995, 0.997712, 1.32227, 1.64684", \
             "0.0193457, 0.0225051, 0.0255388, 0.0284567, 0.031353, 0.0385997, 0.0458165, 0.0604452, 0.0903138, 0.151536, 0.193524, 0.235562, 0.305453, 0.375312, 0.608638, 0.80322, 0.99785, 1.32237, 1.64697", \
             "0.0217477, 0.0249064, 0.0278948, 0.0307913, 0.0336303, 0.0406677, 0.0477113, 0.061919, 0.091292, 0.15199, 0.193875, 0.23589, 0.305671, 0.375585, 0.609648, 0.803872, 0.998199, 1.32269, 1.64722", \
             "0.0240081, 0.027186, 0.0301937, 0.0330736, 0.0358737, 0.0428316, 0.0496963, 0.0636024, 0.0923352, 0.152461, 0.194049, 0.236259, 0.305849, 0.375715, 0.609889, 0.804628, 0.998906, 1.32291, 1.64748", \
             "0.0281972, 0.031402, 0.0344424, 0.0373426, 0.0401215, 0.0469915, 0.053677, 0.0671301, 0.0949551, 0.153776, 0.19491, 0.236816, 0.306322, 0.376053, 0.609849, 0.804528, 0.999035, 1.32345, 1.64756", \
             "0.0320483, 0.0353323, 0.0384062, 0.0413314, 0.0441397, 0.0510118, 0.0576115, 0.0708038, 0.0978884, 0.155576, 0.196228, 0.237638, 0.306818, 0.376329, 0.610346, 0.804979, 0.999456, 1.32362, 1.64779", \
             "0.0356264, 0.0389667, 0.0420991, 0.0450672, 0.0479308, 0.0547907, 0.0614552, 0.0744653, 0.100959, 0.157641, 0.197997, 0.239003, 0.307817, 0.376989, 0.610701, 0.805116, 0.999708, 1.32366, 1.6481", \
             "0.0390263, 0.0424075, 0.0455955, 0.0486089, 0.0514924, 0.0584761, 0.0651457, 0.0780327, 0.104142, 0.159922, 0.199664, 0.240454, 0.308946, 0.378044, 0.611018, 0.805777, 1.00006, 1.32371, 1.64829", \
             "0.0422866, 0.0457254, 0.0489696, 0.052038, 0.0549728, 0.0620426, 0.0687195, 0.0815711, 0.107373, 0.162341, 0.201798, 0.242113, 0.310358, 0.379114, 0.611481, 0.805844, 0.999992, 1.32411, 1.64846", \
             "0.0453934, 0.0489028, 0.0521923, 0.0553009, 0.0582617, 0.065449, 0.0721253, 0.0850712, 0.110585, 0.164852, 0.203955, 0.24392, 0.311755, 0.380418, 0.612675, 0.806792, 1.00076, 1.3245, 1.64867" \
           );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_15x19_3) {
           index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
           index_2 ("0.001, 0.00212483, 0.00324965, 0.00437448, 0.0054993, 0.0083618, 0.0112243, 0.0169493, 0.0283993, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.220499, 0.292499, 0.364499, 0.484499, 0.604499");
           values ( \
             "0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184", \
             "0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724", \
             "0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669", \
             "0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804", \
             "0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752", \
             "0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172", \
             "0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002", \
             "0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488", \
             "0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216", \
             "0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551", \
             "0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736", \
             "0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158", \
             "0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056", \
             "0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628", \
             "0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984" \
           );
        }
        rise_transition (delay_template_15x19_3) {
           index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
           index_2 ("0.001, 0.00212483, 0.00324965, 0.00437448, 0.0054993, 0.0083618, 0.0112243, 0.0169493, 0.0283993, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.220499, 0.292499, 0.364499, 0.484499, 0.604499");
           values ( \
             "0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184, 0.039184", \
             "0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724, 0.0475724", \
             "0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669, 0.0557669", \
             "0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804, 0.0673804", \
             "0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752, 0.0821752", \
             "0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172, 0.0933172", \
             "0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002, 0.103002", \
             "0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488, 0.119488", \
             "0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216, 0.133216", \
             "0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551, 0.155551", \
             "0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736, 0.173736", \
             "0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158, 0.189158", \
             "0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056, 0.203056", \
             "0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628, 0.215628", \
             "0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984, 0.226984" \
           );
        }
        cell_fall (delay_template_15x19_3) {
           index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
           index_2 ("0.001, 0.00212483, 0.00324965, 0.00437448, 0.0054993, 0.0083618, 0.0112243, 0.0169493, 0.0283993, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.220499, 0.292499, 0.364499, 0.484499, 0.604499");
           values ( \
             "0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046", \
             "0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795", \
             "0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157", \
             "0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727", \
             "0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558", \
             "0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701", \
             "0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472", \
             "0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884", \
             "0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911", \
             "0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118", \
             "0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421", \
             "0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618", \
             "0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198", \
             "0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415", \
             "0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652" \
           );
        }
        fall_transition (delay_template_15x19_3) {
           index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
           index_2 ("0.001, 0.00212483, 0.00324965, 0.00437448, 0.0054993, 0.0083618, 0.0112243, 0.0169493, 0.0283993, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.220499, 0.292499, 0.364499, 0.484499, 0.604499");
           values ( \
             "0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046, 0.0255046", \
             "0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795, 0.0317795", \
             "0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157, 0.0283157", \
             "0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727, 0.0262727", \
             "0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558, 0.0284558", \
             "0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701, 0.031701", \
             "0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472, 0.0351472", \
             "0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884, 0.0421884", \
             "0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911, 0.0492911", \
             "0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118, 0.0635118", \
             "0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421, 0.0777421", \
             "0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618, 0.0919618", \
             "0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198, 0.106198", \
             "0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415, 0.120415", \
             "0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652, 0.134652" \
           );
        }
      }
    }
  }
}
