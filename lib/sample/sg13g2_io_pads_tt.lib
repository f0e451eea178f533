/* sg13g2_io_pads_tt: output, three-state and bidirectional pads of the
   IHP SG13G2 I/O library at corner tt.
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

library (sg13g2_io_pads_tt) {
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
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt;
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
  lu_table_template (timing_sg13g2_IOPadOut4mA) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10, 15");
  }
  lu_table_template (timing_sg13g2_IOPadTriOut16mA) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
  }
  lu_table_template (timing_sg13g2_IOPadInOut30mA) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
  }
  lu_table_template (input_sg13g2_IOPadInOut30mA) {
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
      "0, 0.000704504, 0.00138772, 0.00226775, 0.00380781, 0.00532336, 0.00692335, 0.00873151, 0.0110837, 0.0128792, 0.0143553, 0.0156394, 0.0172593, 0.0188709, 0.0222678, 0.0275603, 0.0321507, 0.0364743, 0.0421377, 0.0479392, 0.0647548", \
      "0, 0.00352252, 0.00693858, 0.0113388, 0.019039, 0.0266168, 0.0346167, 0.0436575, 0.0554186, 0.0643958, 0.0717767, 0.0781969, 0.0862965, 0.0943543, 0.111339, 0.137801, 0.160754, 0.182372, 0.210688, 0.239696, 0.323774", \
      "0, 0.00598828, 0.0117956, 0.0192759, 0.0323664, 0.0452486, 0.0588484, 0.0742178, 0.0942117, 0.109473, 0.12202, 0.132935, 0.146704, 0.160402, 0.189276, 0.234262, 0.273281, 0.310032, 0.35817, 0.407483, 0.550416", \
      "0, 0.0116243, 0.0228973, 0.0374179, 0.0628288, 0.0878355, 0.114235, 0.14407, 0.182882, 0.212506, 0.236863, 0.25805, 0.284778, 0.311369, 0.367418, 0.454744, 0.530487, 0.601826, 0.695272, 0.790996, 1.06845", \
      "0, 0.0225441, 0.0444069, 0.072568, 0.12185, 0.170348, 0.221547, 0.279408, 0.354679, 0.412133, 0.459371, 0.50046, 0.552298, 0.603868, 0.712568, 0.881928, 1.02882, 1.16718, 1.34841, 1.53405, 2.07215", \
      "0, 0.0443838, 0.0874261, 0.142868, 0.239892, 0.335372, 0.436171, 0.550085, 0.698275, 0.811386, 0.904387, 0.985281, 1.08734, 1.18886, 1.40287, 1.7363, 2.0255, 2.29788, 2.65467, 3.02017, 4.07955", \
      "0, 0.088063, 0.173464, 0.283469, 0.475976, 0.66542, 0.865418, 1.09144, 1.38547, 1.60989, 1.79442, 1.95492, 2.15741, 2.35886, 2.78347, 3.44503, 4.01884, 4.55929, 5.26721, 5.9924, 8.09435" \
    );
  }
  normalized_driver_waveform (driver_waveform) {
    driver_waveform_name : "core_fall";
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
    values ( \
      "0, 0.000812628, 0.00163567, 0.00269399, 0.00449252, 0.0062008, 0.00795208, 0.00983115, 0.0121377, 0.0136271, 0.0152867, 0.0167847, 0.0182716, 0.0197148, 0.022694, 0.0269939, 0.0301795, 0.0327858, 0.0378076, 0.0722185, 0.0833021", \
      "0, 0.00406314, 0.00817835, 0.0134699, 0.0224626, 0.031004, 0.0397604, 0.0491558, 0.0606884, 0.0681356, 0.0764336, 0.0839235, 0.0913578, 0.0985742, 0.11347, 0.134969, 0.150897, 0.163929, 0.189038, 0.361092, 0.416511", \
      "0, 0.00690734, 0.0139032, 0.0228989, 0.0381864, 0.0527068, 0.0675927, 0.0835648, 0.10317, 0.11583, 0.129937, 0.14267, 0.155308, 0.167576, 0.192899, 0.229448, 0.256526, 0.278679, 0.321365, 0.613857, 0.708068", \
      "0, 0.0134084, 0.0269886, 0.0444508, 0.0741266, 0.102313, 0.131209, 0.162214, 0.200272, 0.224847, 0.252231, 0.276947, 0.301481, 0.325295, 0.374451, 0.445399, 0.497962, 0.540965, 0.623825, 1.19161, 1.37448", \
      "0, 0.0260041, 0.0523414, 0.0862076, 0.143761, 0.198426, 0.254467, 0.314597, 0.388406, 0.436068, 0.489175, 0.53711, 0.58469, 0.630875, 0.726208, 0.863804, 0.965744, 1.04915, 1.20984, 2.31099, 2.66567", \
      "0, 0.0511956, 0.103047, 0.169721, 0.283029, 0.39065, 0.500981, 0.619363, 0.764674, 0.858508, 0.963063, 1.05744, 1.15111, 1.24204, 1.42972, 1.70061, 1.90131, 2.0655, 2.38188, 4.54977, 5.24803", \
      "0, 0.101579, 0.204459, 0.336748, 0.561565, 0.7751, 0.994011, 1.22889, 1.51721, 1.70339, 1.91084, 2.09809, 2.28394, 2.46436, 2.83675, 3.37423, 3.77244, 4.09822, 4.72595, 9.02731, 10.4128" \
    );
  }
  em_lut_template (em_sg13g2_IOPadOut4mA) {
    variable_1 : total_output_net_capacitance;
    index_1 ("1, 1.4, 1.96, 2.744, 3.8416, 5.37824, 7.52954, 10.5414, 14.7579");
  }
  em_lut_template (em_sg13g2_IOPadTriOut16mA) {
    variable_1 : total_output_net_capacitance;
    index_1 ("1.15979, 1.55979, 2.11979, 2.90379, 4.00139, 5.53803, 7.68933, 10.7011, 14.9177, 20.8208, 29.0853, 40.6554");
  }
  em_lut_template (em_sg13g2_IOPadInOut30mA) {
    variable_1 : total_output_net_capacitance;
    index_1 ("1.23605, 1.63605, 2.19605, 2.98005, 4.07765, 5.61429, 7.76559, 10.7774, 14.9939, 20.8971, 29.1615");
  }
  cell (sg13g2_IOPadOut4mA) {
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
      capacitance : 0.0403451;
      rise_capacitance : 0.0403392;
      fall_capacitance : 0.040351;
      max_transition : 2.5;
      driver_waveform_rise : "core_rise";
      driver_waveform_fall : "core_fall";
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      output_voltage : pad;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0;
      max_capacitance : 14.4627;
      max_transition : 13.2946;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.32156, 1.75805, 2.19072, 2.62216, 3.91488, 5.20688, 7.35962", \
            "1.3795, 1.81598, 2.24861, 2.68003, 3.97285, 5.26478, 7.4174", \
            "1.43107, 1.86753, 2.30025, 2.73164, 4.02434, 5.31644, 7.46932", \
            "1.54415, 1.9805, 2.41305, 2.84476, 4.13748, 5.42957, 7.58221", \
            "1.74971, 2.18662, 2.61913, 3.05064, 4.34349, 5.63544, 7.78819", \
            "2.13129, 2.5679, 3.00067, 3.43263, 4.72523, 6.0168, 8.17009", \
            "2.83557, 3.27225, 3.70517, 4.13644, 5.42951, 6.72176, 8.87431" \
          );
        }
        rise_transition (timing_sg13g2_IOPadOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.03356, 1.91923, 2.81067, 3.70237, 6.3823, 9.06144, 13.5296", \
            "1.03472, 1.91922, 2.81067, 3.70241, 6.38242, 9.063, 13.5311", \
            "1.0344, 1.91934, 2.81064, 3.70271, 6.38228, 9.06159, 13.531", \
            "1.03325, 1.91958, 2.81005, 3.70227, 6.3824, 9.06171, 13.5307", \
            "1.03575, 1.92032, 2.80952, 3.70312, 6.383, 9.06311, 13.5295", \
            "1.03511, 1.92174, 2.81157, 3.70403, 6.38324, 9.0642, 13.532", \
            "1.03266, 1.92437, 2.81434, 3.70523, 6.38334, 9.06284, 13.5333" \
          );
        }
        cell_fall (timing_sg13g2_IOPadOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.14362, 1.5687, 1.99364, 2.4186, 3.69492, 4.97153, 7.09974", \
            "1.16055, 1.58559, 2.01051, 2.4355, 3.71192, 4.98857, 7.11665", \
            "1.16795, 1.59276, 2.01788, 2.44292, 3.71932, 4.99585, 7.12405", \
            "1.17972, 1.60462, 2.0295, 2.45479, 3.73107, 5.00771, 7.13589", \
            "1.19396, 1.61881, 2.04368, 2.4689, 3.74534, 5.02197, 7.15001", \
            "1.22121, 1.64598, 2.07117, 2.49631, 3.77274, 5.04934, 7.17746", \
            "1.28127, 1.70596, 2.13114, 2.55612, 3.83257, 5.10973, 7.23796" \
          );
        }
        fall_transition (timing_sg13g2_IOPadOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.947164, 1.76156, 2.58618, 3.41091, 5.89119, 8.36995, 12.5035", \
            "0.946777, 1.76145, 2.58589, 3.4111, 5.8913, 8.37133, 12.5048", \
            "0.943442, 1.76226, 2.58572, 3.41163, 5.89085, 8.3708, 12.5037", \
            "0.944469, 1.7616, 2.58594, 3.41174, 5.89163, 8.37168, 12.5048", \
            "0.945318, 1.76183, 2.58543, 3.41208, 5.89177, 8.37077, 12.5038", \
            "0.942638, 1.76291, 2.58776, 3.41416, 5.89091, 8.3721, 12.5071", \
            "0.943275, 1.76153, 2.58678, 3.41377, 5.89275, 8.37585, 12.5059" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadOut4mA) {
          current_type : average;
          index_1 ("1, 1.4, 1.96, 2.744, 3.8416, 5.37824, 7.52954, 10.5414, 14.7579");
          values ("0.609115, 0.455842, 0.336869, 0.258456, 0.187353, 0.135284, 0.0973944, 0.0699633, 0.0501786");
        }
        em_max_toggle_rate (em_sg13g2_IOPadOut4mA) {
          current_type : rms;
          index_1 ("1, 1.4, 1.96, 2.744, 3.8416, 5.37824, 7.52954, 10.5414, 14.7579");
          values ("0.928659, 0.662273, 0.472721, 0.337595, 0.241158, 0.172285, 0.123084, 0.0879323, 0.0628186");
        }
      }
    }
  }
  cell (sg13g2_IOPadTriOut16mA) {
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
      capacitance : 0.0332998;
      rise_capacitance : 0.0334132;
      fall_capacitance : 0.0331863;
      max_transition : 2.5;
      driver_waveform_rise : "core_rise";
      driver_waveform_fall : "core_fall";
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0270487;
      rise_capacitance : 0.0266058;
      fall_capacitance : 0.0274916;
      max_transition : 2.5;
      driver_waveform_rise : "core_rise";
      driver_waveform_fall : "core_fall";
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      three_state : "!c2p_en";
      output_voltage : pad;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.159793;
      rise_capacitance : 0.159791;
      fall_capacitance : 0.159796;
      max_capacitance : 29.2376;
      max_transition : 6.73162;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "1.3542, 1.52054, 1.655, 1.77718, 2.11611, 2.44366, 2.98461, 3.79348, 5.00545", \
            "1.37559, 1.54183, 1.67634, 1.79838, 2.13746, 2.46505, 3.00585, 3.81468, 5.0267", \
            "1.38898, 1.55509, 1.68952, 1.81165, 2.15077, 2.47834, 3.01906, 3.82777, 5.03983", \
            "1.41228, 1.57843, 1.71285, 1.83488, 2.17379, 2.50137, 3.04217, 3.85125, 5.06328", \
            "1.43925, 1.60542, 1.73991, 1.86151, 2.20067, 2.52838, 3.06946, 3.87822, 5.09036", \
            "1.46946, 1.63544, 1.76979, 1.89135, 2.23063, 2.55805, 3.09936, 3.90852, 5.12022", \
            "1.50486, 1.67123, 1.80511, 1.92716, 2.2666, 2.59467, 3.13547, 3.94454, 5.15601" \
          );
        }
        rise_transition (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "0.437243, 0.652314, 0.859239, 1.06734, 1.69902, 2.3462, 3.44198, 5.10215, 7.60795", \
            "0.436276, 0.652106, 0.861112, 1.06732, 1.69908, 2.3465, 3.44197, 5.10211, 7.60921", \
            "0.436518, 0.652238, 0.857949, 1.06727, 1.69966, 2.34634, 3.44177, 5.10225, 7.60927", \
            "0.436838, 0.654099, 0.859893, 1.06732, 1.6987, 2.34575, 3.44141, 5.10255, 7.60882", \
            "0.436119, 0.653394, 0.860558, 1.06617, 1.69799, 2.34616, 3.4423, 5.10267, 7.60973", \
            "0.436561, 0.652554, 0.861072, 1.06344, 1.69895, 2.34792, 3.4425, 5.10439, 7.60941", \
            "0.43688, 0.653054, 0.860581, 1.06613, 1.69861, 2.34915, 3.44411, 5.10208, 7.60981" \
          );
        }
        cell_fall (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "1.18029, 1.30485, 1.41573, 1.51995, 1.8204, 2.12389, 2.63967, 3.42407, 4.61029", \
            "1.20632, 1.33088, 1.44183, 1.54602, 1.84629, 2.14938, 2.66472, 3.44878, 4.63457", \
            "1.2255, 1.35031, 1.46127, 1.56532, 1.86549, 2.16836, 2.68346, 3.46734, 4.6529", \
            "1.26306, 1.38815, 1.49906, 1.60302, 1.90258, 2.20508, 2.72, 3.5036, 4.68895", \
            "1.31825, 1.44292, 1.55377, 1.65774, 1.9575, 2.2599, 2.77446, 3.5581, 4.74344", \
            "1.39866, 1.52306, 1.63416, 1.73809, 2.0374, 2.33982, 2.85473, 3.63826, 4.82351", \
            "1.52551, 1.65035, 1.76115, 1.86558, 2.16617, 2.46971, 2.98531, 3.76987, 4.95615" \
          );
        }
        fall_transition (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "0.525361, 0.67792, 0.841427, 1.01614, 1.58049, 2.1681, 3.17138, 4.69846, 7.01339", \
            "0.529878, 0.682542, 0.844539, 1.01972, 1.58278, 2.16983, 3.17239, 4.69908, 7.01286", \
            "0.531825, 0.684745, 0.846929, 1.02045, 1.58321, 2.1707, 3.17286, 4.69835, 7.01386", \
            "0.533939, 0.686284, 0.848907, 1.02373, 1.5855, 2.17255, 3.17392, 4.69981, 7.01396", \
            "0.537233, 0.688106, 0.850502, 1.02415, 1.58668, 2.17246, 3.17402, 4.70102, 7.014", \
            "0.535171, 0.68799, 0.847863, 1.02299, 1.58416, 2.1744, 3.17412, 4.70145, 7.01354", \
            "0.522968, 0.677733, 0.841242, 1.0166, 1.58331, 2.17059, 3.17555, 4.70408, 7.01601" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "1.34259, 1.51038, 1.64519, 1.76722, 2.10546, 2.43245, 2.97282, 3.78106, 4.99245", \
            "1.36387, 1.5315, 1.66607, 1.78822, 2.12649, 2.45368, 2.99392, 3.80218, 5.01358", \
            "1.37689, 1.5445, 1.6793, 1.8013, 2.13957, 2.46663, 3.00696, 3.81517, 5.02656", \
            "1.39954, 1.56704, 1.70179, 1.82383, 2.16208, 2.48893, 3.02939, 3.83772, 5.04909", \
            "1.42579, 1.5935, 1.72804, 1.84997, 2.18839, 2.51536, 3.05576, 3.86406, 5.07545", \
            "1.45709, 1.6241, 1.75881, 1.88025, 2.21867, 2.54589, 3.08645, 3.89483, 5.10628", \
            "1.49467, 1.66244, 1.79627, 1.91805, 2.25655, 2.58383, 3.12416, 3.9326, 5.14406" \
          );
        }
        rise_transition (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "0.450963, 0.664888, 0.870064, 1.07493, 1.70471, 2.34924, 3.4438, 5.10263, 7.60773", \
            "0.451178, 0.664386, 0.86635, 1.07431, 1.70377, 2.34977, 3.44362, 5.10266, 7.60769", \
            "0.451063, 0.664406, 0.870589, 1.07497, 1.70471, 2.34956, 3.44387, 5.10272, 7.60798", \
            "0.450854, 0.664334, 0.870415, 1.07211, 1.70357, 2.34908, 3.44268, 5.10211, 7.60802", \
            "0.451281, 0.662438, 0.869826, 1.07427, 1.70433, 2.34861, 3.44281, 5.10305, 7.60792", \
            "0.450784, 0.661863, 0.8698, 1.07028, 1.70081, 2.3486, 3.44242, 5.10287, 7.60833", \
            "0.450464, 0.663671, 0.86883, 1.07296, 1.70287, 2.34897, 3.44319, 5.10238, 7.60861" \
          );
        }
        cell_fall (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "1.01991, 1.15674, 1.27488, 1.38685, 1.71135, 2.03232, 2.56517, 3.36373, 4.5611", \
            "1.03919, 1.17602, 1.29417, 1.40613, 1.73076, 2.05162, 2.58448, 3.38304, 4.58048", \
            "1.05117, 1.18786, 1.30613, 1.41789, 1.74255, 2.06329, 2.59631, 3.39482, 4.59229", \
            "1.06823, 1.20503, 1.32325, 1.435, 1.75975, 2.08038, 2.61349, 3.41199, 4.60942", \
            "1.08796, 1.22407, 1.34218, 1.45422, 1.77893, 2.09965, 2.63277, 3.43133, 4.62878", \
            "1.11459, 1.25035, 1.36886, 1.48078, 1.8054, 2.12609, 2.65915, 3.45784, 4.65534", \
            "1.14243, 1.27875, 1.39691, 1.50902, 1.83373, 2.15459, 2.68741, 3.48602, 4.68352" \
          );
        }
        fall_transition (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "0.330041, 0.52681, 0.719995, 0.916512, 1.51416, 2.1214, 3.14398, 4.68735, 7.00989", \
            "0.329775, 0.526782, 0.720258, 0.915913, 1.51601, 2.12124, 3.14396, 4.68739, 7.01013", \
            "0.330041, 0.526693, 0.720785, 0.917239, 1.51505, 2.1225, 3.14321, 4.68792, 7.00981", \
            "0.329369, 0.526673, 0.719479, 0.91655, 1.51536, 2.12243, 3.14386, 4.68765, 7.00998", \
            "0.328563, 0.525385, 0.720084, 0.916161, 1.51545, 2.12206, 3.14442, 4.68804, 7.01", \
            "0.328962, 0.524697, 0.717452, 0.914604, 1.5131, 2.12136, 3.14379, 4.68775, 7.01034", \
            "0.328422, 0.524231, 0.719048, 0.915058, 1.51501, 2.12008, 3.1434, 4.68735, 7.01105" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        /* With the pad held 10% of iovdd from its rail by a source: delay from c2p_en's 50% to the driver's current falling to 10% of its value before the edge, transition the current's fall from 90% to 10%. */
        cell_rise (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "1.04368, 1.04368, 1.04368, 1.04368, 1.04368, 1.04368, 1.04368, 1.04368, 1.04368", \
            "1.06968, 1.06968, 1.06968, 1.06968, 1.06968, 1.06968, 1.06968, 1.06968, 1.06968", \
            "1.08579, 1.08579, 1.08579, 1.08579, 1.08579, 1.08579, 1.08579, 1.08579, 1.08579", \
            "1.11258, 1.11258, 1.11258, 1.11258, 1.11258, 1.11258, 1.11258, 1.11258, 1.11258", \
            "1.14796, 1.14796, 1.14796, 1.14796, 1.14796, 1.14796, 1.14796, 1.14796, 1.14796", \
            "1.19947, 1.19947, 1.19947, 1.19947, 1.19947, 1.19947, 1.19947, 1.19947, 1.19947", \
            "1.27806, 1.27806, 1.27806, 1.27806, 1.27806, 1.27806, 1.27806, 1.27806, 1.27806" \
          );
        }
        rise_transition (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "0.309804, 0.309804, 0.309804, 0.309804, 0.309804, 0.309804, 0.309804, 0.309804, 0.309804", \
            "0.310211, 0.310211, 0.310211, 0.310211, 0.310211, 0.310211, 0.310211, 0.310211, 0.310211", \
            "0.309801, 0.309801, 0.309801, 0.309801, 0.309801, 0.309801, 0.309801, 0.309801, 0.309801", \
            "0.310366, 0.310366, 0.310366, 0.310366, 0.310366, 0.310366, 0.310366, 0.310366, 0.310366", \
            "0.30904, 0.30904, 0.30904, 0.30904, 0.30904, 0.30904, 0.30904, 0.30904, 0.30904", \
            "0.307853, 0.307853, 0.307853, 0.307853, 0.307853, 0.307853, 0.307853, 0.307853, 0.307853", \
            "0.309265, 0.309265, 0.309265, 0.309265, 0.309265, 0.309265, 0.309265, 0.309265, 0.309265" \
          );
        }
        cell_fall (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "1.53901, 1.53901, 1.53901, 1.53901, 1.53901, 1.53901, 1.53901, 1.53901, 1.53901", \
            "1.56536, 1.56536, 1.56536, 1.56536, 1.56536, 1.56536, 1.56536, 1.56536, 1.56536", \
            "1.58426, 1.58426, 1.58426, 1.58426, 1.58426, 1.58426, 1.58426, 1.58426, 1.58426", \
            "1.62506, 1.62506, 1.62506, 1.62506, 1.62506, 1.62506, 1.62506, 1.62506, 1.62506", \
            "1.67706, 1.67706, 1.67706, 1.67706, 1.67706, 1.67706, 1.67706, 1.67706, 1.67706", \
            "1.74632, 1.74632, 1.74632, 1.74632, 1.74632, 1.74632, 1.74632, 1.74632, 1.74632", \
            "1.86082, 1.86082, 1.86082, 1.86082, 1.86082, 1.86082, 1.86082, 1.86082, 1.86082" \
          );
        }
        fall_transition (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "0.737064, 0.737064, 0.737064, 0.737064, 0.737064, 0.737064, 0.737064, 0.737064, 0.737064", \
            "0.733734, 0.733734, 0.733734, 0.733734, 0.733734, 0.733734, 0.733734, 0.733734, 0.733734", \
            "0.732408, 0.732408, 0.732408, 0.732408, 0.732408, 0.732408, 0.732408, 0.732408, 0.732408", \
            "0.735511, 0.735511, 0.735511, 0.735511, 0.735511, 0.735511, 0.735511, 0.735511, 0.735511", \
            "0.736271, 0.736271, 0.736271, 0.736271, 0.736271, 0.736271, 0.736271, 0.736271, 0.736271", \
            "0.732994, 0.732994, 0.732994, 0.732994, 0.732994, 0.732994, 0.732994, 0.732994, 0.732994", \
            "0.732756, 0.732756, 0.732756, 0.732756, 0.732756, 0.732756, 0.732756, 0.732756, 0.732756" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadTriOut16mA) {
          current_type : average;
          index_1 ("1.15979, 1.55979, 2.11979, 2.90379, 4.00139, 5.53803, 7.68933, 10.7011, 14.9177, 20.8208, 29.0853, 40.6554");
          values ("1.28033, 1.11638, 0.940591, 0.765341, 0.602905, 0.462099, 0.346673, 0.256001, 0.18695, 0.141822, 0.102029, 0.0732253");
        }
        em_max_toggle_rate (em_sg13g2_IOPadTriOut16mA) {
          current_type : rms;
          index_1 ("1.15979, 1.55979, 2.11979, 2.90379, 4.00139, 5.53803, 7.68933, 10.7011, 14.9177, 20.8208, 29.0853, 40.6554");
          values ("8.08106, 4.9711, 3.09142, 1.95746, 1.26749, 0.839324, 0.566687, 0.388552, 0.269552, 0.18861, 0.132795, 0.0939012");
        }
      }
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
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
      capacitance : 0.0332997;
      rise_capacitance : 0.0334132;
      fall_capacitance : 0.0331861;
      max_transition : 2.5;
      driver_waveform_rise : "core_rise";
      driver_waveform_fall : "core_fall";
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0270487;
      rise_capacitance : 0.0266058;
      fall_capacitance : 0.0274917;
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
      capacitance : 0.236053;
      rise_capacitance : 0.236026;
      fall_capacitance : 0.23608;
      max_capacitance : 22.0958;
      max_transition : 2.92829;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "1.53777, 1.69527, 1.81552, 1.91712, 2.16765, 2.37983, 2.6999, 3.15064", \
            "1.55945, 1.71679, 1.8369, 1.93847, 2.18892, 2.40114, 2.72115, 3.17188", \
            "1.57294, 1.73016, 1.85026, 1.95179, 2.2022, 2.41441, 2.73444, 3.18501", \
            "1.59617, 1.75339, 1.87353, 1.97506, 2.22539, 2.43756, 2.75757, 3.20829", \
            "1.62317, 1.78043, 1.90052, 2.00206, 2.25239, 2.46459, 2.78461, 3.23539", \
            "1.65338, 1.81061, 1.93072, 2.03224, 2.28263, 2.49481, 2.81476, 3.26528", \
            "1.68821, 1.84583, 1.96609, 2.06772, 2.31824, 2.53044, 2.85048, 3.30103" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "0.412813, 0.589005, 0.728701, 0.853264, 1.19272, 1.52345, 2.07785, 2.9234", \
            "0.411833, 0.589216, 0.728785, 0.852185, 1.19547, 1.52376, 2.07781, 2.92342", \
            "0.411576, 0.588313, 0.728567, 0.852399, 1.19537, 1.52388, 2.07788, 2.92301", \
            "0.411416, 0.588463, 0.728624, 0.853241, 1.19532, 1.5237, 2.07768, 2.92337", \
            "0.41196, 0.588439, 0.728514, 0.853324, 1.19385, 1.52357, 2.07785, 2.92311", \
            "0.412239, 0.589002, 0.728892, 0.851391, 1.19462, 1.52427, 2.07856, 2.92177", \
            "0.413291, 0.589738, 0.72916, 0.853284, 1.19248, 1.52829, 2.07722, 2.92326" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "1.44405, 1.53053, 1.60782, 1.67937, 1.87428, 2.05116, 2.3258, 2.7201", \
            "1.47026, 1.55667, 1.63407, 1.70568, 1.90073, 2.07765, 2.35196, 2.74619", \
            "1.49002, 1.5762, 1.65361, 1.72548, 1.91999, 2.09701, 2.37137, 2.76547", \
            "1.52773, 1.61402, 1.69066, 1.76248, 1.95718, 2.13425, 2.40853, 2.80246", \
            "1.58268, 1.66901, 1.74594, 1.81796, 2.01279, 2.18913, 2.46359, 2.85782", \
            "1.66289, 1.74924, 1.826, 1.89784, 2.09266, 2.2698, 2.54343, 2.93733", \
            "1.79025, 1.87687, 1.95376, 2.02555, 2.21976, 2.39657, 2.6707, 3.06473" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "0.873865, 0.912281, 0.979787, 1.05547, 1.29501, 1.54944, 2.01151, 2.75706", \
            "0.879574, 0.917771, 0.984489, 1.06018, 1.29846, 1.55245, 2.01472, 2.75918", \
            "0.88325, 0.92035, 0.987189, 1.0626, 1.30137, 1.55487, 2.01679, 2.76078", \
            "0.887244, 0.924822, 0.990799, 1.0652, 1.30399, 1.5574, 2.01926, 2.76244", \
            "0.889398, 0.926857, 0.991932, 1.06726, 1.30446, 1.55753, 2.01955, 2.7635", \
            "0.886712, 0.924328, 0.990004, 1.06553, 1.30456, 1.55781, 2.02001, 2.76374", \
            "0.873467, 0.912234, 0.979231, 1.05512, 1.29343, 1.5479, 2.01077, 2.75712" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "1.50657, 1.67551, 1.79948, 1.90277, 2.15506, 2.3678, 2.68828, 3.13939", \
            "1.52769, 1.69663, 1.82061, 1.9239, 2.17618, 2.38892, 2.7094, 3.1605", \
            "1.54072, 1.70965, 1.83363, 1.93692, 2.18922, 2.40194, 2.72244, 3.17338", \
            "1.56316, 1.73206, 1.85602, 1.95932, 2.21161, 2.42438, 2.74484, 3.19588", \
            "1.58962, 1.75852, 1.88248, 1.98577, 2.23802, 2.45066, 2.77085, 3.22172", \
            "1.62092, 1.78984, 1.91379, 2.01709, 2.26932, 2.48194, 2.8022, 3.25256", \
            "1.65846, 1.82733, 1.95128, 2.05456, 2.30678, 2.51951, 2.83981, 3.29072" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "0.456213, 0.617815, 0.748717, 0.869811, 1.20592, 1.53416, 2.08635, 2.92972", \
            "0.456003, 0.617809, 0.748715, 0.869819, 1.20595, 1.53242, 2.08637, 2.9295", \
            "0.456304, 0.617487, 0.748676, 0.869737, 1.2063, 1.53355, 2.08622, 2.92849", \
            "0.455504, 0.617834, 0.748481, 0.871164, 1.20772, 1.53455, 2.08455, 2.92809", \
            "0.455642, 0.616479, 0.750096, 0.869197, 1.20878, 1.53464, 2.08482, 2.92924", \
            "0.455804, 0.617429, 0.748493, 0.870805, 1.20724, 1.53364, 2.08468, 2.92755", \
            "0.45624, 0.617032, 0.749137, 0.871087, 1.20471, 1.53451, 2.08476, 2.92868" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "1.07576, 1.19284, 1.28431, 1.3643, 1.57314, 1.76115, 2.05805, 2.48947", \
            "1.09499, 1.21196, 1.30353, 1.38352, 1.59232, 1.78035, 2.0773, 2.50889", \
            "1.10705, 1.22402, 1.31557, 1.39552, 1.60446, 1.79239, 2.08926, 2.5209", \
            "1.12448, 1.24149, 1.33292, 1.41309, 1.62188, 1.80984, 2.10661, 2.5384", \
            "1.14426, 1.26117, 1.35264, 1.43259, 1.64108, 1.82862, 2.12545, 2.55695", \
            "1.17065, 1.28754, 1.37903, 1.45894, 1.66722, 1.855, 2.1511, 2.5826", \
            "1.19861, 1.3155, 1.40709, 1.48703, 1.6953, 1.88295, 2.17987, 2.61113" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "0.3081, 0.436017, 0.548419, 0.65569, 0.96737, 1.27827, 1.80164, 2.59933", \
            "0.308641, 0.436201, 0.548469, 0.655799, 0.967749, 1.27736, 1.80183, 2.59952", \
            "0.308603, 0.435958, 0.548721, 0.655627, 0.966759, 1.27826, 1.80127, 2.59919", \
            "0.308532, 0.436221, 0.548561, 0.655813, 0.966907, 1.27826, 1.80144, 2.59929", \
            "0.308535, 0.435882, 0.547772, 0.654927, 0.965472, 1.27656, 1.80079, 2.59889", \
            "0.308423, 0.435601, 0.548291, 0.654543, 0.964875, 1.27598, 1.79935, 2.5981", \
            "0.307977, 0.43545, 0.548499, 0.655639, 0.966299, 1.27683, 1.80116, 2.5996" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        /* With the pad held 10% of iovdd from its rail by a source: delay from c2p_en's 50% to the driver's current falling to 10% of its value before the edge, transition the current's fall from 90% to 10%. */
        cell_rise (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "1.27403, 1.27403, 1.27403, 1.27403, 1.27403, 1.27403, 1.27403, 1.27403", \
            "1.30045, 1.30045, 1.30045, 1.30045, 1.30045, 1.30045, 1.30045, 1.30045", \
            "1.31671, 1.31671, 1.31671, 1.31671, 1.31671, 1.31671, 1.31671, 1.31671", \
            "1.34265, 1.34265, 1.34265, 1.34265, 1.34265, 1.34265, 1.34265, 1.34265", \
            "1.37833, 1.37833, 1.37833, 1.37833, 1.37833, 1.37833, 1.37833, 1.37833", \
            "1.4311, 1.4311, 1.4311, 1.4311, 1.4311, 1.4311, 1.4311, 1.4311", \
            "1.50921, 1.50921, 1.50921, 1.50921, 1.50921, 1.50921, 1.50921, 1.50921" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "0.462424, 0.462424, 0.462424, 0.462424, 0.462424, 0.462424, 0.462424, 0.462424", \
            "0.462887, 0.462887, 0.462887, 0.462887, 0.462887, 0.462887, 0.462887, 0.462887", \
            "0.463129, 0.463129, 0.463129, 0.463129, 0.463129, 0.463129, 0.463129, 0.463129", \
            "0.462359, 0.462359, 0.462359, 0.462359, 0.462359, 0.462359, 0.462359, 0.462359", \
            "0.462126, 0.462126, 0.462126, 0.462126, 0.462126, 0.462126, 0.462126, 0.462126", \
            "0.463137, 0.463137, 0.463137, 0.463137, 0.463137, 0.463137, 0.463137, 0.463137", \
            "0.462664, 0.462664, 0.462664, 0.462664, 0.462664, 0.462664, 0.462664, 0.462664" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "2.32551, 2.32551, 2.32551, 2.32551, 2.32551, 2.32551, 2.32551, 2.32551", \
            "2.35702, 2.35702, 2.35702, 2.35702, 2.35702, 2.35702, 2.35702, 2.35702", \
            "2.37724, 2.37724, 2.37724, 2.37724, 2.37724, 2.37724, 2.37724, 2.37724", \
            "2.41334, 2.41334, 2.41334, 2.41334, 2.41334, 2.41334, 2.41334, 2.41334", \
            "2.46496, 2.46496, 2.46496, 2.46496, 2.46496, 2.46496, 2.46496, 2.46496", \
            "2.5389, 2.5389, 2.5389, 2.5389, 2.5389, 2.5389, 2.5389, 2.5389", \
            "2.65217, 2.65217, 2.65217, 2.65217, 2.65217, 2.65217, 2.65217, 2.65217" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "1.40203, 1.40203, 1.40203, 1.40203, 1.40203, 1.40203, 1.40203, 1.40203", \
            "1.40395, 1.40395, 1.40395, 1.40395, 1.40395, 1.40395, 1.40395, 1.40395", \
            "1.40405, 1.40405, 1.40405, 1.40405, 1.40405, 1.40405, 1.40405, 1.40405", \
            "1.40259, 1.40259, 1.40259, 1.40259, 1.40259, 1.40259, 1.40259, 1.40259", \
            "1.40301, 1.40301, 1.40301, 1.40301, 1.40301, 1.40301, 1.40301, 1.40301", \
            "1.40438, 1.40438, 1.40438, 1.40438, 1.40438, 1.40438, 1.40438, 1.40438", \
            "1.40297, 1.40297, 1.40297, 1.40297, 1.40297, 1.40297, 1.40297, 1.40297" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut30mA) {
          current_type : average;
          index_1 ("1.23605, 1.63605, 2.19605, 2.98005, 4.07765, 5.61429, 7.76559, 10.7774, 14.9939, 20.8971, 29.1615");
          values ("0.89766, 0.860116, 0.810183, 0.746216, 0.668325, 0.579275, 0.484495, 0.391007, 0.305469, 0.232321, 0.173117");
        }
        em_max_toggle_rate (em_sg13g2_IOPadInOut30mA) {
          current_type : rms;
          index_1 ("1.23605, 1.63605, 2.19605, 2.98005, 4.07765, 5.61429, 7.76559, 10.7774, 14.9939, 20.8971, 29.1615");
          values ("32.1011, 19.2386, 11.4546, 6.81233, 4.0697, 2.45782, 1.5106, 0.950496, 0.614046, 0.406618, 0.274792");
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
        cell_rise (input_sg13g2_IOPadInOut30mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0739906, 0.0927961, 0.126511, 0.159089, 0.191353, 0.223514", \
            "0.0616319, 0.0804981, 0.115717, 0.149893, 0.183115, 0.215445", \
            "0.0434631, 0.0624853, 0.0974129, 0.131239, 0.164991, 0.198322", \
            "0.0218605, 0.0411327, 0.0759761, 0.109635, 0.142959, 0.176521", \
            "-0.00212384, 0.0174719, 0.0523573, 0.0859253, 0.11919, 0.152284", \
            "-0.0687033, -0.0483968, -0.0133275, 0.0201901, 0.0533033, 0.0861338", \
            "-0.141631, -0.120663, -0.0850723, -0.0516294, -0.0187128, 0.0141488", \
            "-0.218796, -0.197087, -0.160972, -0.127554, -0.0946404, -0.0618804", \
            "-0.299079, -0.276577, -0.239938, -0.20648, -0.173693, -0.141057", \
            "-0.466507, -0.442321, -0.404481, -0.370745, -0.338053, -0.305577", \
            "-0.789162, -0.762496, -0.722245, -0.687611, -0.654794, -0.622421" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut30mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0569473, 0.0902434, 0.156551, 0.224091, 0.292687, 0.361257", \
            "0.0597888, 0.0938657, 0.161443, 0.228671, 0.297131, 0.365434", \
            "0.0623652, 0.095085, 0.163337, 0.232085, 0.299637, 0.367815", \
            "0.0653092, 0.0976478, 0.16465, 0.232794, 0.302037, 0.370179", \
            "0.0676873, 0.0993817, 0.166255, 0.233602, 0.303038, 0.371404", \
            "0.0744908, 0.10509, 0.169011, 0.236478, 0.30519, 0.374382", \
            "0.0808728, 0.110511, 0.172739, 0.23821, 0.307816, 0.376256", \
            "0.0867507, 0.116428, 0.177288, 0.242711, 0.307774, 0.376878", \
            "0.0926, 0.121461, 0.181163, 0.245575, 0.312478, 0.377666", \
            "0.10375, 0.132368, 0.189675, 0.251185, 0.317431, 0.383475", \
            "0.123056, 0.150548, 0.206592, 0.264597, 0.32861, 0.391906" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut30mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.430859, 0.458116, 0.498613, 0.531935, 0.561852, 0.589941", \
            "0.477527, 0.504706, 0.545185, 0.578405, 0.608289, 0.636344", \
            "0.534595, 0.562003, 0.602233, 0.635517, 0.665549, 0.693514", \
            "0.595448, 0.622654, 0.662891, 0.696257, 0.726118, 0.754227", \
            "0.65788, 0.685138, 0.725395, 0.758611, 0.788477, 0.816698", \
            "0.817194, 0.844368, 0.88481, 0.917993, 0.947901, 0.975959", \
            "0.978574, 1.00564, 1.04624, 1.07931, 1.1092, 1.13717", \
            "1.14092, 1.1681, 1.20829, 1.24155, 1.27141, 1.2995", \
            "1.30355, 1.33071, 1.37101, 1.40421, 1.43396, 1.46211", \
            "1.62962, 1.6569, 1.69701, 1.73027, 1.76019, 1.7882", \
            "2.22634, 2.25331, 2.29388, 2.32698, 2.35686, 2.38488" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut30mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.124308, 0.149508, 0.192246, 0.234883, 0.278317, 0.321472", \
            "0.124455, 0.148908, 0.192797, 0.235566, 0.278242, 0.321255", \
            "0.124157, 0.149146, 0.192371, 0.235591, 0.278239, 0.320953", \
            "0.124561, 0.149016, 0.192039, 0.234456, 0.277709, 0.320326", \
            "0.124493, 0.148932, 0.192648, 0.234507, 0.277414, 0.321454", \
            "0.124258, 0.148653, 0.192567, 0.235398, 0.277948, 0.320557", \
            "0.123955, 0.149239, 0.192715, 0.234515, 0.277491, 0.321399", \
            "0.124384, 0.148761, 0.192431, 0.235258, 0.277738, 0.321604", \
            "0.124143, 0.148558, 0.192697, 0.235584, 0.278265, 0.321471", \
            "0.124265, 0.148826, 0.192498, 0.235743, 0.278494, 0.321724", \
            "0.134072, 0.157239, 0.197997, 0.239635, 0.281429, 0.324061" \
          );
        }
      }
    }
  }
}
