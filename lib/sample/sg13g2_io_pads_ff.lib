/* sg13g2_io_pads_ff: output, three-state and bidirectional pads of the
   IHP SG13G2 I/O library at corner ff.
   Written by icpadlimits.views.liberty from icpadlimits' own ngspice runs; do not edit, rebuild instead.
   Loads: every load index and max_capacitance is the total output net capacitance that a reader
   sums, the external load plus the capacitance written on the pad pin. An output pad's pin carries
   capacitance 0, because the pad's own capacitance is inside its tables.
   Electromigration: em_max_toggle_rate is in toggles per library time unit, that is per ns. The
   Liberty Reference Manual (chapter 3, electromigration group, values attribute) states no unit
   for its values, and we take the reciprocal of the time unit, the one frequency unit that it
   states. A pad pin carries two tables, current_type average from the electromigration limits of
   its unidirectional wires and current_type rms from the Joule bound of its bidirectional ones. A
   toggle is one transition of the pad.
   Input edges: c2p and c2p_en name the driver waveforms core_rise and core_fall, the edge of
   sg13g2_buf_4 through 1 mm of minimum-width Metal2 into c2p at this corner, stretched in time so
   that its 10% to 90% time is the input slew. The tables were simulated with these edges. */

library (sg13g2_io_pads_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (ff) {
    process : 1;
    voltage : 1.32;
    temperature : -40;
  }
  default_operating_conditions : ff;
  voltage_map (vdd, 1.32);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3.6);
  voltage_map (iovss, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_output_pin_cap : 0;
  input_voltage (core) {
    vil : 0;
    vih : 1.32;
    vimin : 0;
    vimax : 1.32;
  }
  output_voltage (pad) {
    vol : 0;
    voh : 3.6;
    vomin : 0;
    vomax : 3.6;
  }
  lu_table_template (timing_sg13g2_IOPadInOut4mA) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10, 15");
  }
  lu_table_template (input_sg13g2_IOPadInOut4mA) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  lu_table_template (driver_waveform) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
  }
  normalized_driver_waveform (driver_waveform) {
    driver_waveform_name : "core_rise";
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
    values ( \
      "0, 0.000841362, 0.0015904, 0.00250362, 0.0040221, 0.00547267, 0.00701186, 0.0087783, 0.0111113, 0.0129348, 0.0145147, 0.0157934, 0.0173863, 0.0189946, 0.0225036, 0.0285261, 0.0323305, 0.0351193, 0.0399866, 0.0451751, 0.0613394", \
      "0, 0.00420681, 0.00795201, 0.0125181, 0.0201105, 0.0273634, 0.0350593, 0.0438915, 0.0555565, 0.0646742, 0.0725735, 0.0789669, 0.0869313, 0.0949731, 0.112518, 0.14263, 0.161653, 0.175596, 0.199933, 0.225876, 0.306697", \
      "0, 0.00715158, 0.0135184, 0.0212808, 0.0341879, 0.0465177, 0.0596008, 0.0746155, 0.094446, 0.109946, 0.123375, 0.134244, 0.147783, 0.161454, 0.191281, 0.242472, 0.274809, 0.298514, 0.339886, 0.383988, 0.521385", \
      "0, 0.0138825, 0.0262416, 0.0413097, 0.0663647, 0.0902991, 0.115696, 0.144842, 0.183336, 0.213425, 0.239492, 0.260591, 0.286873, 0.313411, 0.37131, 0.47068, 0.533454, 0.579468, 0.659778, 0.745389, 1.0121", \
      "0, 0.0269236, 0.0508929, 0.0801158, 0.128707, 0.175125, 0.22438, 0.280906, 0.355562, 0.413915, 0.46447, 0.505388, 0.55636, 0.607828, 0.720116, 0.912834, 1.03458, 1.12382, 1.27957, 1.4456, 1.96286", \
      "0, 0.0530058, 0.100195, 0.157728, 0.253392, 0.344778, 0.441747, 0.553033, 0.700012, 0.814895, 0.914426, 0.994983, 1.09533, 1.19666, 1.41773, 1.79714, 2.03682, 2.21251, 2.51915, 2.84603, 3.86438", \
      "0, 0.10517, 0.1988, 0.312952, 0.502763, 0.684084, 0.876483, 1.09729, 1.38891, 1.61686, 1.81434, 1.97417, 2.17328, 2.37433, 2.81295, 3.56576, 4.04132, 4.38991, 4.99832, 5.64689, 7.66742" \
    );
  }
  normalized_driver_waveform (driver_waveform) {
    driver_waveform_name : "core_fall";
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
    values ( \
      "0, 0.000911512, 0.00178407, 0.00285563, 0.00461299, 0.00626727, 0.00797634, 0.00983773, 0.0122371, 0.0137828, 0.0154782, 0.0169137, 0.018409, 0.01986, 0.0228556, 0.0272325, 0.030556, 0.0334009, 0.0414619, 0.0665118, 0.076981", \
      "0, 0.00455756, 0.00892037, 0.0142782, 0.023065, 0.0313364, 0.0398817, 0.0491887, 0.0611857, 0.068914, 0.0773911, 0.0845685, 0.0920452, 0.0993001, 0.114278, 0.136162, 0.15278, 0.167005, 0.20731, 0.332559, 0.384905", \
      "0, 0.00774785, 0.0151646, 0.0242729, 0.0392104, 0.0532718, 0.0677989, 0.0836207, 0.104016, 0.117154, 0.131565, 0.143766, 0.156477, 0.16881, 0.194273, 0.231476, 0.259726, 0.283908, 0.352426, 0.56535, 0.654339", \
      "0, 0.0150399, 0.0294372, 0.047118, 0.0761143, 0.10341, 0.13161, 0.162323, 0.201913, 0.227416, 0.255391, 0.279076, 0.303749, 0.32769, 0.377118, 0.449336, 0.504175, 0.551116, 0.684122, 1.09744, 1.27019", \
      "0, 0.0291684, 0.0570904, 0.0913803, 0.147616, 0.200553, 0.255243, 0.314807, 0.391588, 0.441049, 0.495303, 0.541238, 0.589089, 0.635521, 0.73138, 0.871439, 0.977793, 1.06883, 1.32678, 2.12838, 2.46339", \
      "0, 0.0574253, 0.112397, 0.179905, 0.290618, 0.394838, 0.502509, 0.619777, 0.770939, 0.868316, 0.975128, 1.06556, 1.15977, 1.25118, 1.4399, 1.71565, 1.92503, 2.10426, 2.6121, 4.19024, 4.8498", \
      "0, 0.113939, 0.223009, 0.356954, 0.576624, 0.783409, 0.997042, 1.22972, 1.52964, 1.72285, 1.93478, 2.11421, 2.30113, 2.4825, 2.85695, 3.40406, 3.81951, 4.17512, 5.18274, 8.31398, 9.62263" \
    );
  }
  em_lut_template (em_sg13g2_IOPadInOut4mA) {
    variable_1 : total_output_net_capacitance;
    index_1 ("1.1234, 1.5234, 2.0834, 2.8674, 3.965, 5.50164, 7.65294, 10.6648, 14.8813");
  }
  cell (sg13g2_IOPadInOut4mA) {
    pad_cell : true;
    area : 14400;
    dont_touch : true;
    dont_use : true;
    pg_pin (vdd) {
      voltage_name : vdd;
      pg_type : primary_power;
    }
    pg_pin (vss) {
      voltage_name : vss;
      pg_type : primary_ground;
    }
    pg_pin (iovdd) {
      voltage_name : iovdd;
      pg_type : primary_power;
    }
    pg_pin (iovss) {
      voltage_name : iovss;
      pg_type : primary_ground;
    }
    pin (c2p) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0351916;
      rise_capacitance : 0.0353083;
      fall_capacitance : 0.0350749;
      max_transition : 2.5;
      driver_waveform_rise : "core_rise";
      driver_waveform_fall : "core_fall";
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0284177;
      rise_capacitance : 0.0279729;
      fall_capacitance : 0.0288624;
      max_transition : 2.5;
      driver_waveform_rise : "core_rise";
      driver_waveform_fall : "core_fall";
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "!c2p_en";
      output_voltage : pad;
      input_voltage : pad;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.123402;
      rise_capacitance : 0.123369;
      fall_capacitance : 0.123435;
      max_capacitance : 10.8271;
      max_transition : 6.88854;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.90699, 1.21243, 1.51447, 1.81508, 2.71489, 3.61419, 5.11276", \
            "0.922343, 1.22778, 1.52985, 1.83015, 2.73026, 3.6298, 5.12812", \
            "0.93145, 1.23686, 1.5389, 1.83955, 2.7397, 3.63899, 5.13732", \
            "0.944607, 1.25003, 1.55198, 1.85269, 2.75283, 3.65183, 5.15055", \
            "0.958992, 1.26438, 1.56656, 1.86718, 2.7674, 3.66657, 5.1648", \
            "0.977135, 1.28256, 1.58442, 1.88555, 2.78556, 3.68415, 5.18272", \
            "0.99458, 1.29998, 1.6022, 1.9028, 2.80312, 3.7025, 5.2001" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.658631, 1.27511, 1.89643, 2.51803, 4.3892, 6.26026, 9.37694", \
            "0.659123, 1.27519, 1.8961, 2.5182, 4.3877, 6.25931, 9.37866", \
            "0.65862, 1.27557, 1.89642, 2.51893, 4.38889, 6.26042, 9.37916", \
            "0.659201, 1.27565, 1.89561, 2.51778, 4.38927, 6.26044, 9.37668", \
            "0.657734, 1.27481, 1.89579, 2.51931, 4.38744, 6.25808, 9.37693", \
            "0.659538, 1.27497, 1.89632, 2.51821, 4.38728, 6.26089, 9.37965", \
            "0.65916, 1.2735, 1.89976, 2.52092, 4.39118, 6.26176, 9.37802" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.723854, 1.03192, 1.33821, 1.64415, 2.56064, 3.4771, 5.00447", \
            "0.744236, 1.05184, 1.35799, 1.66362, 2.58035, 3.49651, 5.02353", \
            "0.759063, 1.06635, 1.37248, 1.67806, 2.59454, 3.51098, 5.03816", \
            "0.786375, 1.09343, 1.39933, 1.70507, 2.62159, 3.5378, 5.06478", \
            "0.827449, 1.13461, 1.44058, 1.74626, 2.66241, 3.57889, 5.10567", \
            "0.895219, 1.20309, 1.50909, 1.81493, 2.73184, 3.64781, 5.17477", \
            "1.01083, 1.31989, 1.62653, 1.93276, 2.84958, 3.76617, 5.29353" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.597227, 1.17986, 1.7648, 2.34851, 4.10314, 5.85807, 8.7832", \
            "0.597974, 1.18002, 1.76398, 2.34839, 4.10315, 5.85817, 8.78339", \
            "0.598405, 1.18004, 1.76384, 2.34848, 4.10323, 5.85828, 8.78334", \
            "0.598551, 1.17954, 1.76402, 2.34873, 4.1034, 5.85837, 8.78352", \
            "0.598498, 1.17976, 1.7643, 2.34877, 4.10351, 5.85862, 8.7838", \
            "0.597631, 1.17841, 1.7645, 2.3499, 4.10343, 5.8582, 8.78402", \
            "0.595554, 1.17942, 1.76428, 2.34818, 4.10334, 5.85943, 8.78395" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.899785, 1.2043, 1.50563, 1.8063, 2.70569, 3.60457, 5.10252", \
            "0.916251, 1.22074, 1.52239, 1.82275, 2.72217, 3.62109, 5.11884", \
            "0.926092, 1.23056, 1.53185, 1.83236, 2.73191, 3.6309, 5.12883", \
            "0.940926, 1.24538, 1.54689, 1.84716, 2.74686, 3.64569, 5.14358", \
            "0.958365, 1.26282, 1.56442, 1.86467, 2.76413, 3.66319, 5.16108", \
            "0.981578, 1.28598, 1.58731, 1.88775, 2.78745, 3.6864, 5.18418", \
            "1.00692, 1.31134, 1.61306, 1.91334, 2.81299, 3.71182, 5.20962" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.660498, 1.27518, 1.89621, 2.51773, 4.38708, 6.25744, 9.37512", \
            "0.660694, 1.27496, 1.89647, 2.5186, 4.38709, 6.25751, 9.37569", \
            "0.660564, 1.27508, 1.89627, 2.51858, 4.38736, 6.25783, 9.37581", \
            "0.659169, 1.27522, 1.89638, 2.51859, 4.38764, 6.25782, 9.37537", \
            "0.65834, 1.27453, 1.89608, 2.51865, 4.38718, 6.25789, 9.37589", \
            "0.661224, 1.27515, 1.89592, 2.5179, 4.38769, 6.25792, 9.37545", \
            "0.660811, 1.27484, 1.89632, 2.51815, 4.38704, 6.25819, 9.37636" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.707029, 1.01689, 1.32394, 1.63013, 2.54695, 3.46326, 4.99034", \
            "0.721695, 1.03154, 1.33854, 1.64471, 2.5616, 3.47788, 5.005", \
            "0.728963, 1.03875, 1.34586, 1.65204, 2.56887, 3.48522, 5.01217", \
            "0.739751, 1.04952, 1.35671, 1.66285, 2.57962, 3.49606, 5.023", \
            "0.75339, 1.06321, 1.37023, 1.67626, 2.59322, 3.50967, 5.03665", \
            "0.769383, 1.07912, 1.38622, 1.6921, 2.60925, 3.52569, 5.05278", \
            "0.783396, 1.09311, 1.40016, 1.70625, 2.62322, 3.5397, 5.06679" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.595182, 1.1798, 1.76451, 2.34838, 4.10178, 5.8559, 8.78015", \
            "0.595104, 1.17995, 1.76401, 2.34901, 4.10178, 5.85593, 8.78015", \
            "0.5952, 1.17994, 1.76387, 2.34826, 4.10174, 5.85594, 8.78019", \
            "0.594837, 1.17988, 1.76448, 2.34879, 4.10177, 5.85596, 8.78023", \
            "0.594652, 1.17882, 1.76406, 2.34881, 4.10173, 5.85608, 8.78033", \
            "0.594649, 1.17913, 1.76392, 2.34771, 4.10167, 5.85623, 8.78051", \
            "0.594491, 1.17845, 1.76398, 2.34819, 4.10179, 5.85642, 8.78061" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        /* With the pad held 10% of iovdd from its rail by a source: delay from c2p_en's 50% to the driver's current falling to 10% of its value before the edge, transition the current's fall from 90% to 10%. */
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.543833, 0.543833, 0.543833, 0.543833, 0.543833, 0.543833, 0.543833", \
            "0.563877, 0.563877, 0.563877, 0.563877, 0.563877, 0.563877, 0.563877", \
            "0.575522, 0.575522, 0.575522, 0.575522, 0.575522, 0.575522, 0.575522", \
            "0.5943, 0.5943, 0.5943, 0.5943, 0.5943, 0.5943, 0.5943", \
            "0.621038, 0.621038, 0.621038, 0.621038, 0.621038, 0.621038, 0.621038", \
            "0.661987, 0.661987, 0.661987, 0.661987, 0.661987, 0.661987, 0.661987", \
            "0.725946, 0.725946, 0.725946, 0.725946, 0.725946, 0.725946, 0.725946" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.113295, 0.113295, 0.113295, 0.113295, 0.113295, 0.113295, 0.113295", \
            "0.113125, 0.113125, 0.113125, 0.113125, 0.113125, 0.113125, 0.113125", \
            "0.112683, 0.112683, 0.112683, 0.112683, 0.112683, 0.112683, 0.112683", \
            "0.113279, 0.113279, 0.113279, 0.113279, 0.113279, 0.113279, 0.113279", \
            "0.112718, 0.112718, 0.112718, 0.112718, 0.112718, 0.112718, 0.112718", \
            "0.112506, 0.112506, 0.112506, 0.112506, 0.112506, 0.112506, 0.112506", \
            "0.113392, 0.113392, 0.113392, 0.113392, 0.113392, 0.113392, 0.113392" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.506146, 0.506146, 0.506146, 0.506146, 0.506146, 0.506146, 0.506146", \
            "0.530534, 0.530534, 0.530534, 0.530534, 0.530534, 0.530534, 0.530534", \
            "0.546155, 0.546155, 0.546155, 0.546155, 0.546155, 0.546155, 0.546155", \
            "0.572508, 0.572508, 0.572508, 0.572508, 0.572508, 0.572508, 0.572508", \
            "0.608822, 0.608822, 0.608822, 0.608822, 0.608822, 0.608822, 0.608822", \
            "0.666023, 0.666023, 0.666023, 0.666023, 0.666023, 0.666023, 0.666023", \
            "0.758453, 0.758453, 0.758453, 0.758453, 0.758453, 0.758453, 0.758453" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.12549, 0.12549, 0.12549, 0.12549, 0.12549, 0.12549, 0.12549", \
            "0.125386, 0.125386, 0.125386, 0.125386, 0.125386, 0.125386, 0.125386", \
            "0.125334, 0.125334, 0.125334, 0.125334, 0.125334, 0.125334, 0.125334", \
            "0.125259, 0.125259, 0.125259, 0.125259, 0.125259, 0.125259, 0.125259", \
            "0.125331, 0.125331, 0.125331, 0.125331, 0.125331, 0.125331, 0.125331", \
            "0.125384, 0.125384, 0.125384, 0.125384, 0.125384, 0.125384, 0.125384", \
            "0.125713, 0.125713, 0.125713, 0.125713, 0.125713, 0.125713, 0.125713" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : average;
          index_1 ("1.1234, 1.5234, 2.0834, 2.8674, 3.965, 5.50164, 7.65294, 10.6648, 14.8813");
          values ("0.556457, 0.416326, 0.307749, 0.225407, 0.163969, 0.118675, 0.0855768, 0.0615444, 0.0441759");
        }
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.1234, 1.5234, 2.0834, 2.8674, 3.965, 5.50164, 7.65294, 10.6648, 14.8813");
          values ("0.541786, 0.387522, 0.277288, 0.198411, 0.141943, 0.101518, 0.0725858, 0.0518867, 0.0370833");
        }
      }
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      output_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0;
      max_capacitance : 0.24;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0450553, 0.0571619, 0.079735, 0.101037, 0.121681, 0.14215", \
            "0.0234085, 0.0355834, 0.0577304, 0.0792533, 0.100534, 0.121749", \
            "-0.00355208, 0.00884484, 0.0309507, 0.0523102, 0.0734235, 0.094356", \
            "-0.0335138, -0.0208014, 0.001344, 0.0225433, 0.0435907, 0.064516", \
            "-0.065446, -0.0524865, -0.0301901, -0.00901461, 0.0119746, 0.0328249", \
            "-0.150924, -0.137252, -0.114438, -0.0933999, -0.0725654, -0.0518745", \
            "-0.24176, -0.227199, -0.203937, -0.18275, -0.162082, -0.141446", \
            "-0.335901, -0.320615, -0.296779, -0.275511, -0.254791, -0.234254", \
            "-0.432696, -0.416674, -0.392177, -0.3706, -0.349937, -0.329532", \
            "-0.631544, -0.614221, -0.588347, -0.566373, -0.545645, -0.525274", \
            "-1.00878, -0.989466, -0.96093, -0.937958, -0.916785, -0.89637" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0385107, 0.0601916, 0.103663, 0.147098, 0.190691, 0.235076", \
            "0.0412543, 0.0622512, 0.106187, 0.14992, 0.193984, 0.237724", \
            "0.0440929, 0.063991, 0.106323, 0.150991, 0.195791, 0.239372", \
            "0.0469272, 0.0665082, 0.108358, 0.152151, 0.195421, 0.239688", \
            "0.0494744, 0.0689919, 0.10935, 0.153037, 0.196616, 0.24077", \
            "0.0560586, 0.0748139, 0.113413, 0.155289, 0.197694, 0.241713", \
            "0.0617687, 0.0803308, 0.118598, 0.158624, 0.200288, 0.245162", \
            "0.0673257, 0.0856634, 0.122716, 0.162058, 0.202543, 0.245392", \
            "0.0726119, 0.0909682, 0.126577, 0.164955, 0.207143, 0.247758", \
            "0.0822375, 0.100705, 0.136099, 0.172648, 0.211659, 0.25352", \
            "0.0980142, 0.117521, 0.151538, 0.18632, 0.22399, 0.262755" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.287451, 0.304999, 0.33193, 0.354116, 0.374334, 0.393312", \
            "0.341857, 0.359367, 0.386154, 0.408425, 0.428635, 0.44761", \
            "0.402214, 0.419704, 0.446513, 0.468698, 0.488858, 0.507842", \
            "0.464464, 0.482001, 0.508714, 0.53093, 0.551113, 0.570111", \
            "0.527629, 0.545178, 0.571922, 0.594116, 0.614274, 0.633261", \
            "0.687174, 0.70479, 0.731483, 0.75364, 0.773797, 0.792772", \
            "0.847816, 0.865336, 0.892041, 0.914188, 0.934308, 0.953322", \
            "1.00885, 1.02631, 1.05295, 1.07512, 1.09524, 1.11421", \
            "1.16955, 1.18689, 1.21363, 1.23576, 1.25593, 1.27484", \
            "1.48598, 1.50435, 1.53168, 1.55403, 1.5742, 1.5932", \
            "2.04684, 2.06682, 2.09722, 2.12159, 2.14302, 2.16279" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.080377, 0.0979686, 0.129189, 0.160167, 0.190764, 0.221705", \
            "0.0800727, 0.0977963, 0.129149, 0.159974, 0.190231, 0.221712", \
            "0.0799683, 0.0976357, 0.128871, 0.160182, 0.190445, 0.221231", \
            "0.0798596, 0.0974182, 0.128642, 0.159606, 0.18987, 0.221298", \
            "0.0798485, 0.0974831, 0.128696, 0.159886, 0.190159, 0.221381", \
            "0.0799058, 0.0977411, 0.129227, 0.16001, 0.190168, 0.220769", \
            "0.0797955, 0.0978139, 0.12886, 0.159982, 0.190336, 0.220927", \
            "0.080317, 0.0979545, 0.129418, 0.160289, 0.190069, 0.22141", \
            "0.0829925, 0.0999056, 0.130758, 0.161227, 0.191574, 0.222557", \
            "0.0945663, 0.110524, 0.139782, 0.168515, 0.19801, 0.227933", \
            "0.115553, 0.132204, 0.161008, 0.188441, 0.216387, 0.24504" \
          );
        }
      }
    }
  }
}
