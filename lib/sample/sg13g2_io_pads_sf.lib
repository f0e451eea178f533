/* sg13g2_io_pads_sf: output, three-state and bidirectional pads of the
   IHP SG13G2 I/O library at corner sf.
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

library (sg13g2_io_pads_sf) {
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
  operating_conditions (sf) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : sf;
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
      "0, 0.000794116, 0.00152914, 0.00244471, 0.00399611, 0.00549412, 0.00705958, 0.00880995, 0.0110075, 0.0125473, 0.0145793, 0.0158894, 0.0174749, 0.0190799, 0.0224447, 0.0275135, 0.0315086, 0.0350575, 0.045285, 0.054254, 0.0740093", \
      "0, 0.00397058, 0.00764569, 0.0122235, 0.0199806, 0.0274706, 0.0352979, 0.0440498, 0.0550373, 0.0627366, 0.0728966, 0.079447, 0.0873745, 0.0953996, 0.112224, 0.137567, 0.157543, 0.175288, 0.226425, 0.27127, 0.370046", \
      "0, 0.00674999, 0.0129977, 0.02078, 0.033967, 0.0467, 0.0600064, 0.0748846, 0.0935634, 0.106652, 0.123924, 0.13506, 0.148537, 0.162179, 0.19078, 0.233865, 0.267823, 0.297989, 0.384923, 0.461159, 0.629079", \
      "0, 0.0131029, 0.0252308, 0.0403376, 0.0659359, 0.090653, 0.116483, 0.145364, 0.181623, 0.207031, 0.240559, 0.262175, 0.288336, 0.314819, 0.370338, 0.453973, 0.519892, 0.578449, 0.747203, 0.895191, 1.22115", \
      "0, 0.0254117, 0.0489324, 0.0782306, 0.127876, 0.175812, 0.225907, 0.281919, 0.352239, 0.401514, 0.466538, 0.508461, 0.559197, 0.610557, 0.718231, 0.880432, 1.00828, 1.12184, 1.44912, 1.73613, 2.3683", \
      "0, 0.0500293, 0.0963357, 0.154016, 0.251755, 0.34613, 0.444754, 0.555027, 0.69347, 0.790481, 0.918497, 1.00103, 1.10092, 1.20203, 1.41402, 1.73335, 1.98504, 2.20862, 2.85296, 3.418, 4.66259", \
      "0, 0.0992645, 0.191142, 0.305588, 0.499514, 0.686765, 0.882448, 1.10124, 1.37593, 1.56841, 1.82241, 1.98617, 2.18436, 2.38499, 2.80559, 3.43919, 3.93858, 4.38219, 5.66063, 6.78175, 9.25116" \
    );
  }
  normalized_driver_waveform (driver_waveform) {
    driver_waveform_name : "core_fall";
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
    values ( \
      "0, 0.000767644, 0.00156639, 0.00261664, 0.00444482, 0.00621404, 0.00803924, 0.0100192, 0.0125516, 0.0140767, 0.0155507, 0.0168297, 0.0182859, 0.0197099, 0.0226166, 0.0267815, 0.0298391, 0.0323057, 0.0368036, 0.0429649, 0.0887372", \
      "0, 0.00383822, 0.00783194, 0.0130832, 0.0222241, 0.0310702, 0.0401962, 0.0500959, 0.0627578, 0.0703835, 0.0777537, 0.0841486, 0.0914293, 0.0985493, 0.113083, 0.133907, 0.149196, 0.161528, 0.184018, 0.214824, 0.443686", \
      "0, 0.00652497, 0.0133143, 0.0222414, 0.037781, 0.0528193, 0.0683335, 0.0851631, 0.106688, 0.119652, 0.132181, 0.143053, 0.15543, 0.167534, 0.192241, 0.227642, 0.253633, 0.274598, 0.31283, 0.365201, 0.754266", \
      "0, 0.0126661, 0.0258454, 0.0431745, 0.0733396, 0.102532, 0.132647, 0.165317, 0.207101, 0.232266, 0.256587, 0.27769, 0.301717, 0.325213, 0.373174, 0.441894, 0.492346, 0.533043, 0.607259, 0.708921, 1.46416", \
      "0, 0.0245646, 0.0501244, 0.0837324, 0.142234, 0.198849, 0.257256, 0.320614, 0.40165, 0.450455, 0.497623, 0.538551, 0.585148, 0.630715, 0.723732, 0.857007, 0.954852, 1.03378, 1.17771, 1.37488, 2.83959", \
      "0, 0.0483616, 0.0986824, 0.164848, 0.280024, 0.391485, 0.506472, 0.631209, 0.790748, 0.886833, 0.979696, 1.06027, 1.15201, 1.24172, 1.42485, 1.68723, 1.87987, 2.03526, 2.31863, 2.70679, 5.59044", \
      "0, 0.0959555, 0.195798, 0.32708, 0.555603, 0.776755, 1.00491, 1.2524, 1.56895, 1.75959, 1.94384, 2.10371, 2.28573, 2.46373, 2.82708, 3.34768, 3.72989, 4.03821, 4.60045, 5.37061, 11.0921" \
    );
  }
  em_lut_template (em_sg13g2_IOPadInOut4mA) {
    variable_1 : total_output_net_capacitance;
    index_1 ("1.12803, 1.52803, 2.08803, 2.87203, 3.96963, 5.50627, 7.65756, 10.6694, 14.8859");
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
      capacitance : 0.033351;
      rise_capacitance : 0.0334906;
      fall_capacitance : 0.0332113;
      max_transition : 2.5;
      driver_waveform_rise : "core_rise";
      driver_waveform_fall : "core_fall";
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.027218;
      rise_capacitance : 0.026798;
      fall_capacitance : 0.0276379;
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
      capacitance : 0.128026;
      rise_capacitance : 0.128;
      fall_capacitance : 0.128052;
      max_capacitance : 14.5908;
      max_transition : 12.8371;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.34363, 1.75167, 2.15513, 2.55721, 3.76174, 4.96524, 6.97018", \
            "1.36629, 1.77432, 2.17776, 2.57992, 3.78437, 4.98793, 6.99298", \
            "1.38112, 1.78915, 2.19261, 2.59485, 3.79923, 5.00267, 7.00768", \
            "1.40703, 1.81507, 2.21853, 2.62071, 3.8252, 5.02849, 7.03393", \
            "1.43939, 1.84743, 2.25077, 2.65324, 3.85745, 5.06111, 7.06657", \
            "1.48246, 1.89049, 2.29382, 2.69608, 3.90093, 5.1044, 7.10975", \
            "1.54634, 1.9544, 2.35769, 2.76044, 3.96465, 5.16853, 7.17395" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.875945, 1.6952, 2.52225, 3.35174, 5.84033, 8.33138, 12.4825", \
            "0.876012, 1.69482, 2.52226, 3.35163, 5.84113, 8.33144, 12.4823", \
            "0.876193, 1.69473, 2.52274, 3.35157, 5.84023, 8.33153, 12.481", \
            "0.876481, 1.69636, 2.52203, 3.35184, 5.84045, 8.33171, 12.4813", \
            "0.878497, 1.6947, 2.52237, 3.35199, 5.84159, 8.33162, 12.4829", \
            "0.877047, 1.69547, 2.5216, 3.35277, 5.84212, 8.33077, 12.4834", \
            "0.878088, 1.69605, 2.52498, 3.35346, 5.84246, 8.334, 12.4838" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.34445, 1.79975, 2.25285, 2.70554, 4.06284, 5.41962, 7.68101", \
            "1.36757, 1.82243, 2.27542, 2.72804, 4.08517, 5.44202, 7.70327", \
            "1.38448, 1.83907, 2.29206, 2.74449, 4.10147, 5.45847, 7.71975", \
            "1.41874, 1.87314, 2.32592, 2.77838, 4.13523, 5.49198, 7.75304", \
            "1.46577, 1.91999, 2.37276, 2.8249, 4.18202, 5.53867, 7.79961", \
            "1.53112, 1.98561, 2.43851, 2.89108, 4.24772, 5.60466, 7.86575", \
            "1.63114, 2.08662, 2.53983, 2.99255, 4.34998, 5.70703, 7.96862" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.889811, 1.75617, 2.62625, 3.49717, 6.10963, 8.72371, 13.0806", \
            "0.890339, 1.75614, 2.62667, 3.49721, 6.10967, 8.72381, 13.0807", \
            "0.890406, 1.7566, 2.62625, 3.49745, 6.10975, 8.72384, 13.0808", \
            "0.891038, 1.7562, 2.6261, 3.49765, 6.10988, 8.72405, 13.0809", \
            "0.891242, 1.75657, 2.62587, 3.4984, 6.11024, 8.72427, 13.0812", \
            "0.890547, 1.75638, 2.6268, 3.49849, 6.11066, 8.72481, 13.0817", \
            "0.889477, 1.7559, 2.62626, 3.4991, 6.11211, 8.7262, 13.0824" \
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
            "1.33271, 1.73966, 2.1427, 2.54474, 3.74866, 4.95183, 6.9568", \
            "1.35508, 1.76209, 2.16513, 2.56703, 3.77098, 4.97417, 6.97914", \
            "1.36963, 1.77661, 2.17964, 2.58171, 3.7856, 4.9888, 6.99382", \
            "1.39465, 1.80162, 2.20466, 2.60665, 3.81052, 5.01384, 7.01878", \
            "1.42678, 1.8338, 2.23679, 2.63874, 3.84275, 5.04594, 7.05099", \
            "1.47167, 1.87865, 2.28166, 2.68355, 3.88764, 5.09087, 7.09584", \
            "1.53767, 1.94466, 2.34757, 2.74958, 3.95349, 5.15695, 7.16183" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.879869, 1.69526, 2.52312, 3.35138, 5.83976, 8.32979, 12.48", \
            "0.877378, 1.69567, 2.52281, 3.35167, 5.84024, 8.32987, 12.4803", \
            "0.877816, 1.69647, 2.52307, 3.35086, 5.83974, 8.32976, 12.4804", \
            "0.878379, 1.69512, 2.52271, 3.35158, 5.84016, 8.32994, 12.4803", \
            "0.879936, 1.69632, 2.52283, 3.35174, 5.83987, 8.32963, 12.4802", \
            "0.880729, 1.69572, 2.52227, 3.35161, 5.84014, 8.33014, 12.4807", \
            "0.880822, 1.69568, 2.52309, 3.3517, 5.84056, 8.32987, 12.481" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.32421, 1.78173, 2.23553, 2.68839, 4.04582, 5.40273, 7.66394", \
            "1.34567, 1.80316, 2.257, 2.70991, 4.06728, 5.42417, 7.68533", \
            "1.3594, 1.81682, 2.27061, 2.7236, 4.08104, 5.4379, 7.69905", \
            "1.37973, 1.83727, 2.29112, 2.74401, 4.10145, 5.45828, 7.71955", \
            "1.407, 1.8645, 2.31815, 2.77127, 4.12864, 5.48561, 7.74679", \
            "1.44709, 1.90455, 2.35828, 2.81138, 4.16884, 5.52589, 7.787", \
            "1.5055, 1.96293, 2.41668, 2.86967, 4.22729, 5.58421, 7.84549" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.888577, 1.75623, 2.62621, 3.49649, 6.10887, 8.72232, 13.0786", \
            "0.888088, 1.75626, 2.62628, 3.49735, 6.10887, 8.72233, 13.0786", \
            "0.888012, 1.75665, 2.6268, 3.49719, 6.10892, 8.72232, 13.0787", \
            "0.888255, 1.75633, 2.62631, 3.49718, 6.10897, 8.72238, 13.0787", \
            "0.888125, 1.75623, 2.62683, 3.49735, 6.1089, 8.72243, 13.0788", \
            "0.888038, 1.75577, 2.62557, 3.49684, 6.1089, 8.7226, 13.0789", \
            "0.888134, 1.75583, 2.62634, 3.49651, 6.10917, 8.72289, 13.0793" \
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
            "0.840986, 0.840986, 0.840986, 0.840986, 0.840986, 0.840986, 0.840986", \
            "0.864987, 0.864987, 0.864987, 0.864987, 0.864987, 0.864987, 0.864987", \
            "0.879985, 0.879985, 0.879985, 0.879985, 0.879985, 0.879985, 0.879985", \
            "0.902564, 0.902564, 0.902564, 0.902564, 0.902564, 0.902564, 0.902564", \
            "0.931115, 0.931115, 0.931115, 0.931115, 0.931115, 0.931115, 0.931115", \
            "0.968069, 0.968069, 0.968069, 0.968069, 0.968069, 0.968069, 0.968069", \
            "1.01491, 1.01491, 1.01491, 1.01491, 1.01491, 1.01491, 1.01491" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.157117, 0.157117, 0.157117, 0.157117, 0.157117, 0.157117, 0.157117", \
            "0.156768, 0.156768, 0.156768, 0.156768, 0.156768, 0.156768, 0.156768", \
            "0.155477, 0.155477, 0.155477, 0.155477, 0.155477, 0.155477, 0.155477", \
            "0.15801, 0.15801, 0.15801, 0.15801, 0.15801, 0.15801, 0.15801", \
            "0.156809, 0.156809, 0.156809, 0.156809, 0.156809, 0.156809, 0.156809", \
            "0.156021, 0.156021, 0.156021, 0.156021, 0.156021, 0.156021, 0.156021", \
            "0.156031, 0.156031, 0.156031, 0.156031, 0.156031, 0.156031, 0.156031" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.995885, 0.995885, 0.995885, 0.995885, 0.995885, 0.995885, 0.995885", \
            "1.02362, 1.02362, 1.02362, 1.02362, 1.02362, 1.02362, 1.02362", \
            "1.0424, 1.0424, 1.0424, 1.0424, 1.0424, 1.0424, 1.0424", \
            "1.07691, 1.07691, 1.07691, 1.07691, 1.07691, 1.07691, 1.07691", \
            "1.12065, 1.12065, 1.12065, 1.12065, 1.12065, 1.12065, 1.12065", \
            "1.17691, 1.17691, 1.17691, 1.17691, 1.17691, 1.17691, 1.17691", \
            "1.25985, 1.25985, 1.25985, 1.25985, 1.25985, 1.25985, 1.25985" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.192894, 0.192894, 0.192894, 0.192894, 0.192894, 0.192894, 0.192894", \
            "0.192876, 0.192876, 0.192876, 0.192876, 0.192876, 0.192876, 0.192876", \
            "0.19284, 0.19284, 0.19284, 0.19284, 0.19284, 0.19284, 0.19284", \
            "0.192857, 0.192857, 0.192857, 0.192857, 0.192857, 0.192857, 0.192857", \
            "0.192602, 0.192602, 0.192602, 0.192602, 0.192602, 0.192602, 0.192602", \
            "0.192831, 0.192831, 0.192831, 0.192831, 0.192831, 0.192831, 0.192831", \
            "0.192855, 0.192855, 0.192855, 0.192855, 0.192855, 0.192855, 0.192855" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : average;
          index_1 ("1.12803, 1.52803, 2.08803, 2.87203, 3.96963, 5.50627, 7.65756, 10.6694, 14.8859");
          values ("0.604668, 0.452799, 0.334944, 0.255714, 0.185618, 0.134169, 0.0966696, 0.0694845, 0.0498576");
        }
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.12803, 1.52803, 2.08803, 2.87203, 3.96963, 5.50627, 7.65756, 10.6694, 14.8859");
          values ("0.90211, 0.647139, 0.46389, 0.3323, 0.237892, 0.170215, 0.12174, 0.0870398, 0.0622153");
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
            "0.0732533, 0.0901587, 0.120224, 0.149075, 0.177596, 0.206026", \
            "0.0626399, 0.0797149, 0.110978, 0.141266, 0.170944, 0.199678", \
            "0.0461055, 0.0633613, 0.0944905, 0.124545, 0.154174, 0.183652", \
            "0.0260313, 0.0436474, 0.074812, 0.104658, 0.134209, 0.163647", \
            "0.00355397, 0.0215331, 0.0528056, 0.0826292, 0.112058, 0.141348", \
            "-0.0592752, -0.0405031, -0.00875938, 0.0210381, 0.0503029, 0.0793626", \
            "-0.12849, -0.108909, -0.0765199, -0.0467273, -0.0175273, 0.011465", \
            "-0.201956, -0.181484, -0.148422, -0.118581, -0.0894932, -0.060489", \
            "-0.278518, -0.257184, -0.22346, -0.1934, -0.164395, -0.135433", \
            "-0.438611, -0.415474, -0.380254, -0.349737, -0.32062, -0.291858", \
            "-0.747821, -0.721776, -0.683828, -0.652022, -0.622536, -0.59378" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0520728, 0.0815884, 0.140726, 0.200723, 0.260744, 0.321821", \
            "0.0552175, 0.0849619, 0.145175, 0.204954, 0.265321, 0.325701", \
            "0.0584007, 0.0872159, 0.147886, 0.207998, 0.268371, 0.328667", \
            "0.0614819, 0.0896527, 0.149171, 0.208353, 0.269666, 0.331211", \
            "0.0639892, 0.09229, 0.150224, 0.210962, 0.271143, 0.333327", \
            "0.0712632, 0.0980585, 0.15401, 0.21282, 0.273582, 0.333047", \
            "0.0781312, 0.104568, 0.158921, 0.217173, 0.274512, 0.335481", \
            "0.0846332, 0.110273, 0.163022, 0.220082, 0.278981, 0.338831", \
            "0.0909535, 0.116325, 0.168632, 0.224769, 0.28056, 0.33917", \
            "0.102617, 0.127781, 0.178374, 0.232699, 0.288564, 0.347136", \
            "0.122816, 0.147811, 0.195934, 0.246567, 0.302096, 0.357565" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.405603, 0.432607, 0.473756, 0.508453, 0.540269, 0.570619", \
            "0.453533, 0.48054, 0.521666, 0.556371, 0.588154, 0.618439", \
            "0.511153, 0.537928, 0.579245, 0.613891, 0.645619, 0.676013", \
            "0.57198, 0.598834, 0.639987, 0.674712, 0.706456, 0.736721", \
            "0.634232, 0.661055, 0.702289, 0.73695, 0.768736, 0.799068", \
            "0.793015, 0.81997, 0.860965, 0.895616, 0.927475, 0.957672", \
            "0.953505, 0.980385, 1.02155, 1.05618, 1.08791, 1.11824", \
            "1.11491, 1.14172, 1.18271, 1.21748, 1.24918, 1.2794", \
            "1.2766, 1.30344, 1.34454, 1.37917, 1.41083, 1.44104", \
            "1.60053, 1.62725, 1.66837, 1.7029, 1.73463, 1.7648", \
            "2.18903, 2.21646, 2.25781, 2.29243, 2.32412, 2.35441" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.116006, 0.142216, 0.190033, 0.236968, 0.284343, 0.332899", \
            "0.116009, 0.141847, 0.189772, 0.236935, 0.284332, 0.333166", \
            "0.115831, 0.142007, 0.189781, 0.236505, 0.284259, 0.332663", \
            "0.115993, 0.141745, 0.189667, 0.236292, 0.28421, 0.332709", \
            "0.115942, 0.142241, 0.189924, 0.236801, 0.284201, 0.333037", \
            "0.115617, 0.1416, 0.189016, 0.23652, 0.284174, 0.33265", \
            "0.115622, 0.142192, 0.189428, 0.236866, 0.284334, 0.332459", \
            "0.115913, 0.142192, 0.189308, 0.236793, 0.284388, 0.332889", \
            "0.115625, 0.141822, 0.189864, 0.236472, 0.28432, 0.332917", \
            "0.11615, 0.142354, 0.190301, 0.237485, 0.284682, 0.333032", \
            "0.131509, 0.155145, 0.199747, 0.245524, 0.290896, 0.337817" \
          );
        }
      }
    }
  }
}
