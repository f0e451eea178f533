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
   toggle is one transition of the pad. */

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
    index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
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
      max_transition : 13.3112;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.23998, 1.67766, 2.11059, 2.54221, 3.83526, 5.12719, 7.28008", \
            "1.25053, 1.68823, 2.12118, 2.55289, 3.84585, 5.13774, 7.29056", \
            "1.25601, 1.69369, 2.12669, 2.55842, 3.85131, 5.14334, 7.2959", \
            "1.26372, 1.70139, 2.13443, 2.56607, 3.85899, 5.15094, 7.30363", \
            "1.27096, 1.70864, 2.14162, 2.57336, 3.86626, 5.15829, 7.31078", \
            "1.27463, 1.71235, 2.14542, 2.57707, 3.86973, 5.16201, 7.31471", \
            "1.26374, 1.70145, 2.13437, 2.56608, 3.85915, 5.15092, 7.304" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.94015, 1.82164, 2.71246, 3.60395, 6.28392, 8.96375, 13.4324", \
            "0.940046, 1.82161, 2.71246, 3.60406, 6.28286, 8.96322, 13.431", \
            "0.939982, 1.82143, 2.71237, 3.60442, 6.28348, 8.96442, 13.4322", \
            "0.940472, 1.82144, 2.71206, 3.60439, 6.28402, 8.96451, 13.4325", \
            "0.940234, 1.82151, 2.71245, 3.60395, 6.28324, 8.96367, 13.4309", \
            "0.939176, 1.8205, 2.71167, 3.60475, 6.28376, 8.96428, 13.4311", \
            "0.94014, 1.82194, 2.7122, 3.60517, 6.28436, 8.965, 13.4324" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.846073, 1.27431, 1.70053, 2.12626, 3.40344, 4.68072, 6.80901", \
            "0.861907, 1.28958, 1.71561, 2.14129, 3.41833, 4.69533, 6.82389", \
            "0.875242, 1.30262, 1.72843, 2.15408, 3.43108, 4.70809, 6.83638", \
            "0.903088, 1.33023, 1.75589, 2.18152, 3.45845, 4.73526, 6.86357", \
            "0.948164, 1.37543, 1.80121, 2.2268, 3.50379, 4.78067, 6.90888", \
            "1.02596, 1.45373, 1.88003, 2.30576, 3.58301, 4.8601, 6.98846", \
            "1.1656, 1.59482, 2.02181, 2.44785, 3.72569, 5.00309, 7.13165" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.846459, 1.66754, 2.49335, 3.3192, 5.79949, 8.27918, 12.4145", \
            "0.847402, 1.66766, 2.49327, 3.31917, 5.79951, 8.27927, 12.4133", \
            "0.847803, 1.66773, 2.49323, 3.31917, 5.79956, 8.27931, 12.4134", \
            "0.84912, 1.66774, 2.49334, 3.31919, 5.79955, 8.27931, 12.4126", \
            "0.848025, 1.66783, 2.49324, 3.3192, 5.79959, 8.27939, 12.4134", \
            "0.846887, 1.66765, 2.49336, 3.31936, 5.79971, 8.27949, 12.4128", \
            "0.844466, 1.66715, 2.49338, 3.31955, 5.79999, 8.27975, 12.4131" \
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
            "1.23005, 1.66648, 2.09897, 2.53049, 3.82283, 5.11449, 7.26694", \
            "1.24213, 1.67856, 2.11116, 2.54246, 3.83489, 5.12657, 7.27903", \
            "1.24876, 1.68523, 2.1178, 2.54917, 3.84156, 5.13322, 7.28569", \
            "1.25932, 1.69579, 2.12836, 2.55977, 3.8521, 5.14379, 7.29626", \
            "1.27103, 1.7075, 2.14001, 2.57147, 3.86385, 5.15542, 7.3079", \
            "1.2814, 1.71782, 2.15035, 2.58174, 3.8741, 5.16577, 7.31824", \
            "1.28341, 1.71989, 2.15247, 2.58385, 3.87619, 5.16789, 7.32039" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.941709, 1.82229, 2.71226, 3.60451, 6.28313, 8.96283, 13.4304", \
            "0.940648, 1.82167, 2.71192, 3.60381, 6.28319, 8.96307, 13.4301", \
            "0.940756, 1.82189, 2.71223, 3.60427, 6.28301, 8.96302, 13.4305", \
            "0.942155, 1.82193, 2.71223, 3.60415, 6.28303, 8.96297, 13.4303", \
            "0.942319, 1.82085, 2.71246, 3.60417, 6.28275, 8.96302, 13.4304", \
            "0.941637, 1.82191, 2.71239, 3.60405, 6.2832, 8.96314, 13.4306", \
            "0.942015, 1.82253, 2.71207, 3.60423, 6.28305, 8.9632, 13.4306" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.820584, 1.25169, 1.67903, 2.1054, 3.38331, 4.66061, 6.78914", \
            "0.831994, 1.26315, 1.69045, 2.1168, 3.39473, 4.67203, 6.80061", \
            "0.8374, 1.26851, 1.69585, 2.12222, 3.40012, 4.67743, 6.80602", \
            "0.844943, 1.27604, 1.70339, 2.12971, 3.40766, 4.68493, 6.81356", \
            "0.851638, 1.28255, 1.71006, 2.13644, 3.41432, 4.69165, 6.82022", \
            "0.853437, 1.2847, 1.71198, 2.13845, 3.41642, 4.69369, 6.82232", \
            "0.840216, 1.27135, 1.69848, 2.12496, 3.40288, 4.68032, 6.8089" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.843643, 1.66745, 2.49327, 3.31918, 5.79893, 8.27813, 12.411", \
            "0.844011, 1.66753, 2.49326, 3.31918, 5.79893, 8.27817, 12.411", \
            "0.843648, 1.66746, 2.49327, 3.31918, 5.79893, 8.27813, 12.4111", \
            "0.844131, 1.66742, 2.49322, 3.31918, 5.79893, 8.27813, 12.4109", \
            "0.843615, 1.66756, 2.49328, 3.31919, 5.79894, 8.27816, 12.4108", \
            "0.843141, 1.66738, 2.49323, 3.31916, 5.79894, 8.27814, 12.4113", \
            "0.844193, 1.66714, 2.49303, 3.31912, 5.79892, 8.27828, 12.4112" \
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
            "0.713889, 0.713889, 0.713889, 0.713889, 0.713889, 0.713889, 0.713889", \
            "0.732875, 0.732875, 0.732875, 0.732875, 0.732875, 0.732875, 0.732875", \
            "0.743927, 0.743927, 0.743927, 0.743927, 0.743927, 0.743927, 0.743927", \
            "0.763769, 0.763769, 0.763769, 0.763769, 0.763769, 0.763769, 0.763769", \
            "0.793858, 0.793858, 0.793858, 0.793858, 0.793858, 0.793858, 0.793858", \
            "0.84224, 0.84224, 0.84224, 0.84224, 0.84224, 0.84224, 0.84224", \
            "0.922039, 0.922039, 0.922039, 0.922039, 0.922039, 0.922039, 0.922039" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.16592, 0.16592, 0.16592, 0.16592, 0.16592, 0.16592, 0.16592", \
            "0.165129, 0.165129, 0.165129, 0.165129, 0.165129, 0.165129, 0.165129", \
            "0.165723, 0.165723, 0.165723, 0.165723, 0.165723, 0.165723, 0.165723", \
            "0.164742, 0.164742, 0.164742, 0.164742, 0.164742, 0.164742, 0.164742", \
            "0.165892, 0.165892, 0.165892, 0.165892, 0.165892, 0.165892, 0.165892", \
            "0.165742, 0.165742, 0.165742, 0.165742, 0.165742, 0.165742, 0.165742", \
            "0.164647, 0.164647, 0.164647, 0.164647, 0.164647, 0.164647, 0.164647" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.544127, 0.544127, 0.544127, 0.544127, 0.544127, 0.544127, 0.544127", \
            "0.565391, 0.565391, 0.565391, 0.565391, 0.565391, 0.565391, 0.565391", \
            "0.580737, 0.580737, 0.580737, 0.580737, 0.580737, 0.580737, 0.580737", \
            "0.607783, 0.607783, 0.607783, 0.607783, 0.607783, 0.607783, 0.607783", \
            "0.647432, 0.647432, 0.647432, 0.647432, 0.647432, 0.647432, 0.647432", \
            "0.712807, 0.712807, 0.712807, 0.712807, 0.712807, 0.712807, 0.712807", \
            "0.822336, 0.822336, 0.822336, 0.822336, 0.822336, 0.822336, 0.822336" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.165996, 0.165996, 0.165996, 0.165996, 0.165996, 0.165996, 0.165996", \
            "0.165978, 0.165978, 0.165978, 0.165978, 0.165978, 0.165978, 0.165978", \
            "0.165969, 0.165969, 0.165969, 0.165969, 0.165969, 0.165969, 0.165969", \
            "0.165921, 0.165921, 0.165921, 0.165921, 0.165921, 0.165921, 0.165921", \
            "0.165924, 0.165924, 0.165924, 0.165924, 0.165924, 0.165924, 0.165924", \
            "0.165949, 0.165949, 0.165949, 0.165949, 0.165949, 0.165949, 0.165949", \
            "0.166193, 0.166193, 0.166193, 0.166193, 0.166193, 0.166193, 0.166193" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : average;
          index_1 ("1.12826, 1.52826, 2.08826, 2.87226, 3.96986, 5.5065, 7.65779, 10.6696, 14.8861");
          values ("0.603281, 0.452152, 0.334663, 0.259901, 0.187778, 0.135394, 0.0974132, 0.0699596, 0.0501721");
        }
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.12826, 1.52826, 2.08826, 2.87226, 3.96986, 5.5065, 7.65779, 10.6696, 14.8861");
          values ("0.905638, 0.650372, 0.466602, 0.334457, 0.239552, 0.171466, 0.122666, 0.0877196, 0.0627101");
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
            "0.0663046, 0.0799984, 0.104751, 0.128317, 0.151682, 0.174828", \
            "0.0558613, 0.0697686, 0.0948379, 0.119117, 0.143087, 0.166882", \
            "0.0181537, 0.0327983, 0.0580798, 0.0820946, 0.105811, 0.12951", \
            "-0.0049456, 0.0100471, 0.0356057, 0.0595266, 0.0832297, 0.106704", \
            "-0.140387, -0.123617, -0.096577, -0.0723599, -0.0488966, -0.0256927", \
            "-0.455815, -0.436393, -0.406189, -0.38063, -0.35687, -0.333689", \
            "-0.768596, -0.747518, -0.714435, -0.687322, -0.662902, -0.63958" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0447096, 0.068951, 0.118171, 0.167782, 0.218456, 0.269222", \
            "0.0485603, 0.0724194, 0.121757, 0.171552, 0.22185, 0.272481", \
            "0.0556327, 0.0784065, 0.125856, 0.175722, 0.225398, 0.275373", \
            "0.0590542, 0.0814714, 0.12799, 0.177101, 0.226548, 0.27684", \
            "0.073757, 0.0959322, 0.13959, 0.185712, 0.233818, 0.283051", \
            "0.0978188, 0.120581, 0.162435, 0.20534, 0.24987, 0.295834", \
            "0.116104, 0.139436, 0.181451, 0.222865, 0.26593, 0.309652" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.265363, 0.282632, 0.310294, 0.333664, 0.354958, 0.375262", \
            "0.31743, 0.334738, 0.362426, 0.385664, 0.406991, 0.427243", \
            "0.433478, 0.450747, 0.47833, 0.501543, 0.522812, 0.543103", \
            "0.492974, 0.510242, 0.537873, 0.561103, 0.582422, 0.60267", \
            "0.794144, 0.811235, 0.838644, 0.861857, 0.883127, 0.903283", \
            "1.36453, 1.38377, 1.41399, 1.43919, 1.46162, 1.48282", \
            "1.85498, 1.87563, 1.90822, 1.93529, 1.95904, 1.98074" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0774323, 0.0955156, 0.12887, 0.160969, 0.193172, 0.225586", \
            "0.0772226, 0.0954328, 0.1286, 0.160928, 0.192677, 0.225646", \
            "0.076975, 0.0949775, 0.128548, 0.160883, 0.19315, 0.225511", \
            "0.0770839, 0.0951706, 0.128529, 0.160549, 0.193087, 0.225628", \
            "0.0800527, 0.0974021, 0.129975, 0.161857, 0.194311, 0.225964", \
            "0.111692, 0.128157, 0.159021, 0.188143, 0.217418, 0.247628", \
            "0.136853, 0.153309, 0.183342, 0.212394, 0.241172, 0.270512" \
          );
        }
      }
    }
  }
}
