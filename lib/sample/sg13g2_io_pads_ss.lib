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
   Above 105 C: the process specification rates its DC current limits at 105 C, and no published
   activation energy and current exponent for its metals are at hand to derate them to 125 C. This
   library therefore carries no current_type average table, and its max_capacitance follows the
   Joule bound and settling alone. The average-current limits of this corner are unmet.
   Left out: sg13g2_IOPadOut16mA misses the timed_path_out accuracy gate here by 13.70% (the timed-path bench on the release build, out path at 5 pF, rising), so it is not in this
   library until its model passes.
   Left out: sg13g2_IOPadOut30mA misses the timed_path_out accuracy gate here by 13.55% (the timed-path bench on the release build, out path at 5 pF, rising), so it is not in this
   library until its model passes. */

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
    index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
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
      max_transition : 16.8763;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "2.3169, 2.98812, 3.65367, 4.3176, 6.30751, 8.29649, 11.6107", \
            "2.33867, 3.00989, 3.67532, 4.33957, 6.32927, 8.31829, 11.6324", \
            "2.35495, 3.02616, 3.69164, 4.35577, 6.34558, 8.33452, 11.6488", \
            "2.3867, 3.05794, 3.72339, 4.38759, 6.37736, 8.36625, 11.6806", \
            "2.42936, 3.10057, 3.76611, 4.43013, 6.42012, 8.40895, 11.7233", \
            "2.48082, 3.15204, 3.81756, 4.48164, 6.4716, 8.46052, 11.7748", \
            "2.54035, 3.21156, 3.87718, 4.54114, 6.53122, 8.52013, 11.8344" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.44598, 2.81085, 4.18752, 5.56688, 9.70971, 13.8535, 20.7611", \
            "1.44531, 2.81004, 4.1875, 5.56719, 9.70986, 13.8539, 20.7615", \
            "1.44572, 2.81006, 4.18762, 5.5672, 9.70965, 13.8541, 20.7617", \
            "1.44455, 2.80988, 4.1876, 5.5672, 9.70995, 13.8539, 20.7609", \
            "1.44473, 2.81033, 4.1875, 5.56678, 9.70986, 13.8542, 20.7618", \
            "1.44471, 2.81082, 4.18756, 5.56692, 9.70951, 13.8542, 20.7616", \
            "1.44568, 2.80993, 4.18688, 5.56742, 9.70989, 13.8534, 20.762" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "2.34173, 3.00238, 3.66141, 4.31836, 6.28919, 8.25653, 11.5325", \
            "2.36411, 3.02555, 3.68374, 4.34143, 6.3119, 8.27889, 11.5552", \
            "2.38304, 3.04337, 3.7024, 4.36015, 6.32969, 8.29836, 11.574", \
            "2.42383, 3.08381, 3.74151, 4.39925, 6.37084, 8.33908, 11.6161", \
            "2.49558, 3.1547, 3.81255, 4.47081, 6.44188, 8.41116, 11.6892", \
            "2.61403, 3.27284, 3.93078, 4.58892, 6.56113, 8.5312, 11.8114", \
            "2.78891, 3.44834, 4.1061, 4.76441, 6.73795, 8.71009, 11.9931" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.33847, 2.62824, 3.92513, 5.22536, 9.12881, 13.0324, 19.54", \
            "1.33865, 2.62821, 3.92581, 5.22524, 9.12833, 13.0324, 19.54", \
            "1.33927, 2.6278, 3.92594, 5.22533, 9.12878, 13.0324, 19.5399", \
            "1.3405, 2.62805, 3.92596, 5.22544, 9.12877, 13.0325, 19.5399", \
            "1.34103, 2.62783, 3.92599, 5.2256, 9.12846, 13.0325, 19.5399", \
            "1.34088, 2.62804, 3.92599, 5.22567, 9.12911, 13.0326, 19.54", \
            "1.34064, 2.62752, 3.92615, 5.22617, 9.12941, 13.0328, 19.5402" \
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
            "2.30006, 2.96968, 3.63455, 4.29823, 6.28765, 8.27621, 11.5902", \
            "2.31857, 2.98814, 3.65303, 4.31675, 6.30617, 8.29489, 11.6087", \
            "2.3347, 3.00433, 3.66919, 4.33288, 6.3223, 8.31085, 11.6249", \
            "2.36445, 3.03399, 3.69886, 4.36271, 6.352, 8.3406, 11.6546", \
            "2.40409, 3.07366, 3.73858, 4.40226, 6.39167, 8.38024, 11.6944", \
            "2.45276, 3.12241, 3.78725, 4.45094, 6.44035, 8.42891, 11.7429", \
            "2.50841, 3.17799, 3.84291, 4.50667, 6.49603, 8.48452, 11.7985" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.44784, 2.8105, 4.18724, 5.56706, 9.70935, 13.8532, 20.7607", \
            "1.44735, 2.81033, 4.18772, 5.56685, 9.70944, 13.8534, 20.7607", \
            "1.44757, 2.81052, 4.18718, 5.56707, 9.70923, 13.8533, 20.7609", \
            "1.44935, 2.81045, 4.1874, 5.56722, 9.70926, 13.8534, 20.7609", \
            "1.44807, 2.81094, 4.18729, 5.56706, 9.70938, 13.8532, 20.7608", \
            "1.44757, 2.81004, 4.18714, 5.56707, 9.70925, 13.8532, 20.7609", \
            "1.4471, 2.81064, 4.18708, 5.56723, 9.70929, 13.8533, 20.7607" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "2.31257, 2.97656, 3.63619, 4.29518, 6.27033, 8.24483, 11.5359", \
            "2.33441, 2.99835, 3.65803, 4.31699, 6.29216, 8.26667, 11.5577", \
            "2.34968, 3.01357, 3.67324, 4.33224, 6.30738, 8.28194, 11.573", \
            "2.37503, 3.03898, 3.69865, 4.35763, 6.33279, 8.30729, 11.5982", \
            "2.40829, 3.07223, 3.73193, 4.39091, 6.36603, 8.34054, 11.6314", \
            "2.45259, 3.11653, 3.77622, 4.43521, 6.41033, 8.38484, 11.6753", \
            "2.49283, 3.15682, 3.81645, 4.4753, 6.45058, 8.42479, 11.7163" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.33825, 2.62783, 3.92612, 5.22567, 9.1282, 13.0318, 19.5389", \
            "1.33825, 2.62837, 3.92609, 5.22568, 9.1282, 13.0318, 19.5389", \
            "1.3378, 2.62819, 3.92614, 5.22568, 9.128, 13.0319, 19.5389", \
            "1.33825, 2.62817, 3.92611, 5.22567, 9.1282, 13.0318, 19.539", \
            "1.33826, 2.62811, 3.92616, 5.22567, 9.12819, 13.0318, 19.539", \
            "1.33826, 2.62807, 3.92617, 5.22568, 9.1282, 13.0318, 19.539", \
            "1.33775, 2.62779, 3.92612, 5.22507, 9.12819, 13.0319, 19.5389" \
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
            "1.50617, 1.50617, 1.50617, 1.50617, 1.50617, 1.50617, 1.50617", \
            "1.5317, 1.5317, 1.5317, 1.5317, 1.5317, 1.5317, 1.5317", \
            "1.55328, 1.55328, 1.55328, 1.55328, 1.55328, 1.55328, 1.55328", \
            "1.59267, 1.59267, 1.59267, 1.59267, 1.59267, 1.59267, 1.59267", \
            "1.64769, 1.64769, 1.64769, 1.64769, 1.64769, 1.64769, 1.64769", \
            "1.72361, 1.72361, 1.72361, 1.72361, 1.72361, 1.72361, 1.72361", \
            "1.8355, 1.8355, 1.8355, 1.8355, 1.8355, 1.8355, 1.8355" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.274554, 0.274554, 0.274554, 0.274554, 0.274554, 0.274554, 0.274554", \
            "0.274594, 0.274594, 0.274594, 0.274594, 0.274594, 0.274594, 0.274594", \
            "0.27463, 0.27463, 0.27463, 0.27463, 0.27463, 0.27463, 0.27463", \
            "0.275129, 0.275129, 0.275129, 0.275129, 0.275129, 0.275129, 0.275129", \
            "0.274676, 0.274676, 0.274676, 0.274676, 0.274676, 0.274676, 0.274676", \
            "0.276406, 0.276406, 0.276406, 0.276406, 0.276406, 0.276406, 0.276406", \
            "0.275139, 0.275139, 0.275139, 0.275139, 0.275139, 0.275139, 0.275139" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.83094, 1.83094, 1.83094, 1.83094, 1.83094, 1.83094, 1.83094", \
            "1.8557, 1.8557, 1.8557, 1.8557, 1.8557, 1.8557, 1.8557", \
            "1.87828, 1.87828, 1.87828, 1.87828, 1.87828, 1.87828, 1.87828", \
            "1.92596, 1.92596, 1.92596, 1.92596, 1.92596, 1.92596, 1.92596", \
            "1.99777, 1.99777, 1.99777, 1.99777, 1.99777, 1.99777, 1.99777", \
            "2.10908, 2.10908, 2.10908, 2.10908, 2.10908, 2.10908, 2.10908", \
            "2.26516, 2.26516, 2.26516, 2.26516, 2.26516, 2.26516, 2.26516" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.311647, 0.311647, 0.311647, 0.311647, 0.311647, 0.311647, 0.311647", \
            "0.311646, 0.311646, 0.311646, 0.311646, 0.311646, 0.311646, 0.311646", \
            "0.311635, 0.311635, 0.311635, 0.311635, 0.311635, 0.311635, 0.311635", \
            "0.311722, 0.311722, 0.311722, 0.311722, 0.311722, 0.311722, 0.311722", \
            "0.311729, 0.311729, 0.311729, 0.311729, 0.311729, 0.311729, 0.311729", \
            "0.311535, 0.311535, 0.311535, 0.311535, 0.311535, 0.311535, 0.311535", \
            "0.311174, 0.311174, 0.311174, 0.311174, 0.311174, 0.311174, 0.311174" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.13317, 1.53317, 2.09317, 2.87717, 3.97477, 5.51141, 7.66271, 10.6745, 14.8911");
          values ("1.60803, 1.15686, 0.83073, 0.595739, 0.426791, 0.305529, 0.218605, 0.156356, 0.111806");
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
            "0.117277, 0.14514, 0.197882, 0.249636, 0.301125, 0.352431", \
            "0.11817, 0.148573, 0.203512, 0.255446, 0.306951, 0.35833", \
            "0.0975806, 0.128002, 0.184133, 0.238629, 0.292337, 0.344957", \
            "0.0824534, 0.113109, 0.169061, 0.223173, 0.277056, 0.330504", \
            "-0.0179965, 0.0142934, 0.0706957, 0.124477, 0.177545, 0.230528", \
            "-0.276711, -0.241078, -0.182585, -0.128866, -0.0761823, -0.0235992", \
            "-0.546202, -0.507508, -0.4462, -0.391916, -0.339298, -0.287296" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0832172, 0.134299, 0.239694, 0.346417, 0.452743, 0.559416", \
            "0.0913009, 0.142758, 0.245766, 0.351219, 0.45707, 0.562629", \
            "0.0968886, 0.148932, 0.255008, 0.359023, 0.464618, 0.570266", \
            "0.0999747, 0.151377, 0.256704, 0.362782, 0.467347, 0.572496", \
            "0.114481, 0.163155, 0.264922, 0.368345, 0.474876, 0.581601", \
            "0.140926, 0.186928, 0.282776, 0.381638, 0.486635, 0.591251", \
            "0.163493, 0.208222, 0.299027, 0.396708, 0.497176, 0.600752" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.646908, 0.690369, 0.755387, 0.808669, 0.857207, 0.90283", \
            "0.67843, 0.721661, 0.78647, 0.83987, 0.888472, 0.93378", \
            "0.785112, 0.828312, 0.893122, 0.946599, 0.994951, 1.04052", \
            "0.844321, 0.887782, 0.952397, 1.00584, 1.05412, 1.0999", \
            "1.15726, 1.20088, 1.26555, 1.31885, 1.36693, 1.41253", \
            "1.80167, 1.84524, 1.9099, 1.96297, 2.01125, 2.05713", \
            "2.39739, 2.44068, 2.50524, 2.55823, 2.60686, 2.65248" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.196258, 0.235271, 0.30482, 0.372969, 0.443631, 0.511865", \
            "0.195605, 0.235426, 0.304845, 0.373616, 0.443172, 0.512756", \
            "0.195527, 0.234933, 0.304717, 0.373459, 0.443332, 0.512713", \
            "0.196105, 0.234581, 0.304719, 0.373148, 0.443581, 0.512759", \
            "0.196078, 0.234501, 0.304649, 0.373888, 0.442017, 0.513452", \
            "0.19608, 0.234872, 0.304841, 0.374305, 0.443586, 0.512305", \
            "0.196459, 0.235589, 0.305362, 0.373981, 0.444213, 0.512753" \
          );
        }
      }
    }
  }
}
