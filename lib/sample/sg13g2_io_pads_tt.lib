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
   toggle is one transition of the pad. */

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
    index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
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
      max_transition : 13.2945;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.31628, 1.75281, 2.18548, 2.6169, 3.90959, 5.20161, 7.35412", \
            "1.34588, 1.78244, 2.21514, 2.64654, 3.93931, 5.23125, 7.38411", \
            "1.37732, 1.81387, 2.24656, 2.67796, 3.97075, 5.26272, 7.41525", \
            "1.45394, 1.89051, 2.32318, 2.75466, 4.04738, 5.33945, 7.49182", \
            "1.60802, 2.04464, 2.47715, 2.90868, 4.20156, 5.49365, 7.64627", \
            "1.91681, 2.35335, 2.78602, 3.21755, 4.51034, 5.80197, 7.95518", \
            "2.51285, 2.94939, 3.38197, 3.81359, 5.1065, 6.39828, 8.55139" \
          );
        }
        rise_transition (timing_sg13g2_IOPadOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.03346, 1.91923, 2.81067, 3.70247, 6.3823, 9.06216, 13.5305", \
            "1.03298, 1.91926, 2.81066, 3.70223, 6.38162, 9.06157, 13.529", \
            "1.03341, 1.91926, 2.81066, 3.70224, 6.38157, 9.06263, 13.531", \
            "1.03333, 1.91922, 2.81067, 3.70237, 6.3823, 9.06267, 13.5311", \
            "1.03302, 1.91926, 2.81065, 3.70189, 6.38253, 9.06244, 13.5306", \
            "1.03345, 1.91924, 2.81066, 3.7023, 6.3821, 9.06303, 13.5314", \
            "1.03347, 1.9194, 2.81108, 3.70345, 6.38308, 9.06363, 13.5317" \
          );
        }
        cell_fall (timing_sg13g2_IOPadOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.14114, 1.56619, 1.99113, 2.41611, 3.69238, 4.96899, 7.09727", \
            "1.15699, 1.58203, 2.00706, 2.43203, 3.70838, 4.98516, 7.11316", \
            "1.16551, 1.59053, 2.01542, 2.44048, 3.71696, 4.99368, 7.12187", \
            "1.18074, 1.60569, 2.03065, 2.45577, 3.73209, 5.00866, 7.13688", \
            "1.19903, 1.62421, 2.04902, 2.47406, 3.75034, 5.02709, 7.15517", \
            "1.22625, 1.6511, 2.07608, 2.50128, 3.77767, 5.05419, 7.18247", \
            "1.28867, 1.71339, 2.13838, 2.5639, 3.84001, 5.11659, 7.24485" \
          );
        }
        fall_transition (timing_sg13g2_IOPadOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.946133, 1.76143, 2.58611, 3.41107, 5.89119, 8.37008, 12.5044", \
            "0.94699, 1.76141, 2.58582, 3.41162, 5.89114, 8.37121, 12.5043", \
            "0.945957, 1.76127, 2.5861, 3.41119, 5.89031, 8.37057, 12.505", \
            "0.944964, 1.76273, 2.5856, 3.4113, 5.89132, 8.37102, 12.5053", \
            "0.944808, 1.76242, 2.58559, 3.41104, 5.89152, 8.3698, 12.5047", \
            "0.946433, 1.7624, 2.58525, 3.41169, 5.8904, 8.37192, 12.5059", \
            "0.946188, 1.76192, 2.58693, 3.41221, 5.89222, 8.37193, 12.5064" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadOut4mA) {
          current_type : average;
          index_1 ("1, 1.4, 1.96, 2.744, 3.8416, 5.37824, 7.52954, 10.5414, 14.7579");
          values ("0.609125, 0.455839, 0.33687, 0.258242, 0.187259, 0.13524, 0.0973739, 0.0699536, 0.0501737");
        }
        em_max_toggle_rate (em_sg13g2_IOPadOut4mA) {
          current_type : rms;
          index_1 ("1, 1.4, 1.96, 2.744, 3.8416, 5.37824, 7.52954, 10.5414, 14.7579");
          values ("0.928661, 0.662266, 0.472721, 0.337598, 0.241157, 0.172284, 0.123084, 0.087932, 0.0628185");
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
      max_capacitance : 29.2419;
      max_transition : 6.73259;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "1.35202, 1.51833, 1.65299, 1.77499, 2.11388, 2.44154, 2.98243, 3.79126, 5.00324", \
            "1.37126, 1.53742, 1.67201, 1.79407, 2.13317, 2.46068, 3.00151, 3.81039, 5.02209", \
            "1.38495, 1.55112, 1.68566, 1.8077, 2.14681, 2.47431, 3.01515, 3.82381, 5.03601", \
            "1.40752, 1.57371, 1.7083, 1.83013, 2.16916, 2.49683, 3.03771, 3.84657, 5.05856", \
            "1.43558, 1.60165, 1.73614, 1.85816, 2.19731, 2.52479, 3.0656, 3.8744, 5.0863", \
            "1.46821, 1.6343, 1.76877, 1.89075, 2.22973, 2.55747, 3.09822, 3.90726, 5.11928", \
            "1.50209, 1.66801, 1.80273, 1.92488, 2.26393, 2.59154, 3.13261, 3.94125, 5.15342" \
          );
        }
        rise_transition (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "0.437433, 0.65274, 0.861268, 1.06733, 1.6989, 2.34637, 3.44197, 5.10199, 7.60823", \
            "0.436431, 0.652338, 0.86111, 1.06727, 1.69979, 2.34649, 3.44197, 5.10252, 7.60916", \
            "0.436207, 0.652315, 0.861093, 1.06727, 1.69946, 2.34594, 3.44197, 5.102, 7.60894", \
            "0.437006, 0.652201, 0.861127, 1.06727, 1.69803, 2.3464, 3.44197, 5.10285, 7.60919", \
            "0.436285, 0.653334, 0.860965, 1.06724, 1.6995, 2.34598, 3.44196, 5.10254, 7.60942", \
            "0.436823, 0.652157, 0.860023, 1.06721, 1.69781, 2.34647, 3.44223, 5.10207, 7.60926", \
            "0.435629, 0.653532, 0.860843, 1.0655, 1.69874, 2.34684, 3.4427, 5.10361, 7.60985" \
          );
        }
        cell_fall (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "1.17745, 1.30221, 1.41295, 1.51712, 1.81781, 2.12118, 2.63711, 3.4216, 4.6075", \
            "1.19909, 1.32345, 1.43429, 1.53859, 1.83906, 2.14222, 2.65772, 3.44189, 4.62783", \
            "1.21707, 1.34165, 1.45242, 1.55655, 1.85674, 2.15968, 2.67484, 3.45871, 4.64447", \
            "1.25363, 1.3786, 1.48942, 1.59358, 1.89331, 2.19579, 2.71058, 3.49408, 4.67961", \
            "1.31169, 1.43684, 1.54764, 1.65169, 1.95116, 2.25364, 2.76819, 3.55166, 4.7369", \
            "1.39843, 1.52306, 1.6339, 1.738, 2.03778, 2.3403, 2.855, 3.63871, 4.82379", \
            "1.53405, 1.65889, 1.77, 1.87414, 2.17464, 2.47795, 2.99355, 3.7779, 4.96368" \
          );
        }
        fall_transition (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "0.525143, 0.677079, 0.841534, 1.01574, 1.57976, 2.16783, 3.17125, 4.69807, 7.01342", \
            "0.528049, 0.6813, 0.843518, 1.01818, 1.58212, 2.16895, 3.17202, 4.69855, 7.01354", \
            "0.531579, 0.683278, 0.845903, 1.02024, 1.58383, 2.17036, 3.17278, 4.69809, 7.01321", \
            "0.535742, 0.687614, 0.849348, 1.02268, 1.58561, 2.17345, 3.17379, 4.69976, 7.01362", \
            "0.537695, 0.689228, 0.850726, 1.02396, 1.58699, 2.17426, 3.17434, 4.69971, 7.014", \
            "0.536026, 0.687451, 0.848851, 1.02328, 1.58625, 2.17289, 3.17395, 4.70042, 7.0138", \
            "0.525496, 0.679514, 0.84273, 1.01756, 1.58197, 2.16966, 3.17164, 4.69945, 7.0147" \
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
            "1.34, 1.50776, 1.64256, 1.7646, 2.10294, 2.42974, 2.97019, 3.77841, 4.98979", \
            "1.35897, 1.52674, 1.66155, 1.78356, 2.12181, 2.4488, 2.98917, 3.79742, 5.00881", \
            "1.37303, 1.54056, 1.67521, 1.79744, 2.13563, 2.46263, 3.00299, 3.81123, 5.02263", \
            "1.39513, 1.56276, 1.69751, 1.81954, 2.1578, 2.48479, 3.02515, 3.83335, 5.04484", \
            "1.4235, 1.59109, 1.72588, 1.84801, 2.18616, 2.51322, 3.05354, 3.86176, 5.07316", \
            "1.45738, 1.62499, 1.75978, 1.88181, 2.22005, 2.54718, 3.08741, 3.89566, 5.10703", \
            "1.49228, 1.65904, 1.79358, 1.91558, 2.25407, 2.5813, 3.1214, 3.92974, 5.14118" \
          );
        }
        rise_transition (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "0.450771, 0.664337, 0.870486, 1.07491, 1.70495, 2.34862, 3.4439, 5.10271, 7.60798", \
            "0.450662, 0.664305, 0.87031, 1.07495, 1.70471, 2.34921, 3.44379, 5.10269, 7.60784", \
            "0.45098, 0.664809, 0.870656, 1.07485, 1.70472, 2.34932, 3.44381, 5.10264, 7.60771", \
            "0.451163, 0.664382, 0.870406, 1.07356, 1.70388, 2.34837, 3.44332, 5.10258, 7.60806", \
            "0.450975, 0.66431, 0.870805, 1.07484, 1.70474, 2.34964, 3.44388, 5.10269, 7.60786", \
            "0.451056, 0.664301, 0.870729, 1.07493, 1.70474, 2.35002, 3.44379, 5.10265, 7.60811", \
            "0.449392, 0.661631, 0.86951, 1.07396, 1.70319, 2.34914, 3.44299, 5.10247, 7.60803" \
          );
        }
        cell_fall (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "1.01784, 1.15453, 1.2728, 1.38456, 1.70922, 2.02996, 2.56298, 3.36149, 4.55896", \
            "1.03652, 1.17335, 1.2915, 1.40346, 1.72809, 2.04895, 2.58181, 3.38037, 4.57782", \
            "1.04781, 1.1845, 1.30277, 1.41453, 1.73919, 2.05993, 2.59295, 3.39146, 4.58893", \
            "1.06529, 1.20212, 1.32027, 1.43223, 1.75686, 2.07772, 2.61058, 3.40914, 4.60658", \
            "1.08783, 1.22451, 1.34277, 1.45454, 1.7792, 2.09993, 2.63297, 3.43148, 4.62894", \
            "1.11292, 1.24972, 1.36788, 1.47986, 1.80439, 2.12527, 2.65817, 3.45676, 4.65412", \
            "1.13937, 1.27606, 1.39434, 1.50609, 1.83073, 2.1516, 2.68451, 3.48305, 4.68038" \
          );
        }
        fall_transition (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "0.330044, 0.526692, 0.720784, 0.917235, 1.51505, 2.1225, 3.14324, 4.68791, 7.00982", \
            "0.32977, 0.526782, 0.720258, 0.915911, 1.51601, 2.12124, 3.14396, 4.68739, 7.01013", \
            "0.330043, 0.526697, 0.720784, 0.917232, 1.51505, 2.1225, 3.14324, 4.68791, 7.00982", \
            "0.329793, 0.52679, 0.720253, 0.915972, 1.51601, 2.1213, 3.14395, 4.68739, 7.01013", \
            "0.330048, 0.526681, 0.720782, 0.917235, 1.51505, 2.1225, 3.14331, 4.68789, 7.00984", \
            "0.330039, 0.52655, 0.719988, 0.916628, 1.51451, 2.1209, 3.14418, 4.6873, 7.00998", \
            "0.330037, 0.526347, 0.719556, 0.91539, 1.51572, 2.12211, 3.14389, 4.68796, 7.01031" \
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
            "1.0409, 1.0409, 1.0409, 1.0409, 1.0409, 1.0409, 1.0409, 1.0409, 1.0409", \
            "1.06522, 1.06522, 1.06522, 1.06522, 1.06522, 1.06522, 1.06522, 1.06522, 1.06522", \
            "1.08251, 1.08251, 1.08251, 1.08251, 1.08251, 1.08251, 1.08251, 1.08251, 1.08251", \
            "1.11061, 1.11061, 1.11061, 1.11061, 1.11061, 1.11061, 1.11061, 1.11061, 1.11061", \
            "1.14942, 1.14942, 1.14942, 1.14942, 1.14942, 1.14942, 1.14942, 1.14942, 1.14942", \
            "1.20647, 1.20647, 1.20647, 1.20647, 1.20647, 1.20647, 1.20647, 1.20647, 1.20647", \
            "1.28988, 1.28988, 1.28988, 1.28988, 1.28988, 1.28988, 1.28988, 1.28988, 1.28988" \
          );
        }
        rise_transition (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "0.309386, 0.309386, 0.309386, 0.309386, 0.309386, 0.309386, 0.309386, 0.309386, 0.309386", \
            "0.30923, 0.30923, 0.30923, 0.30923, 0.30923, 0.30923, 0.30923, 0.30923, 0.30923", \
            "0.310026, 0.310026, 0.310026, 0.310026, 0.310026, 0.310026, 0.310026, 0.310026, 0.310026", \
            "0.30868, 0.30868, 0.30868, 0.30868, 0.30868, 0.30868, 0.30868, 0.30868, 0.30868", \
            "0.30961, 0.30961, 0.30961, 0.30961, 0.30961, 0.30961, 0.30961, 0.30961, 0.30961", \
            "0.309479, 0.309479, 0.309479, 0.309479, 0.309479, 0.309479, 0.309479, 0.309479, 0.309479", \
            "0.309533, 0.309533, 0.309533, 0.309533, 0.309533, 0.309533, 0.309533, 0.309533, 0.309533" \
          );
        }
        cell_fall (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "1.53604, 1.53604, 1.53604, 1.53604, 1.53604, 1.53604, 1.53604, 1.53604, 1.53604", \
            "1.55928, 1.55928, 1.55928, 1.55928, 1.55928, 1.55928, 1.55928, 1.55928, 1.55928", \
            "1.57942, 1.57942, 1.57942, 1.57942, 1.57942, 1.57942, 1.57942, 1.57942, 1.57942", \
            "1.61934, 1.61934, 1.61934, 1.61934, 1.61934, 1.61934, 1.61934, 1.61934, 1.61934", \
            "1.67128, 1.67128, 1.67128, 1.67128, 1.67128, 1.67128, 1.67128, 1.67128, 1.67128", \
            "1.75029, 1.75029, 1.75029, 1.75029, 1.75029, 1.75029, 1.75029, 1.75029, 1.75029", \
            "1.86754, 1.86754, 1.86754, 1.86754, 1.86754, 1.86754, 1.86754, 1.86754, 1.86754" \
          );
        }
        fall_transition (timing_sg13g2_IOPadTriOut16mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5, 33.75");
          values ( \
            "0.737111, 0.737111, 0.737111, 0.737111, 0.737111, 0.737111, 0.737111, 0.737111, 0.737111", \
            "0.735855, 0.735855, 0.735855, 0.735855, 0.735855, 0.735855, 0.735855, 0.735855, 0.735855", \
            "0.735631, 0.735631, 0.735631, 0.735631, 0.735631, 0.735631, 0.735631, 0.735631, 0.735631", \
            "0.736979, 0.736979, 0.736979, 0.736979, 0.736979, 0.736979, 0.736979, 0.736979, 0.736979", \
            "0.734276, 0.734276, 0.734276, 0.734276, 0.734276, 0.734276, 0.734276, 0.734276, 0.734276", \
            "0.735068, 0.735068, 0.735068, 0.735068, 0.735068, 0.735068, 0.735068, 0.735068, 0.735068", \
            "0.730217, 0.730217, 0.730217, 0.730217, 0.730217, 0.730217, 0.730217, 0.730217, 0.730217" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadTriOut16mA) {
          current_type : average;
          index_1 ("1.15979, 1.55979, 2.11979, 2.90379, 4.00139, 5.53803, 7.68933, 10.7011, 14.9177, 20.8208, 29.0853, 40.6554");
          values ("1.28442, 1.11932, 0.942529, 0.766501, 0.603545, 0.462426, 0.346833, 0.256073, 0.18698, 0.141856, 0.102043, 0.0732314");
        }
        em_max_toggle_rate (em_sg13g2_IOPadTriOut16mA) {
          current_type : rms;
          index_1 ("1.15979, 1.55979, 2.11979, 2.90379, 4.00139, 5.53803, 7.68933, 10.7011, 14.9177, 20.8208, 29.0853, 40.6554");
          values ("8.07054, 4.96546, 3.08853, 1.95606, 1.26683, 0.839024, 0.566552, 0.388491, 0.269524, 0.188596, 0.132786, 0.093899");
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
      max_transition : 2.9285;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "1.53547, 1.69303, 1.8133, 1.91493, 2.16542, 2.37764, 2.69769, 3.14841", \
            "1.55511, 1.71245, 1.83256, 1.93412, 2.18459, 2.39681, 2.7168, 3.16752", \
            "1.5689, 1.72616, 1.84628, 1.94783, 2.19827, 2.41046, 2.73044, 3.18115", \
            "1.59162, 1.74879, 1.86889, 1.97042, 2.22084, 2.43303, 2.75304, 3.20355", \
            "1.61973, 1.77683, 1.89691, 1.99842, 2.24876, 2.46091, 2.78093, 3.23162", \
            "1.65222, 1.80938, 1.92946, 2.031, 2.28141, 2.49358, 2.8136, 3.26428", \
            "1.68506, 1.84294, 1.96329, 2.06499, 2.31558, 2.52784, 2.8479, 3.29874" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "0.413192, 0.58894, 0.728839, 0.853376, 1.19561, 1.52377, 2.0779, 2.9234", \
            "0.412357, 0.589013, 0.728768, 0.853077, 1.19241, 1.52375, 2.07781, 2.92343", \
            "0.412363, 0.589154, 0.728565, 0.853363, 1.19544, 1.52254, 2.07793, 2.92348", \
            "0.411948, 0.588439, 0.728551, 0.852954, 1.19567, 1.52373, 2.07776, 2.92302", \
            "0.411963, 0.588332, 0.728282, 0.85326, 1.19525, 1.52364, 2.07785, 2.92335", \
            "0.412139, 0.588263, 0.7286, 0.853277, 1.19395, 1.52372, 2.07781, 2.92311", \
            "0.413876, 0.589581, 0.729187, 0.853835, 1.1957, 1.52387, 2.07796, 2.92316" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "1.44106, 1.52777, 1.6053, 1.67696, 1.87153, 2.04848, 2.32274, 2.7173", \
            "1.4628, 1.54934, 1.62683, 1.69846, 1.89313, 2.07018, 2.34456, 2.7389", \
            "1.48116, 1.56745, 1.64486, 1.71664, 1.91129, 2.08811, 2.3625, 2.75673", \
            "1.51836, 1.60492, 1.68182, 1.75379, 1.94838, 2.1252, 2.39958, 2.79356", \
            "1.57666, 1.66302, 1.73994, 1.81185, 2.00645, 2.1833, 2.45763, 2.85149", \
            "1.66289, 1.74905, 1.82648, 1.89805, 2.09278, 2.2697, 2.54401, 2.93793", \
            "1.79863, 1.88531, 1.96231, 2.03352, 2.22828, 2.40493, 2.67937, 3.07378" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "0.872903, 0.911887, 0.97905, 1.05529, 1.29501, 1.549, 2.0122, 2.75695", \
            "0.877809, 0.916229, 0.982005, 1.05863, 1.29774, 1.55149, 2.01371, 2.75893", \
            "0.882334, 0.920107, 0.986432, 1.06202, 1.30083, 1.55439, 2.01655, 2.76086", \
            "0.888156, 0.925573, 0.991128, 1.06665, 1.30455, 1.55804, 2.01928, 2.76328", \
            "0.890303, 0.927593, 0.99356, 1.06857, 1.30643, 1.55941, 2.02048, 2.76408", \
            "0.887737, 0.924558, 0.990883, 1.06619, 1.30459, 1.55774, 2.01934, 2.76258", \
            "0.875669, 0.914099, 0.980875, 1.057, 1.29564, 1.54969, 2.01317, 2.75848" \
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
            "1.50395, 1.6729, 1.79686, 1.90015, 2.15244, 2.36521, 2.6857, 3.13673", \
            "1.52293, 1.69187, 1.81584, 1.91913, 2.17142, 2.38416, 2.70464, 3.15566", \
            "1.53675, 1.70569, 1.82966, 1.93295, 2.18523, 2.39798, 2.71846, 3.16957", \
            "1.55895, 1.7279, 1.85187, 1.95516, 2.20744, 2.42018, 2.74066, 3.19176", \
            "1.58728, 1.75622, 1.88019, 1.98348, 2.23577, 2.44849, 2.769, 3.22006", \
            "1.62113, 1.79008, 1.91403, 2.01733, 2.26961, 2.48235, 2.80285, 3.25385", \
            "1.65604, 1.82499, 1.94899, 2.05228, 2.30456, 2.51728, 2.83776, 3.28873" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "0.45536, 0.617858, 0.748775, 0.869597, 1.2078, 1.53456, 2.08624, 2.92904", \
            "0.456298, 0.617814, 0.748712, 0.869776, 1.20592, 1.53436, 2.08633, 2.92964", \
            "0.456204, 0.617816, 0.748718, 0.869813, 1.20592, 1.53419, 2.08635, 2.92972", \
            "0.456008, 0.617777, 0.748698, 0.869813, 1.20595, 1.53244, 2.08637, 2.9295", \
            "0.455942, 0.617824, 0.748953, 0.869626, 1.20653, 1.53381, 2.0862, 2.92943", \
            "0.456109, 0.617795, 0.748756, 0.870677, 1.20595, 1.53376, 2.08632, 2.92958", \
            "0.455606, 0.617551, 0.748567, 0.870667, 1.20748, 1.53326, 2.08618, 2.9294" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "1.07345, 1.19052, 1.282, 1.362, 1.57083, 1.75885, 2.05574, 2.48714", \
            "1.0923, 1.20927, 1.30087, 1.38087, 1.58964, 1.77767, 2.07456, 2.50619", \
            "1.10344, 1.22049, 1.31197, 1.39197, 1.6008, 1.78881, 2.08571, 2.51711", \
            "1.12116, 1.2382, 1.32951, 1.40967, 1.61849, 1.80643, 2.10329, 2.53495", \
            "1.14377, 1.26073, 1.35231, 1.43233, 1.6411, 1.82914, 2.12604, 2.55767", \
            "1.16862, 1.28564, 1.37719, 1.45722, 1.66603, 1.85405, 2.15087, 2.58234", \
            "1.19498, 1.31205, 1.40353, 1.48353, 1.69209, 1.88018, 2.17665, 2.60796" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "0.308179, 0.436045, 0.548441, 0.655722, 0.967423, 1.27827, 1.80159, 2.59946", \
            "0.308595, 0.435989, 0.548623, 0.655939, 0.967737, 1.27747, 1.80217, 2.5997", \
            "0.30864, 0.436046, 0.548437, 0.655721, 0.967421, 1.27827, 1.80159, 2.59946", \
            "0.308464, 0.436245, 0.548205, 0.656016, 0.967395, 1.27779, 1.80114, 2.59926", \
            "0.308572, 0.435972, 0.548472, 0.655869, 0.96782, 1.27731, 1.80193, 2.59961", \
            "0.308162, 0.436207, 0.548748, 0.655783, 0.967117, 1.27822, 1.80233, 2.6006", \
            "0.308192, 0.43605, 0.548456, 0.655136, 0.96707, 1.2781, 1.801, 2.59868" \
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
            "1.27131, 1.27131, 1.27131, 1.27131, 1.27131, 1.27131, 1.27131, 1.27131", \
            "1.2955, 1.2955, 1.2955, 1.2955, 1.2955, 1.2955, 1.2955, 1.2955", \
            "1.31277, 1.31277, 1.31277, 1.31277, 1.31277, 1.31277, 1.31277, 1.31277", \
            "1.34126, 1.34126, 1.34126, 1.34126, 1.34126, 1.34126, 1.34126, 1.34126", \
            "1.3798, 1.3798, 1.3798, 1.3798, 1.3798, 1.3798, 1.3798, 1.3798", \
            "1.43674, 1.43674, 1.43674, 1.43674, 1.43674, 1.43674, 1.43674, 1.43674", \
            "1.52055, 1.52055, 1.52055, 1.52055, 1.52055, 1.52055, 1.52055, 1.52055" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "0.462523, 0.462523, 0.462523, 0.462523, 0.462523, 0.462523, 0.462523, 0.462523", \
            "0.462188, 0.462188, 0.462188, 0.462188, 0.462188, 0.462188, 0.462188, 0.462188", \
            "0.462565, 0.462565, 0.462565, 0.462565, 0.462565, 0.462565, 0.462565, 0.462565", \
            "0.462661, 0.462661, 0.462661, 0.462661, 0.462661, 0.462661, 0.462661, 0.462661", \
            "0.462549, 0.462549, 0.462549, 0.462549, 0.462549, 0.462549, 0.462549, 0.462549", \
            "0.462543, 0.462543, 0.462543, 0.462543, 0.462543, 0.462543, 0.462543, 0.462543", \
            "0.46274, 0.46274, 0.46274, 0.46274, 0.46274, 0.46274, 0.46274, 0.46274" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "2.32259, 2.32259, 2.32259, 2.32259, 2.32259, 2.32259, 2.32259, 2.32259", \
            "2.34752, 2.34752, 2.34752, 2.34752, 2.34752, 2.34752, 2.34752, 2.34752", \
            "2.36959, 2.36959, 2.36959, 2.36959, 2.36959, 2.36959, 2.36959, 2.36959", \
            "2.40823, 2.40823, 2.40823, 2.40823, 2.40823, 2.40823, 2.40823, 2.40823", \
            "2.46308, 2.46308, 2.46308, 2.46308, 2.46308, 2.46308, 2.46308, 2.46308", \
            "2.53989, 2.53989, 2.53989, 2.53989, 2.53989, 2.53989, 2.53989, 2.53989", \
            "2.66086, 2.66086, 2.66086, 2.66086, 2.66086, 2.66086, 2.66086, 2.66086" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut30mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15, 22.5");
          values ( \
            "1.40207, 1.40207, 1.40207, 1.40207, 1.40207, 1.40207, 1.40207, 1.40207", \
            "1.40253, 1.40253, 1.40253, 1.40253, 1.40253, 1.40253, 1.40253, 1.40253", \
            "1.40418, 1.40418, 1.40418, 1.40418, 1.40418, 1.40418, 1.40418, 1.40418", \
            "1.4043, 1.4043, 1.4043, 1.4043, 1.4043, 1.4043, 1.4043, 1.4043", \
            "1.40463, 1.40463, 1.40463, 1.40463, 1.40463, 1.40463, 1.40463, 1.40463", \
            "1.40336, 1.40336, 1.40336, 1.40336, 1.40336, 1.40336, 1.40336, 1.40336", \
            "1.4024, 1.4024, 1.4024, 1.4024, 1.4024, 1.4024, 1.4024, 1.4024" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut30mA) {
          current_type : average;
          index_1 ("1.23605, 1.63605, 2.19605, 2.98005, 4.07765, 5.61429, 7.76559, 10.7774, 14.9939, 20.8971, 29.1615");
          values ("0.900041, 0.862296, 0.812053, 0.747741, 0.669502, 0.580101, 0.485034, 0.391329, 0.305643, 0.232408, 0.173158");
        }
        em_max_toggle_rate (em_sg13g2_IOPadInOut30mA) {
          current_type : rms;
          index_1 ("1.23605, 1.63605, 2.19605, 2.98005, 4.07765, 5.61429, 7.76559, 10.7774, 14.9939, 20.8971, 29.1615");
          values ("32.0741, 19.2224, 11.4452, 6.80692, 4.06692, 2.45635, 1.50987, 0.950143, 0.613877, 0.406543, 0.274759");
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
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0739906, 0.0927961, 0.126511, 0.159089, 0.191353, 0.223514", \
            "0.0616319, 0.0804981, 0.115717, 0.149893, 0.183115, 0.215445", \
            "0.0218605, 0.0411327, 0.0759761, 0.109635, 0.142959, 0.176521", \
            "-0.00212384, 0.0174719, 0.0523573, 0.0859253, 0.11919, 0.152284", \
            "-0.141631, -0.120663, -0.0850723, -0.0516294, -0.0187128, 0.0141488", \
            "-0.466507, -0.442321, -0.404481, -0.370745, -0.338053, -0.305577", \
            "-0.789162, -0.762496, -0.722245, -0.687611, -0.654794, -0.622421" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut30mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0569473, 0.0902434, 0.156551, 0.224091, 0.292687, 0.361257", \
            "0.0597888, 0.0938657, 0.161443, 0.228671, 0.297131, 0.365434", \
            "0.0653092, 0.0976478, 0.16465, 0.232794, 0.302037, 0.370179", \
            "0.0676873, 0.0993817, 0.166255, 0.233602, 0.303038, 0.371404", \
            "0.0808728, 0.110511, 0.172739, 0.23821, 0.307816, 0.376256", \
            "0.10375, 0.132368, 0.189675, 0.251185, 0.317431, 0.383475", \
            "0.123056, 0.150548, 0.206592, 0.264597, 0.32861, 0.391906" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut30mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.430859, 0.458116, 0.498613, 0.531935, 0.561852, 0.589941", \
            "0.477527, 0.504706, 0.545185, 0.578405, 0.608289, 0.636344", \
            "0.595448, 0.622654, 0.662891, 0.696257, 0.726118, 0.754227", \
            "0.65788, 0.685138, 0.725395, 0.758611, 0.788477, 0.816698", \
            "0.978574, 1.00564, 1.04624, 1.07931, 1.1092, 1.13717", \
            "1.62962, 1.6569, 1.69701, 1.73027, 1.76019, 1.7882", \
            "2.22634, 2.25331, 2.29388, 2.32698, 2.35686, 2.38488" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut30mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.124308, 0.149508, 0.192246, 0.234883, 0.278317, 0.321472", \
            "0.124455, 0.148908, 0.192797, 0.235566, 0.278242, 0.321255", \
            "0.124561, 0.149016, 0.192039, 0.234456, 0.277709, 0.320326", \
            "0.124493, 0.148932, 0.192648, 0.234507, 0.277414, 0.321454", \
            "0.123955, 0.149239, 0.192715, 0.234515, 0.277491, 0.321399", \
            "0.124265, 0.148826, 0.192498, 0.235743, 0.278494, 0.321724", \
            "0.134072, 0.157239, 0.197997, 0.239635, 0.281429, 0.324061" \
          );
        }
      }
    }
  }
}
