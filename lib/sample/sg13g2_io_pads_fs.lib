/* sg13g2_io_pads_fs: output, three-state and bidirectional pads of the
   IHP SG13G2 I/O library at corner fs.
   Written by icpadlimits.views.liberty from icpadlimits' own ngspice runs; do not edit, rebuild instead.
   Loads: every load index and max_capacitance is the total output net capacitance that a reader
   sums, the external load plus the capacitance written on the pad pin. An output pad's pin carries
   capacitance 0, because the pad's own capacitance is inside its tables.
   Electromigration: em_max_toggle_rate is in toggles per library time unit, that is per ns. The
   Liberty Reference Manual (chapter 3, electromigration group, values attribute) states no unit
   for its values, and we take the reciprocal of the time unit, the one frequency unit that it
   states. A pad pin carries two tables, current_type average from the electromigration limits of
   its unidirectional wires and current_type rms from the Joule bound of its bidirectional ones. A
   toggle is one transition of the pad. */

library (sg13g2_io_pads_fs) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (fs) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : fs;
  voltage_map (vdd, 1.2);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3.3);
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
    vih : 1.2;
    vimin : 0;
    vimax : 1.2;
  }
  output_voltage (pad) {
    vol : 0;
    voh : 3.3;
    vomin : 0;
    vomax : 3.3;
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
    index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  em_lut_template (em_sg13g2_IOPadInOut4mA) {
    variable_1 : total_output_net_capacitance;
    index_1 ("1.1282, 1.5282, 2.0882, 2.8722, 3.9698, 5.50644, 7.65774, 10.6696, 14.8861, 20.7892");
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
      capacitance : 0.0332631;
      rise_capacitance : 0.0333567;
      fall_capacitance : 0.0331696;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.02689;
      rise_capacitance : 0.0264285;
      fall_capacitance : 0.0273515;
      max_transition : 2.5;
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
      capacitance : 0.128201;
      rise_capacitance : 0.128172;
      fall_capacitance : 0.128229;
      max_capacitance : 14.9097;
      max_transition : 14.6963;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.3479, 1.81891, 2.28505, 2.74994, 4.14256, 5.53409, 7.85323", \
            "1.36537, 1.83636, 2.30253, 2.76751, 4.16002, 5.55175, 7.8706", \
            "1.3771, 1.84808, 2.31425, 2.77923, 4.17162, 5.5635, 7.88235", \
            "1.39486, 1.86586, 2.33194, 2.7969, 4.18947, 5.58123, 7.90004", \
            "1.41394, 1.88493, 2.35105, 2.81605, 4.20854, 5.60034, 7.91901", \
            "1.42819, 1.89918, 2.36543, 2.83025, 4.22295, 5.61463, 7.93349", \
            "1.42427, 1.89528, 2.36136, 2.82654, 4.21917, 5.61085, 7.92965" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.00961, 1.96747, 2.93106, 3.89656, 6.79625, 9.69594, 14.5307", \
            "1.01093, 1.96745, 2.93107, 3.89718, 6.79561, 9.69544, 14.5297", \
            "1.01138, 1.96746, 2.93101, 3.89713, 6.79631, 9.6962, 14.5304", \
            "1.01083, 1.96729, 2.93065, 3.89644, 6.79642, 9.69676, 14.5294", \
            "1.01055, 1.96745, 2.93089, 3.89691, 6.79654, 9.69649, 14.5312", \
            "1.0113, 1.96746, 2.93139, 3.89666, 6.79574, 9.69654, 14.5314", \
            "1.0114, 1.9678, 2.93201, 3.89732, 6.79676, 9.69632, 14.5311" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.07614, 1.4818, 1.88515, 2.2875, 3.49439, 4.70087, 6.71124", \
            "1.09785, 1.50324, 1.90656, 2.309, 3.51577, 4.72217, 6.73244", \
            "1.11603, 1.5213, 1.92422, 2.32673, 3.53343, 4.73951, 6.75022", \
            "1.15561, 1.56034, 1.96297, 2.36528, 3.57176, 4.77825, 6.78839", \
            "1.22251, 1.6269, 2.02959, 2.43178, 3.63795, 4.84433, 6.85458", \
            "1.33035, 1.73481, 2.13748, 2.53954, 3.74608, 4.95219, 6.96253", \
            "1.51018, 1.91547, 2.31853, 2.72101, 3.92761, 5.1339, 7.14424" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.806815, 1.58621, 2.36938, 3.15353, 5.50783, 7.86189, 11.7859", \
            "0.807304, 1.58666, 2.36954, 3.15346, 5.50805, 7.86224, 11.7859", \
            "0.80776, 1.58671, 2.36938, 3.15369, 5.50822, 7.86149, 11.7859", \
            "0.808539, 1.58675, 2.36921, 3.15339, 5.50731, 7.86206, 11.786", \
            "0.809109, 1.58672, 2.36961, 3.15344, 5.50812, 7.86199, 11.7861", \
            "0.808812, 1.58674, 2.3694, 3.15375, 5.50881, 7.86187, 11.7862", \
            "0.807532, 1.58659, 2.36993, 3.15388, 5.50898, 7.86226, 11.7865" \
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
            "1.3367, 1.80629, 2.27191, 2.73649, 4.12851, 5.51982, 7.83848", \
            "1.35434, 1.82395, 2.28975, 2.75414, 4.14618, 5.53747, 7.85613", \
            "1.36613, 1.83571, 2.30132, 2.76597, 4.15792, 5.54924, 7.86785", \
            "1.38343, 1.85305, 2.31884, 2.78324, 4.17527, 5.56664, 7.88523", \
            "1.40271, 1.87231, 2.33799, 2.8025, 4.19455, 5.58596, 7.90443", \
            "1.4178, 1.88739, 2.35323, 2.81756, 4.2096, 5.60094, 7.9196", \
            "1.41439, 1.88396, 2.34978, 2.81412, 4.20619, 5.59756, 7.91622" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.01138, 1.96766, 2.93094, 3.89631, 6.79555, 9.69545, 14.5292", \
            "1.01299, 1.96765, 2.93181, 3.89632, 6.79572, 9.69547, 14.5293", \
            "1.01287, 1.96801, 2.93085, 3.89675, 6.79564, 9.69546, 14.5292", \
            "1.01299, 1.96765, 2.93181, 3.89632, 6.79572, 9.69546, 14.529", \
            "1.01263, 1.96712, 2.9311, 3.89628, 6.79573, 9.69534, 14.5294", \
            "1.01299, 1.96764, 2.93183, 3.89637, 6.79565, 9.69551, 14.5292", \
            "1.01221, 1.96768, 2.93178, 3.89645, 6.7957, 9.69538, 14.5295" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.05691, 1.46445, 1.86816, 2.27094, 3.47786, 4.68427, 6.69474", \
            "1.07353, 1.48108, 1.8848, 2.28757, 3.49449, 4.7009, 6.71134", \
            "1.08257, 1.49012, 1.89383, 2.29661, 3.50353, 4.70993, 6.72035", \
            "1.09528, 1.50282, 1.90654, 2.30932, 3.51624, 4.72259, 6.73308", \
            "1.10772, 1.51531, 1.91896, 2.32174, 3.5287, 4.73509, 6.74546", \
            "1.11374, 1.5212, 1.92504, 2.32768, 3.53468, 4.74111, 6.75156", \
            "1.10093, 1.50849, 1.91206, 2.31495, 3.52194, 4.7284, 6.73882" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.806177, 1.58681, 2.36945, 3.15332, 5.50584, 7.86014, 11.7837", \
            "0.806185, 1.58681, 2.36946, 3.1533, 5.50591, 7.86014, 11.7837", \
            "0.806179, 1.58681, 2.36945, 3.15332, 5.50586, 7.86014, 11.7837", \
            "0.806177, 1.58681, 2.36945, 3.15332, 5.50584, 7.86008, 11.7837", \
            "0.806437, 1.58684, 2.36944, 3.15338, 5.50623, 7.85999, 11.7837", \
            "0.806098, 1.58682, 2.36956, 3.15337, 5.5065, 7.85978, 11.7838", \
            "0.806318, 1.58586, 2.36932, 3.15355, 5.50608, 7.86023, 11.7838" \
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
            "0.801249, 0.801249, 0.801249, 0.801249, 0.801249, 0.801249, 0.801249", \
            "0.826934, 0.826934, 0.826934, 0.826934, 0.826934, 0.826934, 0.826934", \
            "0.846234, 0.846234, 0.846234, 0.846234, 0.846234, 0.846234, 0.846234", \
            "0.879816, 0.879816, 0.879816, 0.879816, 0.879816, 0.879816, 0.879816", \
            "0.928681, 0.928681, 0.928681, 0.928681, 0.928681, 0.928681, 0.928681", \
            "1.00549, 1.00549, 1.00549, 1.00549, 1.00549, 1.00549, 1.00549", \
            "1.1292, 1.1292, 1.1292, 1.1292, 1.1292, 1.1292, 1.1292" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.178689, 0.178689, 0.178689, 0.178689, 0.178689, 0.178689, 0.178689", \
            "0.17891, 0.17891, 0.17891, 0.17891, 0.17891, 0.17891, 0.17891", \
            "0.178693, 0.178693, 0.178693, 0.178693, 0.178693, 0.178693, 0.178693", \
            "0.17935, 0.17935, 0.17935, 0.17935, 0.17935, 0.17935, 0.17935", \
            "0.177128, 0.177128, 0.177128, 0.177128, 0.177128, 0.177128, 0.177128", \
            "0.176675, 0.176675, 0.176675, 0.176675, 0.176675, 0.176675, 0.176675", \
            "0.178851, 0.178851, 0.178851, 0.178851, 0.178851, 0.178851, 0.178851" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.777532, 0.777532, 0.777532, 0.777532, 0.777532, 0.777532, 0.777532", \
            "0.803039, 0.803039, 0.803039, 0.803039, 0.803039, 0.803039, 0.803039", \
            "0.825195, 0.825195, 0.825195, 0.825195, 0.825195, 0.825195, 0.825195", \
            "0.869235, 0.869235, 0.869235, 0.869235, 0.869235, 0.869235, 0.869235", \
            "0.934531, 0.934531, 0.934531, 0.934531, 0.934531, 0.934531, 0.934531", \
            "1.03374, 1.03374, 1.03374, 1.03374, 1.03374, 1.03374, 1.03374", \
            "1.19625, 1.19625, 1.19625, 1.19625, 1.19625, 1.19625, 1.19625" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.17757, 0.17757, 0.17757, 0.17757, 0.17757, 0.17757, 0.17757", \
            "0.177568, 0.177568, 0.177568, 0.177568, 0.177568, 0.177568, 0.177568", \
            "0.177566, 0.177566, 0.177566, 0.177566, 0.177566, 0.177566, 0.177566", \
            "0.177589, 0.177589, 0.177589, 0.177589, 0.177589, 0.177589, 0.177589", \
            "0.177532, 0.177532, 0.177532, 0.177532, 0.177532, 0.177532, 0.177532", \
            "0.177685, 0.177685, 0.177685, 0.177685, 0.177685, 0.177685, 0.177685", \
            "0.177733, 0.177733, 0.177733, 0.177733, 0.177733, 0.177733, 0.177733" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : average;
          index_1 ("1.1282, 1.5282, 2.0882, 2.8722, 3.9698, 5.50644, 7.65774, 10.6696, 14.8861, 20.7892");
          values ("0.605363, 0.453135, 0.335105, 0.245543, 0.190344, 0.137245, 0.0987286, 0.0708895, 0.0508295, 0.0364077");
        }
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.1282, 1.5282, 2.0882, 2.8722, 3.9698, 5.50644, 7.65774, 10.6696, 14.8861, 20.7892");
          values ("0.912063, 0.655066, 0.469989, 0.336892, 0.241295, 0.172711, 0.123556, 0.0883546, 0.0631636, 0.0451446");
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
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0750335, 0.0957618, 0.13309, 0.169378, 0.205377, 0.241324", \
            "0.0609283, 0.0817154, 0.120814, 0.158999, 0.195642, 0.231666", \
            "0.017983, 0.0389762, 0.077614, 0.115238, 0.152444, 0.18988", \
            "-0.00744692, 0.0137208, 0.0523029, 0.0896916, 0.12695, 0.16419", \
            "-0.154546, -0.132073, -0.0931669, -0.0559982, -0.0192722, 0.0175217", \
            "-0.494095, -0.469095, -0.428475, -0.391298, -0.35496, -0.318511", \
            "-0.830539, -0.803147, -0.760442, -0.722788, -0.686424, -0.650345" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0614212, 0.0979438, 0.171938, 0.246485, 0.321924, 0.397251", \
            "0.0639207, 0.102007, 0.176703, 0.251396, 0.326644, 0.402446", \
            "0.0690697, 0.104796, 0.180246, 0.255965, 0.332019, 0.406923", \
            "0.0716341, 0.106606, 0.180956, 0.255777, 0.333432, 0.409196", \
            "0.0834579, 0.117236, 0.187766, 0.260033, 0.334583, 0.409802", \
            "0.105012, 0.136172, 0.20274, 0.270905, 0.34485, 0.419288", \
            "0.123023, 0.153319, 0.216102, 0.282123, 0.354277, 0.424716" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.459626, 0.487789, 0.528504, 0.561202, 0.590044, 0.616806", \
            "0.504265, 0.532442, 0.573057, 0.605703, 0.634704, 0.661477", \
            "0.621704, 0.649793, 0.69027, 0.722961, 0.751851, 0.778561", \
            "0.684031, 0.712118, 0.752706, 0.785235, 0.814235, 0.840999", \
            "1.00614, 1.03401, 1.07471, 1.10729, 1.13618, 1.16304", \
            "1.66103, 1.68902, 1.72968, 1.7622, 1.79095, 1.81789", \
            "2.26334, 2.29132, 2.33216, 2.36452, 2.39332, 2.42007" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.135125, 0.159278, 0.199984, 0.238427, 0.277864, 0.31787", \
            "0.1346, 0.159173, 0.200001, 0.237994, 0.278091, 0.317113", \
            "0.135101, 0.159034, 0.199737, 0.238827, 0.277879, 0.31694", \
            "0.134618, 0.158942, 0.200033, 0.23819, 0.278081, 0.316896", \
            "0.134797, 0.158644, 0.199574, 0.238033, 0.278022, 0.316731", \
            "0.134841, 0.158754, 0.200261, 0.238989, 0.278114, 0.31792", \
            "0.139203, 0.16213, 0.202268, 0.241155, 0.279964, 0.319375" \
          );
        }
      }
    }
  }
}
