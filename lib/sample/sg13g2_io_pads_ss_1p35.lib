/* sg13g2_io_pads_ss_1p35: output, three-state and bidirectional pads of the
   IHP SG13G2 I/O library at corner ss_1p35.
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
   Joule bound and settling alone. The average-current limits of this corner are unmet. */

library (sg13g2_io_pads_ss_1p35) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.35;
  nom_temperature : 125;
  operating_conditions (ss_1p35) {
    process : 1;
    voltage : 1.35;
    temperature : 125;
  }
  default_operating_conditions : ss_1p35;
  voltage_map (vdd, 1.35);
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
    vih : 1.35;
    vimin : 0;
    vimax : 1.35;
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
    index_1 ("1.13332, 1.53332, 2.09332, 2.87732, 3.97492, 5.51156, 7.66286, 10.6747, 14.8912");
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
      capacitance : 0.0325059;
      rise_capacitance : 0.0325681;
      fall_capacitance : 0.0324436;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.026238;
      rise_capacitance : 0.0257512;
      fall_capacitance : 0.0267249;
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
      capacitance : 0.133323;
      rise_capacitance : 0.133308;
      fall_capacitance : 0.133339;
      max_capacitance : 12.2954;
      max_transition : 17.3681;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.96217, 2.63354, 3.29897, 3.96306, 5.95289, 7.94179, 11.2561", \
            "1.97666, 2.64809, 3.31346, 3.97756, 5.96739, 7.95614, 11.2706", \
            "1.98609, 2.65748, 3.32289, 3.98698, 5.97686, 7.96568, 11.28", \
            "1.9998, 2.67122, 3.33662, 4.0007, 5.99061, 7.97935, 11.2938", \
            "2.01504, 2.68645, 3.35184, 4.01594, 6.00588, 7.99464, 11.3089", \
            "2.02925, 2.70066, 3.36606, 4.03015, 6.02002, 8.00899, 11.3232", \
            "2.03388, 2.70535, 3.37071, 4.03489, 6.02484, 8.01352, 11.3279" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.44708, 2.80957, 4.1872, 5.56688, 9.70962, 13.8535, 20.7614", \
            "1.44654, 2.81047, 4.18723, 5.56689, 9.70919, 13.8538, 20.7617", \
            "1.44638, 2.80945, 4.18723, 5.56688, 9.70939, 13.853, 20.7616", \
            "1.44534, 2.81058, 4.18732, 5.56688, 9.70905, 13.8538, 20.7612", \
            "1.44642, 2.80937, 4.18715, 5.56688, 9.70962, 13.8539, 20.7611", \
            "1.44654, 2.81037, 4.18729, 5.56654, 9.70954, 13.8539, 20.7614", \
            "1.4448, 2.80982, 4.18728, 5.56718, 9.70923, 13.8542, 20.761" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.39034, 2.05009, 2.708, 3.36508, 5.3339, 7.30043, 10.5756", \
            "1.40817, 2.06767, 2.7254, 3.3825, 5.35147, 7.31814, 10.5936", \
            "1.42303, 2.08218, 2.73972, 3.39677, 5.36591, 7.33274, 10.6082", \
            "1.45521, 2.11382, 2.77113, 3.42829, 5.39775, 7.36499, 10.641", \
            "1.5093, 2.16771, 2.82511, 3.48225, 5.4525, 7.42046, 10.6976", \
            "1.59806, 2.25688, 2.91447, 3.572, 5.54373, 7.51318, 10.7925", \
            "1.7538, 2.41391, 3.07231, 3.73037, 5.70388, 7.6758, 10.9584" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.33512, 2.62602, 3.92562, 5.22598, 9.13067, 13.0346, 19.5423", \
            "1.33548, 2.62611, 3.92562, 5.22598, 9.13069, 13.0346, 19.5422", \
            "1.33685, 2.62615, 3.92563, 5.22598, 9.1307, 13.0346, 19.5422", \
            "1.33756, 2.62624, 3.92564, 5.22598, 9.13073, 13.0351, 19.5422", \
            "1.33677, 2.62627, 3.92562, 5.22598, 9.13077, 13.0348, 19.5426", \
            "1.33733, 2.6262, 3.92563, 5.22604, 9.13086, 13.0353, 19.5415", \
            "1.33448, 2.62601, 3.92569, 5.22629, 9.13107, 13.035, 19.5425" \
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
            "1.94669, 2.61651, 3.28141, 3.94518, 5.93444, 7.92314, 11.2371", \
            "1.96159, 2.63139, 3.29629, 3.96006, 5.94933, 7.93801, 11.252", \
            "1.97148, 2.64133, 3.30621, 3.96997, 5.95923, 7.94793, 11.2619", \
            "1.98638, 2.65622, 3.32118, 3.98485, 5.97416, 7.96286, 11.2769", \
            "2.00463, 2.67448, 3.33939, 4.0031, 5.9924, 7.98112, 11.295", \
            "2.02303, 2.69283, 3.35775, 4.02154, 6.01077, 7.99951, 11.3135", \
            "2.03407, 2.70391, 3.3689, 4.03265, 6.02197, 8.01058, 11.3246" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.44889, 2.80982, 4.18732, 5.56692, 9.70931, 13.8531, 20.7607", \
            "1.44899, 2.80981, 4.1873, 5.56691, 9.70931, 13.8531, 20.7605", \
            "1.44901, 2.81006, 4.18703, 5.56691, 9.70931, 13.8531, 20.7607", \
            "1.44877, 2.81079, 4.18733, 5.56691, 9.70932, 13.8531, 20.7607", \
            "1.44937, 2.80994, 4.18711, 5.56691, 9.70931, 13.8531, 20.7606", \
            "1.449, 2.81018, 4.18736, 5.56692, 9.70931, 13.8531, 20.7608", \
            "1.44896, 2.81018, 4.18711, 5.5665, 9.70921, 13.8532, 20.7607" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.35381, 2.01756, 2.67722, 3.3362, 5.31157, 7.28609, 10.5766", \
            "1.36907, 2.03282, 2.69248, 3.35146, 5.32683, 7.30135, 10.592", \
            "1.37703, 2.04098, 2.70078, 3.35962, 5.33498, 7.30948, 10.6001", \
            "1.38906, 2.05296, 2.71277, 3.37162, 5.34696, 7.32151, 10.6121", \
            "1.40235, 2.0662, 2.726, 3.38484, 5.36015, 7.33467, 10.6253", \
            "1.41286, 2.07693, 2.73663, 3.39562, 5.37088, 7.34543, 10.636", \
            "1.41303, 2.07679, 2.73665, 3.39562, 5.37083, 7.34539, 10.636" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.3312, 2.62597, 3.92554, 5.22595, 9.13031, 13.034, 19.5404", \
            "1.33118, 2.62597, 3.92554, 5.22595, 9.13031, 13.034, 19.5403", \
            "1.33227, 2.62598, 3.92552, 5.22595, 9.1303, 13.0339, 19.5404", \
            "1.33271, 2.62597, 3.92552, 5.22595, 9.13031, 13.034, 19.5405", \
            "1.3321, 2.62596, 3.92553, 5.22596, 9.1303, 13.0339, 19.5406", \
            "1.33215, 2.62596, 3.92554, 5.22595, 9.1303, 13.034, 19.5407", \
            "1.33072, 2.62587, 3.92552, 5.22595, 9.13032, 13.034, 19.5407" \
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
            "1.14439, 1.14439, 1.14439, 1.14439, 1.14439, 1.14439, 1.14439", \
            "1.16624, 1.16624, 1.16624, 1.16624, 1.16624, 1.16624, 1.16624", \
            "1.18147, 1.18147, 1.18147, 1.18147, 1.18147, 1.18147, 1.18147", \
            "1.2067, 1.2067, 1.2067, 1.2067, 1.2067, 1.2067, 1.2067", \
            "1.24403, 1.24403, 1.24403, 1.24403, 1.24403, 1.24403, 1.24403", \
            "1.30172, 1.30172, 1.30172, 1.30172, 1.30172, 1.30172, 1.30172", \
            "1.39363, 1.39363, 1.39363, 1.39363, 1.39363, 1.39363, 1.39363" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.274761, 0.274761, 0.274761, 0.274761, 0.274761, 0.274761, 0.274761", \
            "0.272182, 0.272182, 0.272182, 0.272182, 0.272182, 0.272182, 0.272182", \
            "0.272761, 0.272761, 0.272761, 0.272761, 0.272761, 0.272761, 0.272761", \
            "0.272862, 0.272862, 0.272862, 0.272862, 0.272862, 0.272862, 0.272862", \
            "0.275111, 0.275111, 0.275111, 0.275111, 0.275111, 0.275111, 0.275111", \
            "0.274851, 0.274851, 0.274851, 0.274851, 0.274851, 0.274851, 0.274851", \
            "0.272049, 0.272049, 0.272049, 0.272049, 0.272049, 0.272049, 0.272049" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.903009, 0.903009, 0.903009, 0.903009, 0.903009, 0.903009, 0.903009", \
            "0.925492, 0.925492, 0.925492, 0.925492, 0.925492, 0.925492, 0.925492", \
            "0.944391, 0.944391, 0.944391, 0.944391, 0.944391, 0.944391, 0.944391", \
            "0.979799, 0.979799, 0.979799, 0.979799, 0.979799, 0.979799, 0.979799", \
            "1.03113, 1.03113, 1.03113, 1.03113, 1.03113, 1.03113, 1.03113", \
            "1.10955, 1.10955, 1.10955, 1.10955, 1.10955, 1.10955, 1.10955", \
            "1.24269, 1.24269, 1.24269, 1.24269, 1.24269, 1.24269, 1.24269" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.244738, 0.244738, 0.244738, 0.244738, 0.244738, 0.244738, 0.244738", \
            "0.244735, 0.244735, 0.244735, 0.244735, 0.244735, 0.244735, 0.244735", \
            "0.244742, 0.244742, 0.244742, 0.244742, 0.244742, 0.244742, 0.244742", \
            "0.244728, 0.244728, 0.244728, 0.244728, 0.244728, 0.244728, 0.244728", \
            "0.244655, 0.244655, 0.244655, 0.244655, 0.244655, 0.244655, 0.244655", \
            "0.244734, 0.244734, 0.244734, 0.244734, 0.244734, 0.244734, 0.244734", \
            "0.244761, 0.244761, 0.244761, 0.244761, 0.244761, 0.244761, 0.244761" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.13332, 1.53332, 2.09332, 2.87732, 3.97492, 5.51156, 7.66286, 10.6747, 14.8912");
          values ("1.60178, 1.1535, 0.828974, 0.594831, 0.426325, 0.305292, 0.218488, 0.1563, 0.111779");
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
            "0.102075, 0.122151, 0.159284, 0.195477, 0.231324, 0.267018", \
            "0.103905, 0.125265, 0.164281, 0.201066, 0.237005, 0.272746", \
            "0.0859473, 0.108106, 0.147127, 0.184557, 0.221589, 0.258458", \
            "0.0717244, 0.0942879, 0.133549, 0.170894, 0.207747, 0.244506", \
            "-0.0248044, 6.64998e-05, 0.0408101, 0.0780958, 0.114696, 0.150969", \
            "-0.275566, -0.247291, -0.202812, -0.164001, -0.127469, -0.0915965", \
            "-0.536837, -0.505779, -0.457971, -0.417864, -0.38051, -0.344418" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0636241, 0.0995191, 0.173205, 0.248578, 0.323899, 0.400613", \
            "0.0698275, 0.106218, 0.178955, 0.253428, 0.328448, 0.403979", \
            "0.0777811, 0.113417, 0.186119, 0.260415, 0.334614, 0.40964", \
            "0.0815084, 0.116819, 0.188127, 0.263975, 0.337509, 0.412204", \
            "0.0986031, 0.132889, 0.200907, 0.270972, 0.346267, 0.419255", \
            "0.12834, 0.161885, 0.226475, 0.293911, 0.362489, 0.433184", \
            "0.151832, 0.185955, 0.248625, 0.313037, 0.381946, 0.448006" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.381793, 0.409279, 0.453009, 0.489703, 0.523341, 0.555316", \
            "0.426757, 0.454329, 0.49778, 0.534449, 0.568124, 0.600137", \
            "0.537652, 0.565134, 0.608669, 0.64539, 0.678989, 0.710926", \
            "0.596004, 0.623606, 0.666948, 0.703664, 0.737252, 0.76926", \
            "0.894952, 0.922539, 0.96589, 1.00249, 1.0361, 1.06805", \
            "1.49257, 1.52088, 1.56458, 1.60129, 1.63496, 1.66682", \
            "2.00836, 2.03936, 2.08724, 2.12633, 2.16149, 2.19457" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.11915, 0.147555, 0.19862, 0.248498, 0.298214, 0.34876", \
            "0.118911, 0.146798, 0.19838, 0.248116, 0.298261, 0.348518", \
            "0.118765, 0.147275, 0.197991, 0.248463, 0.297513, 0.348277", \
            "0.11879, 0.146672, 0.198331, 0.248116, 0.297718, 0.347847", \
            "0.11887, 0.146782, 0.198599, 0.248429, 0.298129, 0.348549", \
            "0.138342, 0.164113, 0.211645, 0.259153, 0.307743, 0.356198", \
            "0.16768, 0.194046, 0.240759, 0.285179, 0.331962, 0.379082" \
          );
        }
      }
    }
  }
}
