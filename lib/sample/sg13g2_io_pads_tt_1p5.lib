/* sg13g2_io_pads_tt_1p5: output, three-state and bidirectional pads of the
   IHP SG13G2 I/O library at corner tt_1p5.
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

library (sg13g2_io_pads_tt_1p5) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.5;
  nom_temperature : 25;
  operating_conditions (tt_1p5) {
    process : 1;
    voltage : 1.5;
    temperature : 25;
  }
  default_operating_conditions : tt_1p5;
  voltage_map (vdd, 1.5);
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
    vih : 1.5;
    vimin : 0;
    vimax : 1.5;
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
      "0, 0.000838388, 0.00152343, 0.00235104, 0.00374202, 0.00509829, 0.00657598, 0.00833033, 0.0109736, 0.0125097, 0.0136187, 0.0149828, 0.0166828, 0.0184266, 0.022351, 0.0273074, 0.0308876, 0.0337462, 0.0387047, 0.0438459, 0.0573897", \
      "0, 0.00419194, 0.00761716, 0.0117552, 0.0187101, 0.0254914, 0.0328799, 0.0416517, 0.0548678, 0.0625485, 0.0680933, 0.0749139, 0.0834142, 0.0921332, 0.111755, 0.136537, 0.154438, 0.168731, 0.193523, 0.219229, 0.286948", \
      "0, 0.0071263, 0.0129492, 0.0199839, 0.0318072, 0.0433354, 0.0558959, 0.0708078, 0.0932753, 0.106332, 0.115759, 0.127354, 0.141804, 0.156626, 0.189984, 0.232113, 0.262545, 0.286843, 0.32899, 0.37269, 0.487812", \
      "0, 0.0138334, 0.0251366, 0.0387922, 0.0617434, 0.0841217, 0.108504, 0.13745, 0.181064, 0.20641, 0.224708, 0.247216, 0.275267, 0.30404, 0.368792, 0.450572, 0.509646, 0.556813, 0.638627, 0.723457, 0.94693", \
      "0, 0.0268284, 0.0487498, 0.0752334, 0.119745, 0.163145, 0.210431, 0.266571, 0.351154, 0.40031, 0.435797, 0.479449, 0.533851, 0.589652, 0.715233, 0.873836, 0.988405, 1.07988, 1.23855, 1.40307, 1.83647", \
      "0, 0.0528184, 0.0959762, 0.148116, 0.235748, 0.321192, 0.414287, 0.524811, 0.691334, 0.78811, 0.857975, 0.943915, 1.05102, 1.16088, 1.40812, 1.72036, 1.94592, 2.12601, 2.43839, 2.76229, 3.61555", \
      "0, 0.104799, 0.190429, 0.29388, 0.467753, 0.637286, 0.821998, 1.04129, 1.3717, 1.56371, 1.70233, 1.87285, 2.08536, 2.30333, 2.79388, 3.41342, 3.86096, 4.21828, 4.83808, 5.48074, 7.17371" \
    );
  }
  normalized_driver_waveform (driver_waveform) {
    driver_waveform_name : "core_fall";
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
    values ( \
      "0, 0.00101068, 0.00190193, 0.00297129, 0.00470187, 0.00632099, 0.00798402, 0.00980509, 0.0122763, 0.0138853, 0.0153797, 0.0167022, 0.0182372, 0.0197653, 0.0229713, 0.0277937, 0.0317108, 0.0357847, 0.0515546, 0.0570657, 0.0681662", \
      "0, 0.00505338, 0.00950967, 0.0148565, 0.0235094, 0.031605, 0.0399201, 0.0490255, 0.0613814, 0.0694267, 0.0768986, 0.0835111, 0.0911859, 0.0988263, 0.114856, 0.138969, 0.158554, 0.178924, 0.257773, 0.285329, 0.340831", \
      "0, 0.00859075, 0.0161664, 0.025256, 0.0399659, 0.0537284, 0.0678641, 0.0833433, 0.104348, 0.118025, 0.130728, 0.141969, 0.155016, 0.168005, 0.195256, 0.236247, 0.269542, 0.30417, 0.438214, 0.485059, 0.579413", \
      "0, 0.0166762, 0.0313819, 0.0490264, 0.0775809, 0.104296, 0.131736, 0.161784, 0.202559, 0.229108, 0.253765, 0.275587, 0.300914, 0.326127, 0.379026, 0.458596, 0.523228, 0.590448, 0.850651, 0.941584, 1.12474", \
      "0, 0.0323416, 0.0608619, 0.0950814, 0.15046, 0.202272, 0.255489, 0.313763, 0.392841, 0.444331, 0.492151, 0.534471, 0.58359, 0.632488, 0.735081, 0.889399, 1.01475, 1.14511, 1.64975, 1.8261, 2.18132", \
      "0, 0.0636726, 0.119822, 0.187192, 0.296218, 0.398223, 0.502993, 0.617721, 0.773406, 0.874777, 0.968922, 1.05224, 1.14894, 1.24521, 1.44719, 1.751, 1.99778, 2.25444, 3.24794, 3.59514, 4.29447", \
      "0, 0.126335, 0.237742, 0.371412, 0.587734, 0.790124, 0.998002, 1.22564, 1.53453, 1.73567, 1.92246, 2.08778, 2.27965, 2.47066, 2.87141, 3.47422, 3.96385, 4.47309, 6.44432, 7.13321, 8.52077" \
    );
  }
  em_lut_template (em_sg13g2_IOPadInOut4mA) {
    variable_1 : total_output_net_capacitance;
    index_1 ("1.12826, 1.52826, 2.08826, 2.87226, 3.96986, 5.5065, 7.65779, 10.6696, 14.8861");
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
      capacitance : 0.0341404;
      rise_capacitance : 0.0342299;
      fall_capacitance : 0.0340508;
      max_transition : 2.5;
      driver_waveform_rise : "core_rise";
      driver_waveform_fall : "core_fall";
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0274743;
      rise_capacitance : 0.0270017;
      fall_capacitance : 0.0279469;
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
      capacitance : 0.128258;
      rise_capacitance : 0.128231;
      fall_capacitance : 0.128284;
      max_capacitance : 14.591;
      max_transition : 13.3111;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.24121, 1.67892, 2.11189, 2.54358, 3.83642, 5.12852, 7.28121", \
            "1.25265, 1.69034, 2.12336, 2.55503, 3.84795, 5.13987, 7.29262", \
            "1.25909, 1.69677, 2.12965, 2.56144, 3.85425, 5.1464, 7.29895", \
            "1.26833, 1.70602, 2.13905, 2.57075, 3.86354, 5.15564, 7.30849", \
            "1.27661, 1.7143, 2.14737, 2.57903, 3.87192, 5.16372, 7.31683", \
            "1.28248, 1.72022, 2.15317, 2.5851, 3.87804, 5.16979, 7.32238", \
            "1.27875, 1.71644, 2.14952, 2.5813, 3.87386, 5.1662, 7.31918" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.939479, 1.8206, 2.71243, 3.6044, 6.28336, 8.96352, 13.4325", \
            "0.94002, 1.82181, 2.71228, 3.60426, 6.28402, 8.96425, 13.4324", \
            "0.940063, 1.82149, 2.71243, 3.60443, 6.28331, 8.96304, 13.4324", \
            "0.940241, 1.82167, 2.71231, 3.6046, 6.2829, 8.96381, 13.4322", \
            "0.938003, 1.82162, 2.71181, 3.60483, 6.28302, 8.96485, 13.4311", \
            "0.940223, 1.8219, 2.71297, 3.60499, 6.28351, 8.96523, 13.4323", \
            "0.939022, 1.82087, 2.71107, 3.60731, 6.28572, 8.96358, 13.4332" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.84808, 1.27628, 1.7025, 2.12826, 3.40546, 4.68264, 6.81096", \
            "0.866583, 1.29425, 1.72024, 2.14592, 3.42299, 4.70007, 6.82843", \
            "0.880278, 1.30762, 1.73353, 2.15918, 3.43617, 4.71306, 6.84154", \
            "0.907549, 1.33458, 1.76039, 2.18613, 3.46297, 4.74009, 6.86844", \
            "0.952752, 1.37976, 1.80578, 2.23145, 3.50849, 4.7853, 6.91385", \
            "1.03209, 1.45991, 1.88642, 2.31216, 3.58925, 4.86669, 6.99485", \
            "1.17043, 1.60001, 2.02738, 2.45318, 3.73094, 5.00855, 7.13663" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.846578, 1.6676, 2.49334, 3.31919, 5.7995, 8.27932, 12.4133", \
            "0.847393, 1.66764, 2.49325, 3.31918, 5.79953, 8.27929, 12.4134", \
            "0.847842, 1.66786, 2.49325, 3.31917, 5.79961, 8.27935, 12.4134", \
            "0.848383, 1.66783, 2.49327, 3.31925, 5.7997, 8.2794, 12.4146", \
            "0.848166, 1.66719, 2.493, 3.31933, 5.79979, 8.27954, 12.4137", \
            "0.84675, 1.66693, 2.49345, 3.31925, 5.79978, 8.27969, 12.4158", \
            "0.84405, 1.66717, 2.49323, 3.31962, 5.8004, 8.27961, 12.4166" \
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
            "1.23185, 1.66828, 2.10071, 2.53226, 3.82465, 5.11625, 7.26875", \
            "1.24427, 1.68074, 2.11317, 2.54461, 3.83713, 5.12869, 7.28124", \
            "1.25152, 1.68797, 2.12055, 2.55179, 3.84427, 5.13595, 7.28842", \
            "1.26289, 1.69938, 2.13177, 2.56331, 3.85569, 5.14727, 7.29985", \
            "1.27549, 1.71196, 2.1444, 2.57592, 3.86825, 5.16001, 7.31244", \
            "1.28789, 1.72437, 2.15684, 2.58823, 3.88072, 5.17242, 7.32492", \
            "1.29513, 1.73157, 2.16421, 2.59547, 3.88787, 5.17968, 7.33204" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.941714, 1.82186, 2.71248, 3.60421, 6.2829, 8.96302, 13.4304", \
            "0.941319, 1.82094, 2.71234, 3.60377, 6.28289, 8.96307, 13.4305", \
            "0.940759, 1.82148, 2.71197, 3.6036, 6.28306, 8.96295, 13.4304", \
            "0.942163, 1.82106, 2.71246, 3.60423, 6.28295, 8.96314, 13.4305", \
            "0.941099, 1.82261, 2.7125, 3.60448, 6.28304, 8.96318, 13.4301", \
            "0.941774, 1.82208, 2.71156, 3.60443, 6.28298, 8.963, 13.4307", \
            "0.941237, 1.82109, 2.71129, 3.60412, 6.28318, 8.96353, 13.4302" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.821911, 1.25305, 1.68036, 2.10671, 3.38464, 4.66195, 6.79048", \
            "0.833553, 1.26467, 1.69185, 2.11843, 3.39628, 4.67361, 6.8022", \
            "0.839389, 1.27055, 1.69779, 2.1243, 3.40216, 4.67948, 6.80804", \
            "0.847364, 1.27859, 1.70603, 2.13231, 3.41033, 4.68763, 6.81624", \
            "0.855685, 1.28671, 1.71406, 2.1407, 3.41857, 4.69595, 6.8246", \
            "0.86081, 1.29175, 1.71912, 2.14567, 3.42364, 4.70103, 6.82968", \
            "0.855011, 1.28591, 1.71351, 2.13987, 3.41797, 4.69536, 6.82396" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.843749, 1.66756, 2.49325, 3.31918, 5.79893, 8.27813, 12.4109", \
            "0.843885, 1.66755, 2.49324, 3.31918, 5.79895, 8.27814, 12.4109", \
            "0.843074, 1.66756, 2.49331, 3.31917, 5.79894, 8.27813, 12.411", \
            "0.842763, 1.66757, 2.49324, 3.31918, 5.79893, 8.27817, 12.4109", \
            "0.84278, 1.66701, 2.49311, 3.31912, 5.79894, 8.27826, 12.4109", \
            "0.842941, 1.66659, 2.49269, 3.31893, 5.79891, 8.27827, 12.4115", \
            "0.843439, 1.66701, 2.493, 3.3189, 5.79897, 8.27848, 12.412" \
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
            "0.716118, 0.716118, 0.716118, 0.716118, 0.716118, 0.716118, 0.716118", \
            "0.734583, 0.734583, 0.734583, 0.734583, 0.734583, 0.734583, 0.734583", \
            "0.745743, 0.745743, 0.745743, 0.745743, 0.745743, 0.745743, 0.745743", \
            "0.764933, 0.764933, 0.764933, 0.764933, 0.764933, 0.764933, 0.764933", \
            "0.794507, 0.794507, 0.794507, 0.794507, 0.794507, 0.794507, 0.794507", \
            "0.841521, 0.841521, 0.841521, 0.841521, 0.841521, 0.841521, 0.841521", \
            "0.920431, 0.920431, 0.920431, 0.920431, 0.920431, 0.920431, 0.920431" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.165835, 0.165835, 0.165835, 0.165835, 0.165835, 0.165835, 0.165835", \
            "0.165789, 0.165789, 0.165789, 0.165789, 0.165789, 0.165789, 0.165789", \
            "0.165166, 0.165166, 0.165166, 0.165166, 0.165166, 0.165166, 0.165166", \
            "0.166005, 0.166005, 0.166005, 0.166005, 0.166005, 0.166005, 0.166005", \
            "0.16387, 0.16387, 0.16387, 0.16387, 0.16387, 0.16387, 0.16387", \
            "0.164121, 0.164121, 0.164121, 0.164121, 0.164121, 0.164121, 0.164121", \
            "0.163636, 0.163636, 0.163636, 0.163636, 0.163636, 0.163636, 0.163636" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.546932, 0.546932, 0.546932, 0.546932, 0.546932, 0.546932, 0.546932", \
            "0.56986, 0.56986, 0.56986, 0.56986, 0.56986, 0.56986, 0.56986", \
            "0.584493, 0.584493, 0.584493, 0.584493, 0.584493, 0.584493, 0.584493", \
            "0.611377, 0.611377, 0.611377, 0.611377, 0.611377, 0.611377, 0.611377", \
            "0.650866, 0.650866, 0.650866, 0.650866, 0.650866, 0.650866, 0.650866", \
            "0.71609, 0.71609, 0.71609, 0.71609, 0.71609, 0.71609, 0.71609", \
            "0.823184, 0.823184, 0.823184, 0.823184, 0.823184, 0.823184, 0.823184" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.166142, 0.166142, 0.166142, 0.166142, 0.166142, 0.166142, 0.166142", \
            "0.166118, 0.166118, 0.166118, 0.166118, 0.166118, 0.166118, 0.166118", \
            "0.16587, 0.16587, 0.16587, 0.16587, 0.16587, 0.16587, 0.16587", \
            "0.165901, 0.165901, 0.165901, 0.165901, 0.165901, 0.165901, 0.165901", \
            "0.165779, 0.165779, 0.165779, 0.165779, 0.165779, 0.165779, 0.165779", \
            "0.166054, 0.166054, 0.166054, 0.166054, 0.166054, 0.166054, 0.166054", \
            "0.166264, 0.166264, 0.166264, 0.166264, 0.166264, 0.166264, 0.166264" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : average;
          index_1 ("1.12826, 1.52826, 2.08826, 2.87226, 3.96986, 5.5065, 7.65779, 10.6696, 14.8861");
          values ("0.603173, 0.452105, 0.334643, 0.25983, 0.187748, 0.13538, 0.0974076, 0.0699569, 0.0501708");
        }
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.12826, 1.52826, 2.08826, 2.87226, 3.96986, 5.5065, 7.65779, 10.6696, 14.8861");
          values ("0.905779, 0.650445, 0.46664, 0.334476, 0.239562, 0.171471, 0.122669, 0.0877208, 0.0627108");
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
            "0.0663046, 0.0799984, 0.104751, 0.128317, 0.151682, 0.174828", \
            "0.0558613, 0.0697686, 0.0948379, 0.119117, 0.143087, 0.166882", \
            "0.0388132, 0.0531105, 0.0781934, 0.102277, 0.126116, 0.149841", \
            "0.0181537, 0.0327983, 0.0580798, 0.0820946, 0.105811, 0.12951", \
            "-0.0049456, 0.0100471, 0.0356057, 0.0595266, 0.0832297, 0.106704", \
            "-0.0695283, -0.0535634, -0.0272424, -0.00335915, 0.0201821, 0.0435011", \
            "-0.140387, -0.123617, -0.096577, -0.0723599, -0.0488966, -0.0256927", \
            "-0.215397, -0.19784, -0.16998, -0.145499, -0.122004, -0.0988632", \
            "-0.293426, -0.275175, -0.246505, -0.221623, -0.198158, -0.17498", \
            "-0.455815, -0.436393, -0.406189, -0.38063, -0.35687, -0.333689", \
            "-0.768596, -0.747518, -0.714435, -0.687322, -0.662902, -0.63958" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0447096, 0.068951, 0.118171, 0.167782, 0.218456, 0.269222", \
            "0.0485603, 0.0724194, 0.121757, 0.171552, 0.22185, 0.272481", \
            "0.0524246, 0.0755919, 0.123709, 0.174061, 0.224243, 0.274477", \
            "0.0556327, 0.0784065, 0.125856, 0.175722, 0.225398, 0.275373", \
            "0.0590542, 0.0814714, 0.12799, 0.177101, 0.226548, 0.27684", \
            "0.0666888, 0.089234, 0.134694, 0.181292, 0.230324, 0.280569", \
            "0.073757, 0.0959322, 0.13959, 0.185712, 0.233818, 0.283051", \
            "0.0800782, 0.102776, 0.146055, 0.19123, 0.237369, 0.285438", \
            "0.0861152, 0.108689, 0.150778, 0.195291, 0.241236, 0.289446", \
            "0.0978188, 0.120581, 0.162435, 0.20534, 0.24987, 0.295834", \
            "0.116104, 0.139436, 0.181451, 0.222865, 0.26593, 0.309652" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.265363, 0.282632, 0.310294, 0.333664, 0.354958, 0.375262", \
            "0.31743, 0.334738, 0.362426, 0.385664, 0.406991, 0.427243", \
            "0.374519, 0.391904, 0.419498, 0.442747, 0.464069, 0.484361", \
            "0.433478, 0.450747, 0.47833, 0.501543, 0.522812, 0.543103", \
            "0.492974, 0.510242, 0.537873, 0.561103, 0.582422, 0.60267", \
            "0.643442, 0.660646, 0.688206, 0.711405, 0.732701, 0.752967", \
            "0.794144, 0.811235, 0.838644, 0.861857, 0.883127, 0.903283", \
            "0.942412, 0.959741, 0.9873, 1.01054, 1.03184, 1.05207", \
            "1.08593, 1.10421, 1.13306, 1.15663, 1.1782, 1.1984", \
            "1.36453, 1.38377, 1.41399, 1.43919, 1.46162, 1.48282", \
            "1.85498, 1.87563, 1.90822, 1.93529, 1.95904, 1.98074" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0774323, 0.0955156, 0.12887, 0.160969, 0.193172, 0.225586", \
            "0.0772226, 0.0954328, 0.1286, 0.160928, 0.192677, 0.225646", \
            "0.0771087, 0.095312, 0.128582, 0.160864, 0.193066, 0.225202", \
            "0.076975, 0.0949775, 0.128548, 0.160883, 0.19315, 0.225511", \
            "0.0770839, 0.0951706, 0.128529, 0.160549, 0.193087, 0.225628", \
            "0.0769785, 0.0952908, 0.128592, 0.160798, 0.193273, 0.22542", \
            "0.0800527, 0.0974021, 0.129975, 0.161857, 0.194311, 0.225964", \
            "0.087876, 0.104335, 0.135868, 0.167143, 0.197917, 0.229638", \
            "0.0965071, 0.112993, 0.143307, 0.173906, 0.204353, 0.235172", \
            "0.111692, 0.128157, 0.159021, 0.188143, 0.217418, 0.247628", \
            "0.136853, 0.153309, 0.183342, 0.212394, 0.241172, 0.270512" \
          );
        }
      }
    }
  }
}
