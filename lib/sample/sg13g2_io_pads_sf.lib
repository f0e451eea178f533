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
   toggle is one transition of the pad. */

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
    index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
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
            "1.34117, 1.74921, 2.15267, 2.5548, 3.75925, 4.96279, 6.96773", \
            "1.36129, 1.76932, 2.17274, 2.57499, 3.7794, 4.98269, 6.98802", \
            "1.37647, 1.78451, 2.18792, 2.59019, 3.79459, 4.99785, 7.00302", \
            "1.40321, 1.81126, 2.21468, 2.61681, 3.82109, 5.02486, 7.03025", \
            "1.43881, 1.84686, 2.25031, 2.65237, 3.85668, 5.06037, 7.06538", \
            "1.48891, 1.89695, 2.30039, 2.7026, 3.9069, 5.1106, 7.11597", \
            "1.56009, 1.96812, 2.37156, 2.77387, 3.97828, 5.18188, 7.1873" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.876552, 1.69506, 2.52225, 3.35162, 5.84109, 8.33108, 12.4823", \
            "0.875848, 1.69478, 2.52307, 3.3513, 5.84024, 8.33063, 12.4825", \
            "0.877318, 1.69483, 2.52271, 3.35116, 5.84042, 8.33075, 12.4825", \
            "0.877005, 1.69501, 2.52261, 3.35173, 5.84076, 8.33057, 12.4823", \
            "0.875999, 1.69611, 2.52204, 3.35136, 5.84122, 8.33157, 12.4814", \
            "0.87745, 1.69608, 2.52204, 3.35202, 5.84144, 8.3303, 12.4819", \
            "0.878776, 1.69642, 2.52319, 3.35153, 5.84136, 8.33197, 12.483" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.34233, 1.79762, 2.25083, 2.70349, 4.06057, 5.41738, 7.67887", \
            "1.36147, 1.81661, 2.26958, 2.72212, 4.0792, 5.43613, 7.69718", \
            "1.37705, 1.8316, 2.28471, 2.73712, 4.09417, 5.45088, 7.71216", \
            "1.40869, 1.86296, 2.31566, 2.7681, 4.12484, 5.48162, 7.74273", \
            "1.45722, 1.91107, 2.36393, 2.81627, 4.17321, 5.52989, 7.79091", \
            "1.52374, 1.97817, 2.43102, 2.88326, 4.24017, 5.59701, 7.85804", \
            "1.62214, 2.07772, 2.53104, 2.9837, 4.34075, 5.69775, 7.95898" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.889657, 1.75616, 2.62653, 3.49719, 6.10964, 8.72368, 13.0806", \
            "0.890238, 1.75619, 2.62616, 3.49734, 6.10966, 8.72375, 13.0806", \
            "0.890658, 1.75604, 2.62598, 3.49737, 6.10971, 8.72375, 13.0807", \
            "0.890912, 1.75658, 2.62628, 3.49719, 6.10974, 8.72377, 13.0807", \
            "0.891358, 1.75609, 2.62659, 3.49743, 6.10978, 8.72389, 13.0807", \
            "0.890837, 1.75642, 2.62615, 3.49709, 6.10992, 8.72407, 13.081", \
            "0.889476, 1.75615, 2.62682, 3.4975, 6.11031, 8.72437, 13.0812" \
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
            "1.33, 1.73694, 2.14, 2.54204, 3.74594, 4.94915, 6.95419", \
            "1.34933, 1.75633, 2.1594, 2.56127, 3.76533, 4.96848, 6.97349", \
            "1.36476, 1.7717, 2.17473, 2.57658, 3.78061, 4.98389, 6.9889", \
            "1.39149, 1.79847, 2.2015, 2.60338, 3.80745, 5.01061, 7.01558", \
            "1.42781, 1.83479, 2.23776, 2.63984, 3.84377, 5.04682, 7.05194", \
            "1.47975, 1.88672, 2.28977, 2.69172, 3.89563, 5.09898, 7.10396", \
            "1.55187, 1.95881, 2.36181, 2.76378, 3.96775, 5.17095, 7.17609" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.878784, 1.69677, 2.52312, 3.35128, 5.83995, 8.32978, 12.4802", \
            "0.877821, 1.69523, 2.52236, 3.35174, 5.84009, 8.32978, 12.4802", \
            "0.880252, 1.69547, 2.523, 3.35179, 5.84022, 8.32978, 12.4803", \
            "0.878433, 1.69548, 2.523, 3.35175, 5.84019, 8.32984, 12.4804", \
            "0.879843, 1.69511, 2.52315, 3.35092, 5.84006, 8.32991, 12.4802", \
            "0.877385, 1.6967, 2.52316, 3.35167, 5.84018, 8.32986, 12.4804", \
            "0.880495, 1.69546, 2.52279, 3.35173, 5.84027, 8.33006, 12.4805" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.32155, 1.77899, 2.2327, 2.68578, 4.0432, 5.40003, 7.66146", \
            "1.34256, 1.80007, 2.25377, 2.70679, 4.06414, 5.42106, 7.68227", \
            "1.3557, 1.81317, 2.26691, 2.71992, 4.07727, 5.43414, 7.69541", \
            "1.37794, 1.83535, 2.2891, 2.74216, 4.09959, 5.45652, 7.71776", \
            "1.41017, 1.8677, 2.32135, 2.77441, 4.13177, 5.4887, 7.74991", \
            "1.45359, 1.91103, 2.36474, 2.81781, 4.17524, 5.53208, 7.7933", \
            "1.51706, 1.97437, 2.42817, 2.88115, 4.23868, 5.59523, 7.85676" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.888202, 1.75638, 2.62693, 3.49721, 6.10896, 8.72231, 13.0786", \
            "0.888175, 1.75623, 2.62637, 3.49738, 6.10892, 8.72231, 13.0786", \
            "0.888146, 1.75632, 2.62627, 3.49738, 6.10892, 8.72232, 13.0786", \
            "0.88806, 1.7564, 2.62694, 3.4972, 6.1089, 8.72233, 13.0787", \
            "0.888005, 1.75623, 2.62684, 3.49738, 6.10894, 8.72234, 13.0787", \
            "0.888576, 1.75648, 2.62694, 3.49721, 6.10897, 8.72238, 13.0787", \
            "0.887829, 1.75653, 2.62687, 3.49738, 6.10894, 8.72247, 13.0788" \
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
            "0.838492, 0.838492, 0.838492, 0.838492, 0.838492, 0.838492, 0.838492", \
            "0.861355, 0.861355, 0.861355, 0.861355, 0.861355, 0.861355, 0.861355", \
            "0.876196, 0.876196, 0.876196, 0.876196, 0.876196, 0.876196, 0.876196", \
            "0.89966, 0.89966, 0.89966, 0.89966, 0.89966, 0.89966, 0.89966", \
            "0.928063, 0.928063, 0.928063, 0.928063, 0.928063, 0.928063, 0.928063", \
            "0.965748, 0.965748, 0.965748, 0.965748, 0.965748, 0.965748, 0.965748", \
            "1.01118, 1.01118, 1.01118, 1.01118, 1.01118, 1.01118, 1.01118" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.157233, 0.157233, 0.157233, 0.157233, 0.157233, 0.157233, 0.157233", \
            "0.157267, 0.157267, 0.157267, 0.157267, 0.157267, 0.157267, 0.157267", \
            "0.158125, 0.158125, 0.158125, 0.158125, 0.158125, 0.158125, 0.158125", \
            "0.158161, 0.158161, 0.158161, 0.158161, 0.158161, 0.158161, 0.158161", \
            "0.157114, 0.157114, 0.157114, 0.157114, 0.157114, 0.157114, 0.157114", \
            "0.155772, 0.155772, 0.155772, 0.155772, 0.155772, 0.155772, 0.155772", \
            "0.158127, 0.158127, 0.158127, 0.158127, 0.158127, 0.158127, 0.158127" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.993512, 0.993512, 0.993512, 0.993512, 0.993512, 0.993512, 0.993512", \
            "1.01703, 1.01703, 1.01703, 1.01703, 1.01703, 1.01703, 1.01703", \
            "1.03547, 1.03547, 1.03547, 1.03547, 1.03547, 1.03547, 1.03547", \
            "1.0684, 1.0684, 1.0684, 1.0684, 1.0684, 1.0684, 1.0684", \
            "1.11277, 1.11277, 1.11277, 1.11277, 1.11277, 1.11277, 1.11277", \
            "1.17001, 1.17001, 1.17001, 1.17001, 1.17001, 1.17001, 1.17001", \
            "1.25191, 1.25191, 1.25191, 1.25191, 1.25191, 1.25191, 1.25191" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.192948, 0.192948, 0.192948, 0.192948, 0.192948, 0.192948, 0.192948", \
            "0.192936, 0.192936, 0.192936, 0.192936, 0.192936, 0.192936, 0.192936", \
            "0.192924, 0.192924, 0.192924, 0.192924, 0.192924, 0.192924, 0.192924", \
            "0.19292, 0.19292, 0.19292, 0.19292, 0.19292, 0.19292, 0.19292", \
            "0.192854, 0.192854, 0.192854, 0.192854, 0.192854, 0.192854, 0.192854", \
            "0.192575, 0.192575, 0.192575, 0.192575, 0.192575, 0.192575, 0.192575", \
            "0.193104, 0.193104, 0.193104, 0.193104, 0.193104, 0.193104, 0.193104" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : average;
          index_1 ("1.12803, 1.52803, 2.08803, 2.87203, 3.96963, 5.50627, 7.65756, 10.6694, 14.8859");
          values ("0.604846, 0.452873, 0.334982, 0.255756, 0.185637, 0.134179, 0.0966738, 0.0694863, 0.0498583");
        }
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.12803, 1.52803, 2.08803, 2.87203, 3.96963, 5.50627, 7.65756, 10.6694, 14.8859");
          values ("0.901916, 0.647026, 0.46384, 0.332271, 0.237878, 0.170209, 0.121736, 0.0870379, 0.0622144");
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
            "0.0732533, 0.0901587, 0.120224, 0.149075, 0.177596, 0.206026", \
            "0.0626399, 0.0797149, 0.110978, 0.141266, 0.170944, 0.199678", \
            "0.0260313, 0.0436474, 0.074812, 0.104658, 0.134209, 0.163647", \
            "0.00355397, 0.0215331, 0.0528056, 0.0826292, 0.112058, 0.141348", \
            "-0.12849, -0.108909, -0.0765199, -0.0467273, -0.0175273, 0.011465", \
            "-0.438611, -0.415474, -0.380254, -0.349737, -0.32062, -0.291858", \
            "-0.747821, -0.721776, -0.683828, -0.652022, -0.622536, -0.59378" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0520728, 0.0815884, 0.140726, 0.200723, 0.260744, 0.321821", \
            "0.0552175, 0.0849619, 0.145175, 0.204954, 0.265321, 0.325701", \
            "0.0614819, 0.0896527, 0.149171, 0.208353, 0.269666, 0.331211", \
            "0.0639892, 0.09229, 0.150224, 0.210962, 0.271143, 0.333327", \
            "0.0781312, 0.104568, 0.158921, 0.217173, 0.274512, 0.335481", \
            "0.102617, 0.127781, 0.178374, 0.232699, 0.288564, 0.347136", \
            "0.122816, 0.147811, 0.195934, 0.246567, 0.302096, 0.357565" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.405603, 0.432607, 0.473756, 0.508453, 0.540269, 0.570619", \
            "0.453533, 0.48054, 0.521666, 0.556371, 0.588154, 0.618439", \
            "0.57198, 0.598834, 0.639987, 0.674712, 0.706456, 0.736721", \
            "0.634232, 0.661055, 0.702289, 0.73695, 0.768736, 0.799068", \
            "0.953505, 0.980385, 1.02155, 1.05618, 1.08791, 1.11824", \
            "1.60053, 1.62725, 1.66837, 1.7029, 1.73463, 1.7648", \
            "2.18903, 2.21646, 2.25781, 2.29243, 2.32412, 2.35441" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.116006, 0.142216, 0.190033, 0.236968, 0.284343, 0.332899", \
            "0.116009, 0.141847, 0.189772, 0.236935, 0.284332, 0.333166", \
            "0.115993, 0.141745, 0.189667, 0.236292, 0.28421, 0.332709", \
            "0.115942, 0.142241, 0.189924, 0.236801, 0.284201, 0.333037", \
            "0.115622, 0.142192, 0.189428, 0.236866, 0.284334, 0.332459", \
            "0.11615, 0.142354, 0.190301, 0.237485, 0.284682, 0.333032", \
            "0.131509, 0.155145, 0.199747, 0.245524, 0.290896, 0.337817" \
          );
        }
      }
    }
  }
}
