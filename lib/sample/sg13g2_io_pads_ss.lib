/* sg13g2_io_pads_ss: output, three-state and bidirectional pads of the
   IHP SG13G2 I/O library at corner ss.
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
   that its 10% to 90% time is the input slew. The tables were simulated with these edges.
   Above 105 C: the process specification rates its DC current limits at 105 C, and no published
   activation energy and current exponent for its metals are at hand to derate them to 125 C. This
   library therefore carries no current_type average table, and its max_capacitance follows the
   Joule bound and settling alone. The average-current limits of this corner are unmet. */

library (sg13g2_io_pads_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (ss) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : ss;
  voltage_map (vdd, 1.08);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3);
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
    vih : 1.08;
    vimin : 0;
    vimax : 1.08;
  }
  output_voltage (pad) {
    vol : 0;
    voh : 3;
    vomin : 0;
    vomax : 3;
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
      "0, 0.00072085, 0.00141461, 0.0023175, 0.00391853, 0.00550471, 0.00716931, 0.00902023, 0.0113548, 0.0130068, 0.0145206, 0.0158012, 0.0174135, 0.0190114, 0.0223175, 0.0271951, 0.0309037, 0.0340006, 0.0401234, 0.0573272, 0.0761144", \
      "0, 0.00360425, 0.00707304, 0.0115875, 0.0195927, 0.0275235, 0.0358466, 0.0451012, 0.0567741, 0.0650338, 0.0726028, 0.0790061, 0.0870675, 0.0950568, 0.111587, 0.135976, 0.154519, 0.170003, 0.200617, 0.286636, 0.380572", \
      "0, 0.00612723, 0.0120242, 0.0196987, 0.0333075, 0.04679, 0.0609392, 0.076672, 0.096516, 0.110557, 0.123425, 0.13431, 0.148015, 0.161597, 0.189699, 0.231159, 0.262682, 0.289005, 0.341049, 0.487281, 0.646972", \
      "0, 0.011894, 0.023341, 0.0382387, 0.0646557, 0.0908276, 0.118294, 0.148834, 0.187354, 0.214611, 0.239589, 0.26072, 0.287323, 0.313687, 0.368239, 0.44872, 0.509911, 0.56101, 0.662036, 0.945898, 1.25589", \
      "0, 0.0230672, 0.0452675, 0.0741599, 0.125393, 0.176151, 0.229418, 0.288647, 0.363354, 0.416216, 0.464658, 0.505639, 0.557232, 0.608363, 0.71416, 0.870245, 0.988919, 1.08802, 1.28395, 1.83447, 2.43566", \
      "0, 0.0454136, 0.0891203, 0.146002, 0.246867, 0.346796, 0.451667, 0.568274, 0.715354, 0.819426, 0.914795, 0.995476, 1.09705, 1.19772, 1.406, 1.71329, 1.94693, 2.14204, 2.52777, 3.61161, 4.79521", \
      "0, 0.0901063, 0.176826, 0.289687, 0.489816, 0.688088, 0.896164, 1.12753, 1.41935, 1.62584, 1.81507, 1.97515, 2.17669, 2.37642, 2.78969, 3.39939, 3.86296, 4.25008, 5.01543, 7.1659, 9.5143" \
    );
  }
  normalized_driver_waveform (driver_waveform) {
    driver_waveform_name : "core_fall";
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
    values ( \
      "0, 0.000795608, 0.00159616, 0.00264064, 0.00445706, 0.00620996, 0.00800491, 0.00992265, 0.0122191, 0.013669, 0.0152938, 0.0167717, 0.018241, 0.0196793, 0.0226406, 0.026885, 0.0299828, 0.0324564, 0.0368226, 0.0417941, 0.0967474", \
      "0, 0.00397804, 0.00798079, 0.0132032, 0.0222853, 0.0310498, 0.0400246, 0.0496133, 0.0610953, 0.0683451, 0.0764691, 0.0838586, 0.0912048, 0.0983965, 0.113203, 0.134425, 0.149914, 0.162282, 0.184113, 0.20897, 0.483737", \
      "0, 0.00676267, 0.0135673, 0.0224454, 0.037885, 0.0527847, 0.0680418, 0.0843426, 0.103862, 0.116187, 0.129998, 0.14256, 0.155048, 0.167274, 0.192445, 0.228523, 0.254854, 0.275879, 0.312992, 0.35525, 0.822353", \
      "0, 0.0131275, 0.0263366, 0.0435705, 0.0735414, 0.102464, 0.132081, 0.163724, 0.201614, 0.225539, 0.252348, 0.276733, 0.300976, 0.324708, 0.373571, 0.443603, 0.494716, 0.53553, 0.607573, 0.689602, 1.59633", \
      "0, 0.0254595, 0.0510771, 0.0845004, 0.142626, 0.198719, 0.256157, 0.317525, 0.39101, 0.437409, 0.489402, 0.536695, 0.583711, 0.629737, 0.7245, 0.860321, 0.95945, 1.0386, 1.17832, 1.33741, 3.09592", \
      "0, 0.0501233, 0.100558, 0.16636, 0.280795, 0.391228, 0.50431, 0.625127, 0.7698, 0.861149, 0.963511, 1.05662, 1.14918, 1.2398, 1.42636, 1.69376, 1.88892, 2.04475, 2.31983, 2.63303, 6.09509", \
      "0, 0.099451, 0.19952, 0.33008, 0.557132, 0.776245, 1.00061, 1.24033, 1.52738, 1.70863, 1.91173, 2.09646, 2.28012, 2.45991, 2.83008, 3.36063, 3.74785, 4.05705, 4.60283, 5.22426, 12.0934" \
    );
  }
  em_lut_template (em_sg13g2_IOPadInOut4mA) {
    variable_1 : total_output_net_capacitance;
    index_1 ("1.13317, 1.53317, 2.09317, 2.87717, 3.97477, 5.51141, 7.66271, 10.6745, 14.8911");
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
      capacitance : 0.0316004;
      rise_capacitance : 0.0316853;
      fall_capacitance : 0.0315156;
      max_transition : 2.5;
      driver_waveform_rise : "core_rise";
      driver_waveform_fall : "core_fall";
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0257437;
      rise_capacitance : 0.0252862;
      fall_capacitance : 0.0262012;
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
      capacitance : 0.13317;
      rise_capacitance : 0.133157;
      fall_capacitance : 0.133183;
      max_capacitance : 11.9456;
      max_transition : 16.8762;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "2.31978, 2.991, 3.65652, 4.32054, 6.31041, 8.29942, 11.6135", \
            "2.34628, 3.01753, 3.68306, 4.34709, 6.33704, 8.32584, 11.6402", \
            "2.36363, 3.03484, 3.70038, 4.36443, 6.35437, 8.34316, 11.6575", \
            "2.3942, 3.06539, 3.73097, 4.39494, 6.38477, 8.37392, 11.6879", \
            "2.4366, 3.1078, 3.77334, 4.43746, 6.42731, 8.41625, 11.7305", \
            "2.4867, 3.15799, 3.82347, 4.48759, 6.47735, 8.46631, 11.7808", \
            "2.54232, 3.21354, 3.879, 4.54338, 6.5335, 8.52204, 11.8363" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.44502, 2.81073, 4.18693, 5.56713, 9.70991, 13.8539, 20.7613", \
            "1.44526, 2.81084, 4.18696, 5.56687, 9.70974, 13.8541, 20.7609", \
            "1.44693, 2.81028, 4.18752, 5.5672, 9.70994, 13.8542, 20.7618", \
            "1.44488, 2.80982, 4.18759, 5.56673, 9.70953, 13.8542, 20.7621", \
            "1.44468, 2.80978, 4.1876, 5.5675, 9.70991, 13.8545, 20.7613", \
            "1.44573, 2.81015, 4.1879, 5.56736, 9.71045, 13.8549, 20.7609", \
            "1.44652, 2.81123, 4.18822, 5.56898, 9.71136, 13.8556, 20.7615" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "2.34469, 3.00588, 3.66467, 4.32234, 6.292, 8.25998, 11.5363", \
            "2.37231, 3.03282, 3.69104, 4.34894, 6.32012, 8.28842, 11.5657", \
            "2.3966, 3.05726, 3.71494, 4.37316, 6.34524, 8.31394, 11.5918", \
            "2.43972, 3.09932, 3.75756, 4.41561, 6.38833, 8.35865, 11.6387", \
            "2.51684, 3.17616, 3.83427, 4.49248, 6.46634, 8.43835, 11.7217", \
            "2.62654, 3.28581, 3.94393, 4.60192, 6.57578, 8.54957, 11.8367", \
            "2.78831, 3.4478, 4.10614, 4.7647, 6.73902, 8.71311, 12.0025" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.33868, 2.62808, 3.92513, 5.22535, 9.1285, 13.0324, 19.54", \
            "1.33903, 2.62797, 3.92595, 5.2253, 9.12878, 13.0325, 19.5399", \
            "1.33951, 2.62801, 3.92595, 5.22502, 9.12894, 13.0325, 19.5399", \
            "1.34052, 2.62803, 3.92596, 5.22513, 9.12912, 13.0326, 19.5401", \
            "1.33977, 2.62832, 3.92561, 5.22618, 9.1293, 13.0328, 19.5403", \
            "1.34057, 2.62816, 3.92727, 5.22688, 9.12902, 13.0331, 19.5405", \
            "1.34006, 2.62862, 3.92841, 5.22965, 9.13027, 13.0341, 19.5414" \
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
            "2.30269, 2.97224, 3.6372, 4.30086, 6.29024, 8.27883, 11.5928", \
            "2.32736, 2.99698, 3.66185, 4.32554, 6.31495, 8.30351, 11.6175", \
            "2.34354, 3.01318, 3.67802, 4.34172, 6.33114, 8.31969, 11.6337", \
            "2.37197, 3.04162, 3.70646, 4.37015, 6.35957, 8.34813, 11.6623", \
            "2.41048, 3.08003, 3.74486, 4.40873, 6.39814, 8.38669, 11.7006", \
            "2.45635, 3.12593, 3.79087, 4.45453, 6.44395, 8.43263, 11.7466", \
            "2.50924, 3.17875, 3.84358, 4.5075, 6.49689, 8.48549, 11.7996" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.4475, 2.81052, 4.18703, 5.56708, 9.70959, 13.8532, 20.7609", \
            "1.44782, 2.8105, 4.18724, 5.56706, 9.70935, 13.8532, 20.7607", \
            "1.44751, 2.81029, 4.18713, 5.56707, 9.70926, 13.8532, 20.7609", \
            "1.44724, 2.81028, 4.18713, 5.56707, 9.70923, 13.8533, 20.7608", \
            "1.44723, 2.81049, 4.18765, 5.56678, 9.70937, 13.8534, 20.7607", \
            "1.45006, 2.81129, 4.18723, 5.56712, 9.70949, 13.8536, 20.761", \
            "1.44989, 2.81023, 4.1878, 5.56698, 9.70944, 13.8534, 20.7613" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "2.315, 2.97894, 3.63863, 4.29759, 6.27275, 8.24726, 11.5383", \
            "2.33852, 3.00247, 3.66212, 4.32112, 6.29626, 8.27084, 11.5618", \
            "2.35482, 3.01866, 3.6783, 4.3373, 6.31243, 8.28694, 11.578", \
            "2.38314, 3.04691, 3.70659, 4.36558, 6.34074, 8.31527, 11.6058", \
            "2.41624, 3.08011, 3.7398, 4.39868, 6.37388, 8.34861, 11.6388", \
            "2.45461, 3.11825, 3.77812, 4.43703, 6.41221, 8.38674, 11.6773", \
            "2.50031, 3.16391, 3.82392, 4.48292, 6.45802, 8.43252, 11.7231" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.33825, 2.62837, 3.92609, 5.22568, 9.1282, 13.0318, 19.539", \
            "1.33762, 2.62793, 3.92614, 5.22568, 9.12797, 13.0318, 19.5389", \
            "1.33758, 2.62805, 3.92617, 5.22568, 9.1282, 13.0318, 19.5389", \
            "1.3376, 2.62813, 3.92617, 5.22567, 9.12822, 13.0319, 19.5389", \
            "1.33807, 2.62876, 3.92604, 5.2255, 9.1282, 13.0319, 19.5389", \
            "1.33806, 2.6288, 3.92606, 5.22564, 9.12821, 13.032, 19.539", \
            "1.337, 2.62789, 3.92577, 5.2253, 9.12867, 13.0322, 19.5394" \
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
            "1.50963, 1.50963, 1.50963, 1.50963, 1.50963, 1.50963, 1.50963", \
            "1.53978, 1.53978, 1.53978, 1.53978, 1.53978, 1.53978, 1.53978", \
            "1.56082, 1.56082, 1.56082, 1.56082, 1.56082, 1.56082, 1.56082", \
            "1.59942, 1.59942, 1.59942, 1.59942, 1.59942, 1.59942, 1.59942", \
            "1.65029, 1.65029, 1.65029, 1.65029, 1.65029, 1.65029, 1.65029", \
            "1.72075, 1.72075, 1.72075, 1.72075, 1.72075, 1.72075, 1.72075", \
            "1.82198, 1.82198, 1.82198, 1.82198, 1.82198, 1.82198, 1.82198" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.27588, 0.27588, 0.27588, 0.27588, 0.27588, 0.27588, 0.27588", \
            "0.274766, 0.274766, 0.274766, 0.274766, 0.274766, 0.274766, 0.274766", \
            "0.276063, 0.276063, 0.276063, 0.276063, 0.276063, 0.276063, 0.276063", \
            "0.275464, 0.275464, 0.275464, 0.275464, 0.275464, 0.275464, 0.275464", \
            "0.275227, 0.275227, 0.275227, 0.275227, 0.275227, 0.275227, 0.275227", \
            "0.273472, 0.273472, 0.273472, 0.273472, 0.273472, 0.273472, 0.273472", \
            "0.276489, 0.276489, 0.276489, 0.276489, 0.276489, 0.276489, 0.276489" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.83333, 1.83333, 1.83333, 1.83333, 1.83333, 1.83333, 1.83333", \
            "1.86663, 1.86663, 1.86663, 1.86663, 1.86663, 1.86663, 1.86663", \
            "1.89415, 1.89415, 1.89415, 1.89415, 1.89415, 1.89415, 1.89415", \
            "1.93999, 1.93999, 1.93999, 1.93999, 1.93999, 1.93999, 1.93999", \
            "2.01602, 2.01602, 2.01602, 2.01602, 2.01602, 2.01602, 2.01602", \
            "2.11825, 2.11825, 2.11825, 2.11825, 2.11825, 2.11825, 2.11825", \
            "2.26278, 2.26278, 2.26278, 2.26278, 2.26278, 2.26278, 2.26278" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.311841, 0.311841, 0.311841, 0.311841, 0.311841, 0.311841, 0.311841", \
            "0.311782, 0.311782, 0.311782, 0.311782, 0.311782, 0.311782, 0.311782", \
            "0.311699, 0.311699, 0.311699, 0.311699, 0.311699, 0.311699, 0.311699", \
            "0.311502, 0.311502, 0.311502, 0.311502, 0.311502, 0.311502, 0.311502", \
            "0.311646, 0.311646, 0.311646, 0.311646, 0.311646, 0.311646, 0.311646", \
            "0.310333, 0.310333, 0.310333, 0.310333, 0.310333, 0.310333, 0.310333", \
            "0.311358, 0.311358, 0.311358, 0.311358, 0.311358, 0.311358, 0.311358" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.13317, 1.53317, 2.09317, 2.87717, 3.97477, 5.51141, 7.66271, 10.6745, 14.8911");
          values ("1.60836, 1.15703, 0.830837, 0.59579, 0.426816, 0.30554, 0.218612, 0.156359, 0.111807");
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
            "0.117277, 0.14514, 0.197882, 0.249636, 0.301125, 0.352431", \
            "0.11817, 0.148573, 0.203512, 0.255446, 0.306951, 0.35833", \
            "0.109886, 0.140139, 0.196634, 0.250978, 0.302915, 0.354321", \
            "0.0975806, 0.128002, 0.184133, 0.238629, 0.292337, 0.344957", \
            "0.0824534, 0.113109, 0.169061, 0.223173, 0.277056, 0.330504", \
            "0.0362255, 0.0676187, 0.123746, 0.177685, 0.23102, 0.284136", \
            "-0.0179965, 0.0142934, 0.0706957, 0.124477, 0.177545, 0.230528", \
            "-0.0775069, -0.044411, 0.0123399, 0.0661217, 0.118976, 0.17186", \
            "-0.140995, -0.107072, -0.0498623, 0.00382597, 0.0567852, 0.109428", \
            "-0.276711, -0.241078, -0.182585, -0.128866, -0.0761823, -0.0235992", \
            "-0.546202, -0.507508, -0.4462, -0.391916, -0.339298, -0.287296" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0832172, 0.134299, 0.239694, 0.346417, 0.452743, 0.559416", \
            "0.0913009, 0.142758, 0.245766, 0.351219, 0.45707, 0.562629", \
            "0.0942358, 0.146682, 0.250709, 0.35562, 0.461368, 0.566656", \
            "0.0968886, 0.148932, 0.255008, 0.359023, 0.464618, 0.570266", \
            "0.0999747, 0.151377, 0.256704, 0.362782, 0.467347, 0.572496", \
            "0.107014, 0.157023, 0.259816, 0.367247, 0.474589, 0.579839", \
            "0.114481, 0.163155, 0.264922, 0.368345, 0.474876, 0.581601", \
            "0.121407, 0.169716, 0.269136, 0.372897, 0.475676, 0.585654", \
            "0.128331, 0.174876, 0.272737, 0.376201, 0.481229, 0.587452", \
            "0.140926, 0.186928, 0.282776, 0.381638, 0.486635, 0.591251", \
            "0.163493, 0.208222, 0.299027, 0.396708, 0.497176, 0.600752" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.646908, 0.690369, 0.755387, 0.808669, 0.857207, 0.90283", \
            "0.67843, 0.721661, 0.78647, 0.83987, 0.888472, 0.93378", \
            "0.728497, 0.771905, 0.836794, 0.889973, 0.938272, 0.984056", \
            "0.785112, 0.828312, 0.893122, 0.946599, 0.994951, 1.04052", \
            "0.844321, 0.887782, 0.952397, 1.00584, 1.05412, 1.0999", \
            "0.998927, 1.04212, 1.10663, 1.16019, 1.2086, 1.25417", \
            "1.15726, 1.20088, 1.26555, 1.31885, 1.36693, 1.41253", \
            "1.31734, 1.36089, 1.42538, 1.47875, 1.52713, 1.57244", \
            "1.47846, 1.52182, 1.58649, 1.63984, 1.68793, 1.73357", \
            "1.80167, 1.84524, 1.9099, 1.96297, 2.01125, 2.05713", \
            "2.39739, 2.44068, 2.50524, 2.55823, 2.60686, 2.65248" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.196258, 0.235271, 0.30482, 0.372969, 0.443631, 0.511865", \
            "0.195605, 0.235426, 0.304845, 0.373616, 0.443172, 0.512756", \
            "0.196243, 0.235007, 0.304687, 0.374312, 0.443223, 0.511999", \
            "0.195527, 0.234933, 0.304717, 0.373459, 0.443332, 0.512713", \
            "0.196105, 0.234581, 0.304719, 0.373148, 0.443581, 0.512759", \
            "0.195909, 0.234874, 0.304819, 0.37339, 0.442599, 0.514028", \
            "0.196078, 0.234501, 0.304649, 0.373888, 0.442017, 0.513452", \
            "0.195919, 0.234863, 0.304686, 0.37358, 0.442214, 0.512948", \
            "0.195943, 0.235196, 0.304766, 0.373274, 0.443166, 0.51243", \
            "0.19608, 0.234872, 0.304841, 0.374305, 0.443586, 0.512305", \
            "0.196459, 0.235589, 0.305362, 0.373981, 0.444213, 0.512753" \
          );
        }
      }
    }
  }
}
