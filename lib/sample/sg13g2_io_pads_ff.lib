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
   toggle is one transition of the pad. */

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
    index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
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
      max_capacitance : 10.8269;
      max_transition : 6.88847;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.90538, 1.21081, 1.51257, 1.81346, 2.71323, 3.6126, 5.11106", \
            "0.919969, 1.22541, 1.52743, 1.8278, 2.72797, 3.62712, 5.1258", \
            "0.928653, 1.23408, 1.53578, 1.83653, 2.73654, 3.63584, 5.13446", \
            "0.942087, 1.24752, 1.54951, 1.84985, 2.75028, 3.64907, 5.14786", \
            "0.957999, 1.26342, 1.56541, 1.86611, 2.76606, 3.66499, 5.16385", \
            "0.975822, 1.28125, 1.58321, 1.8839, 2.78407, 3.68346, 5.18172", \
            "0.99011, 1.29556, 1.59724, 1.89807, 2.79815, 3.69787, 5.19572" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.659122, 1.27516, 1.89613, 2.51802, 4.38919, 6.2602, 9.37576", \
            "0.658894, 1.27501, 1.89643, 2.51876, 4.38921, 6.26026, 9.3787", \
            "0.658913, 1.27522, 1.89621, 2.51841, 4.38882, 6.26021, 9.3791", \
            "0.658881, 1.27561, 1.89629, 2.51841, 4.38931, 6.25867, 9.3789", \
            "0.659046, 1.27518, 1.89629, 2.51858, 4.38918, 6.25955, 9.37918", \
            "0.658821, 1.27488, 1.89631, 2.51836, 4.38936, 6.26054, 9.37896", \
            "0.658974, 1.27507, 1.89477, 2.51939, 4.38823, 6.2608, 9.37988" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.721794, 1.02994, 1.33632, 1.64218, 2.5588, 3.4751, 5.00245", \
            "0.739362, 1.04703, 1.35318, 1.65888, 2.5755, 3.49191, 5.0191", \
            "0.753521, 1.06088, 1.36692, 1.67254, 2.58913, 3.50522, 5.03207", \
            "0.781681, 1.08871, 1.39474, 1.70041, 2.61666, 3.53305, 5.06017", \
            "0.824703, 1.13192, 1.4379, 1.74358, 2.66002, 3.57618, 5.10336", \
            "0.894251, 1.20195, 1.50815, 1.81375, 2.73051, 3.64672, 5.17403", \
            "1.01467, 1.32376, 1.63039, 1.93644, 2.8535, 3.7701, 5.29731" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.597221, 1.18013, 1.76384, 2.34834, 4.10315, 5.85806, 8.78318", \
            "0.597974, 1.1803, 1.76438, 2.34831, 4.10313, 5.8581, 8.78321", \
            "0.598464, 1.18006, 1.76401, 2.34835, 4.10307, 5.85812, 8.78334", \
            "0.598804, 1.18014, 1.76446, 2.34879, 4.10317, 5.85821, 8.78329", \
            "0.598531, 1.18039, 1.76401, 2.34963, 4.10326, 5.85834, 8.78342", \
            "0.597764, 1.17994, 1.76437, 2.3499, 4.10357, 5.85848, 8.78365", \
            "0.595954, 1.17878, 1.76454, 2.34887, 4.10378, 5.85887, 8.78401" \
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
            "0.897551, 1.20199, 1.5033, 1.80391, 2.70333, 3.60232, 5.10026", \
            "0.913698, 1.21819, 1.51949, 1.8202, 2.71949, 3.61845, 5.11641", \
            "0.923414, 1.22787, 1.52917, 1.82984, 2.72921, 3.62817, 5.1261", \
            "0.93907, 1.24354, 1.54525, 1.84553, 2.7449, 3.64379, 5.14165", \
            "0.958538, 1.26303, 1.5647, 1.86503, 2.7645, 3.66332, 5.16125", \
            "0.981461, 1.2859, 1.5875, 1.88794, 2.78724, 3.68615, 5.18409", \
            "1.00497, 1.30945, 1.61071, 1.9113, 2.81092, 3.70977, 5.20767" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.660598, 1.27529, 1.89628, 2.51871, 4.38728, 6.25781, 9.37555", \
            "0.660645, 1.2754, 1.89625, 2.51811, 4.38727, 6.25724, 9.37489", \
            "0.660554, 1.27531, 1.89627, 2.51872, 4.38728, 6.25749, 9.37529", \
            "0.660874, 1.27531, 1.89632, 2.51868, 4.38715, 6.25788, 9.3757", \
            "0.66058, 1.27498, 1.89647, 2.51762, 4.38741, 6.2575, 9.37561", \
            "0.660538, 1.2753, 1.89635, 2.51797, 4.38729, 6.25795, 9.37515", \
            "0.660732, 1.27474, 1.89567, 2.51789, 4.38775, 6.2581, 9.37599" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.705365, 1.01523, 1.32227, 1.62847, 2.54528, 3.46163, 4.98868", \
            "0.719971, 1.02983, 1.33688, 1.64308, 2.55989, 3.47621, 5.00327", \
            "0.727588, 1.03745, 1.34449, 1.65069, 2.56747, 3.48387, 5.01083", \
            "0.73931, 1.04912, 1.35611, 1.66234, 2.57922, 3.49553, 5.02263", \
            "0.753213, 1.0631, 1.37001, 1.67626, 2.5931, 3.50948, 5.03651", \
            "0.76803, 1.07783, 1.38486, 1.69108, 2.60794, 3.52428, 5.05138", \
            "0.77833, 1.08818, 1.39518, 1.70115, 2.61821, 3.53461, 5.06166" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.595182, 1.1798, 1.76452, 2.34838, 4.10178, 5.85587, 8.78015", \
            "0.595182, 1.1798, 1.76452, 2.34838, 4.10178, 5.85591, 8.78016", \
            "0.595184, 1.1798, 1.76456, 2.34838, 4.10178, 5.85591, 8.78016", \
            "0.59524, 1.17992, 1.76476, 2.34827, 4.10178, 5.85594, 8.78017", \
            "0.595091, 1.17992, 1.76444, 2.34915, 4.10174, 5.85594, 8.7802", \
            "0.594581, 1.17967, 1.76377, 2.34839, 4.10178, 5.85602, 8.78027", \
            "0.595174, 1.17999, 1.7637, 2.34798, 4.10173, 5.85613, 8.78036" \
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
            "0.541557, 0.541557, 0.541557, 0.541557, 0.541557, 0.541557, 0.541557", \
            "0.561936, 0.561936, 0.561936, 0.561936, 0.561936, 0.561936, 0.561936", \
            "0.573725, 0.573725, 0.573725, 0.573725, 0.573725, 0.573725, 0.573725", \
            "0.593526, 0.593526, 0.593526, 0.593526, 0.593526, 0.593526, 0.593526", \
            "0.622066, 0.622066, 0.622066, 0.622066, 0.622066, 0.622066, 0.622066", \
            "0.664917, 0.664917, 0.664917, 0.664917, 0.664917, 0.664917, 0.664917", \
            "0.730579, 0.730579, 0.730579, 0.730579, 0.730579, 0.730579, 0.730579" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.113096, 0.113096, 0.113096, 0.113096, 0.113096, 0.113096, 0.113096", \
            "0.113068, 0.113068, 0.113068, 0.113068, 0.113068, 0.113068, 0.113068", \
            "0.113076, 0.113076, 0.113076, 0.113076, 0.113076, 0.113076, 0.113076", \
            "0.112964, 0.112964, 0.112964, 0.112964, 0.112964, 0.112964, 0.112964", \
            "0.113101, 0.113101, 0.113101, 0.113101, 0.113101, 0.113101, 0.113101", \
            "0.112809, 0.112809, 0.112809, 0.112809, 0.112809, 0.112809, 0.112809", \
            "0.113394, 0.113394, 0.113394, 0.113394, 0.113394, 0.113394, 0.113394" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.503551, 0.503551, 0.503551, 0.503551, 0.503551, 0.503551, 0.503551", \
            "0.525946, 0.525946, 0.525946, 0.525946, 0.525946, 0.525946, 0.525946", \
            "0.541806, 0.541806, 0.541806, 0.541806, 0.541806, 0.541806, 0.541806", \
            "0.569207, 0.569207, 0.569207, 0.569207, 0.569207, 0.569207, 0.569207", \
            "0.607249, 0.607249, 0.607249, 0.607249, 0.607249, 0.607249, 0.607249", \
            "0.666306, 0.666306, 0.666306, 0.666306, 0.666306, 0.666306, 0.666306", \
            "0.76297, 0.76297, 0.76297, 0.76297, 0.76297, 0.76297, 0.76297" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.12554, 0.12554, 0.12554, 0.12554, 0.12554, 0.12554, 0.12554", \
            "0.125524, 0.125524, 0.125524, 0.125524, 0.125524, 0.125524, 0.125524", \
            "0.125438, 0.125438, 0.125438, 0.125438, 0.125438, 0.125438, 0.125438", \
            "0.125436, 0.125436, 0.125436, 0.125436, 0.125436, 0.125436, 0.125436", \
            "0.125411, 0.125411, 0.125411, 0.125411, 0.125411, 0.125411, 0.125411", \
            "0.125539, 0.125539, 0.125539, 0.125539, 0.125539, 0.125539, 0.125539", \
            "0.125795, 0.125795, 0.125795, 0.125795, 0.125795, 0.125795, 0.125795" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : average;
          index_1 ("1.1234, 1.5234, 2.0834, 2.8674, 3.965, 5.50164, 7.65294, 10.6648, 14.8813");
          values ("0.556605, 0.416393, 0.307775, 0.225419, 0.163974, 0.118678, 0.0855773, 0.0615446, 0.0441761");
        }
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.1234, 1.5234, 2.0834, 2.8674, 3.965, 5.50164, 7.65294, 10.6648, 14.8813");
          values ("0.541653, 0.387459, 0.277253, 0.198394, 0.141935, 0.101514, 0.0725834, 0.0518854, 0.0370829");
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
            "0.0450553, 0.0571619, 0.079735, 0.101037, 0.121681, 0.14215", \
            "0.0234085, 0.0355834, 0.0577304, 0.0792533, 0.100534, 0.121749", \
            "-0.0335138, -0.0208014, 0.001344, 0.0225433, 0.0435907, 0.064516", \
            "-0.065446, -0.0524865, -0.0301901, -0.00901461, 0.0119746, 0.0328249", \
            "-0.24176, -0.227199, -0.203937, -0.18275, -0.162082, -0.141446", \
            "-0.631544, -0.614221, -0.588347, -0.566373, -0.545645, -0.525274", \
            "-1.00878, -0.989466, -0.96093, -0.937958, -0.916785, -0.89637" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0385107, 0.0601916, 0.103663, 0.147098, 0.190691, 0.235076", \
            "0.0412543, 0.0622512, 0.106187, 0.14992, 0.193984, 0.237724", \
            "0.0469272, 0.0665082, 0.108358, 0.152151, 0.195421, 0.239688", \
            "0.0494744, 0.0689919, 0.10935, 0.153037, 0.196616, 0.24077", \
            "0.0617687, 0.0803308, 0.118598, 0.158624, 0.200288, 0.245162", \
            "0.0822375, 0.100705, 0.136099, 0.172648, 0.211659, 0.25352", \
            "0.0980142, 0.117521, 0.151538, 0.18632, 0.22399, 0.262755" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.287451, 0.304999, 0.33193, 0.354116, 0.374334, 0.393312", \
            "0.341857, 0.359367, 0.386154, 0.408425, 0.428635, 0.44761", \
            "0.464464, 0.482001, 0.508714, 0.53093, 0.551113, 0.570111", \
            "0.527629, 0.545178, 0.571922, 0.594116, 0.614274, 0.633261", \
            "0.847816, 0.865336, 0.892041, 0.914188, 0.934308, 0.953322", \
            "1.48598, 1.50435, 1.53168, 1.55403, 1.5742, 1.5932", \
            "2.04684, 2.06682, 2.09722, 2.12159, 2.14302, 2.16279" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.080377, 0.0979686, 0.129189, 0.160167, 0.190764, 0.221705", \
            "0.0800727, 0.0977963, 0.129149, 0.159974, 0.190231, 0.221712", \
            "0.0798596, 0.0974182, 0.128642, 0.159606, 0.18987, 0.221298", \
            "0.0798485, 0.0974831, 0.128696, 0.159886, 0.190159, 0.221381", \
            "0.0797955, 0.0978139, 0.12886, 0.159982, 0.190336, 0.220927", \
            "0.0945663, 0.110524, 0.139782, 0.168515, 0.19801, 0.227933", \
            "0.115553, 0.132204, 0.161008, 0.188441, 0.216387, 0.24504" \
          );
        }
      }
    }
  }
}
