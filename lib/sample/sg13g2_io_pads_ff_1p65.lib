/* sg13g2_io_pads_ff_1p65: output, three-state and bidirectional pads of the
   IHP SG13G2 I/O library at corner ff_1p65.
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

library (sg13g2_io_pads_ff_1p65) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.65;
  nom_temperature : -40;
  operating_conditions (ff_1p65) {
    process : 1;
    voltage : 1.65;
    temperature : -40;
  }
  default_operating_conditions : ff_1p65;
  voltage_map (vdd, 1.65);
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
    vih : 1.65;
    vimin : 0;
    vimax : 1.65;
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
    index_1 ("1.12355, 1.52355, 2.08355, 2.86755, 3.96515, 5.50179, 7.65309, 10.6649, 14.8814");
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
      capacitance : 0.0359168;
      rise_capacitance : 0.0360221;
      fall_capacitance : 0.0358115;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0287503;
      rise_capacitance : 0.0282804;
      fall_capacitance : 0.0292201;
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
      capacitance : 0.12355;
      rise_capacitance : 0.123519;
      fall_capacitance : 0.123582;
      max_capacitance : 10.8275;
      max_transition : 6.88863;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.873921, 1.17932, 1.48142, 1.78169, 2.68204, 3.58132, 5.07946", \
            "0.880244, 1.18565, 1.48766, 1.78804, 2.68831, 3.58763, 5.08584", \
            "0.88314, 1.18855, 1.49056, 1.79101, 2.69133, 3.59015, 5.08867", \
            "0.886888, 1.19231, 1.49407, 1.79472, 2.69507, 3.59427, 5.0925", \
            "0.889508, 1.19491, 1.49701, 1.79737, 2.69753, 3.59675, 5.09487", \
            "0.885626, 1.19108, 1.49313, 1.79343, 2.69383, 3.59302, 5.0908", \
            "0.863873, 1.16932, 1.47146, 1.77178, 2.67185, 3.57102, 5.06952" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.658506, 1.27592, 1.89566, 2.51836, 4.38841, 6.25853, 9.37649", \
            "0.658506, 1.27594, 1.89628, 2.51861, 4.38894, 6.25949, 9.37774", \
            "0.658476, 1.27601, 1.89625, 2.51867, 4.38853, 6.25909, 9.37876", \
            "0.658503, 1.276, 1.89634, 2.51824, 4.38915, 6.26008, 9.37866", \
            "0.657506, 1.27592, 1.89552, 2.51864, 4.38858, 6.26016, 9.3788", \
            "0.656989, 1.27596, 1.89586, 2.51844, 4.38927, 6.26047, 9.37902", \
            "0.657006, 1.27536, 1.8964, 2.51964, 4.38751, 6.26068, 9.3781" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.578941, 0.886219, 1.19227, 1.49775, 2.41417, 3.33043, 4.85732", \
            "0.593107, 0.899834, 1.20558, 1.51084, 2.42719, 3.34317, 4.87028", \
            "0.605035, 0.911576, 1.21735, 1.52265, 2.43882, 3.35481, 4.88189", \
            "0.628895, 0.935464, 1.24107, 1.54648, 2.46279, 3.37885, 4.90589", \
            "0.668637, 0.975586, 1.28152, 1.58692, 2.5032, 3.41948, 4.94648", \
            "0.739932, 1.0477, 1.35413, 1.65982, 2.57629, 3.49257, 5.01992", \
            "0.862238, 1.17158, 1.47853, 1.78434, 2.7013, 3.61784, 5.14542" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.598302, 1.1791, 1.76366, 2.34821, 4.10339, 5.85797, 8.78629", \
            "0.599189, 1.17907, 1.76364, 2.34832, 4.10345, 5.85805, 8.78636", \
            "0.599477, 1.17929, 1.76367, 2.34824, 4.10348, 5.85822, 8.78503", \
            "0.599553, 1.17926, 1.76363, 2.34836, 4.10344, 5.85804, 8.7863", \
            "0.598824, 1.17919, 1.76369, 2.34832, 4.10346, 5.8581, 8.78643", \
            "0.597049, 1.1791, 1.76369, 2.34843, 4.10366, 5.8582, 8.78642", \
            "0.595067, 1.17863, 1.76311, 2.34829, 4.10369, 5.85837, 8.78522" \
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
            "0.867221, 1.17168, 1.47342, 1.77355, 2.6732, 3.57194, 5.06987", \
            "0.876454, 1.18092, 1.48264, 1.7827, 2.68243, 3.58123, 5.0792", \
            "0.881622, 1.1861, 1.48781, 1.78788, 2.6876, 3.58639, 5.08438", \
            "0.889721, 1.19419, 1.49591, 1.79604, 2.6957, 3.59449, 5.09247", \
            "0.898894, 1.20336, 1.50508, 1.80525, 2.70487, 3.60367, 5.10142", \
            "0.907228, 1.21169, 1.51341, 1.81347, 2.71318, 3.6121, 5.10977", \
            "0.909884, 1.21436, 1.51597, 1.81612, 2.71586, 3.61459, 5.11253" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.659339, 1.27617, 1.89556, 2.51808, 4.38734, 6.25722, 9.37542", \
            "0.658439, 1.27617, 1.89565, 2.51833, 4.38735, 6.25706, 9.37538", \
            "0.65974, 1.27612, 1.89565, 2.5183, 4.38735, 6.2574, 9.37501", \
            "0.658515, 1.27611, 1.89564, 2.51859, 4.38736, 6.25743, 9.37526", \
            "0.658417, 1.2762, 1.89561, 2.51795, 4.38733, 6.25774, 9.37493", \
            "0.658369, 1.27618, 1.89574, 2.51831, 4.38758, 6.25719, 9.37495", \
            "0.659076, 1.27572, 1.89596, 2.51819, 4.38737, 6.25791, 9.37572" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.558409, 0.868414, 1.17558, 1.48146, 2.39842, 3.3148, 4.84177", \
            "0.566691, 0.876692, 1.18384, 1.48974, 2.4067, 3.32308, 4.85008", \
            "0.570359, 0.880366, 1.18753, 1.49341, 2.41037, 3.32673, 4.85377", \
            "0.574895, 0.8849, 1.19205, 1.49794, 2.4149, 3.3312, 4.85833", \
            "0.577504, 0.88751, 1.19455, 1.50052, 2.41744, 3.33379, 4.86078", \
            "0.572895, 0.882707, 1.18986, 1.49599, 2.41293, 3.32922, 4.85633", \
            "0.550742, 0.860917, 1.16781, 1.47391, 2.39072, 3.30717, 4.83421" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.594352, 1.17886, 1.7637, 2.34833, 4.10264, 5.85671, 8.78063", \
            "0.594406, 1.17886, 1.76372, 2.34833, 4.10264, 5.85674, 8.78079", \
            "0.594352, 1.17886, 1.7637, 2.34833, 4.10264, 5.85675, 8.78107", \
            "0.594343, 1.17886, 1.7637, 2.34833, 4.10264, 5.85678, 8.78072", \
            "0.59423, 1.17891, 1.76364, 2.34836, 4.10267, 5.857, 8.78127", \
            "0.594154, 1.17827, 1.76349, 2.34821, 4.10263, 5.85682, 8.78127", \
            "0.594281, 1.1792, 1.7637, 2.34791, 4.10261, 5.85689, 8.78142" \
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
            "0.508912, 0.508912, 0.508912, 0.508912, 0.508912, 0.508912, 0.508912", \
            "0.523798, 0.523798, 0.523798, 0.523798, 0.523798, 0.523798, 0.523798", \
            "0.532519, 0.532519, 0.532519, 0.532519, 0.532519, 0.532519, 0.532519", \
            "0.54878, 0.54878, 0.54878, 0.54878, 0.54878, 0.54878, 0.54878", \
            "0.574351, 0.574351, 0.574351, 0.574351, 0.574351, 0.574351, 0.574351", \
            "0.615884, 0.615884, 0.615884, 0.615884, 0.615884, 0.615884, 0.615884", \
            "0.686345, 0.686345, 0.686345, 0.686345, 0.686345, 0.686345, 0.686345" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.112929, 0.112929, 0.112929, 0.112929, 0.112929, 0.112929, 0.112929", \
            "0.112755, 0.112755, 0.112755, 0.112755, 0.112755, 0.112755, 0.112755", \
            "0.112844, 0.112844, 0.112844, 0.112844, 0.112844, 0.112844, 0.112844", \
            "0.112838, 0.112838, 0.112838, 0.112838, 0.112838, 0.112838, 0.112838", \
            "0.112138, 0.112138, 0.112138, 0.112138, 0.112138, 0.112138, 0.112138", \
            "0.112285, 0.112285, 0.112285, 0.112285, 0.112285, 0.112285, 0.112285", \
            "0.112893, 0.112893, 0.112893, 0.112893, 0.112893, 0.112893, 0.112893" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.375063, 0.375063, 0.375063, 0.375063, 0.375063, 0.375063, 0.375063", \
            "0.393267, 0.393267, 0.393267, 0.393267, 0.393267, 0.393267, 0.393267", \
            "0.404872, 0.404872, 0.404872, 0.404872, 0.404872, 0.404872, 0.404872", \
            "0.425298, 0.425298, 0.425298, 0.425298, 0.425298, 0.425298, 0.425298", \
            "0.456646, 0.456646, 0.456646, 0.456646, 0.456646, 0.456646, 0.456646", \
            "0.508801, 0.508801, 0.508801, 0.508801, 0.508801, 0.508801, 0.508801", \
            "0.589944, 0.589944, 0.589944, 0.589944, 0.589944, 0.589944, 0.589944" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.122602, 0.122602, 0.122602, 0.122602, 0.122602, 0.122602, 0.122602", \
            "0.122575, 0.122575, 0.122575, 0.122575, 0.122575, 0.122575, 0.122575", \
            "0.122647, 0.122647, 0.122647, 0.122647, 0.122647, 0.122647, 0.122647", \
            "0.122587, 0.122587, 0.122587, 0.122587, 0.122587, 0.122587, 0.122587", \
            "0.122399, 0.122399, 0.122399, 0.122399, 0.122399, 0.122399, 0.122399", \
            "0.122715, 0.122715, 0.122715, 0.122715, 0.122715, 0.122715, 0.122715", \
            "0.122715, 0.122715, 0.122715, 0.122715, 0.122715, 0.122715, 0.122715" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : average;
          index_1 ("1.12355, 1.52355, 2.08355, 2.86755, 3.96515, 5.50179, 7.65309, 10.6649, 14.8814");
          values ("0.554669, 0.415504, 0.307386, 0.225252, 0.163903, 0.118649, 0.0855661, 0.0615401, 0.0441742");
        }
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.12355, 1.52355, 2.08355, 2.86755, 3.96515, 5.50179, 7.65309, 10.6649, 14.8814");
          values ("0.541991, 0.38759, 0.277306, 0.198413, 0.14194, 0.101515, 0.0725838, 0.0518855, 0.0370827");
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
            "0.0425044, 0.0515938, 0.0682155, 0.0842525, 0.0998435, 0.115228", \
            "0.0225769, 0.0319476, 0.0484473, 0.0642946, 0.0799971, 0.0956219", \
            "-0.0317237, -0.0216708, -0.0047279, 0.0109834, 0.0264114, 0.0418286", \
            "-0.0623405, -0.0519407, -0.0347993, -0.0190099, -0.00363208, 0.0117263", \
            "-0.231231, -0.219529, -0.200861, -0.184711, -0.16936, -0.154139", \
            "-0.602996, -0.589793, -0.568391, -0.550758, -0.534827, -0.519669", \
            "-0.960776, -0.946558, -0.92344, -0.904374, -0.887619, -0.872041" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0317651, 0.0478207, 0.0805988, 0.11394, 0.147533, 0.181561", \
            "0.0357442, 0.0512321, 0.0827817, 0.116157, 0.150058, 0.183992", \
            "0.0423764, 0.0571447, 0.0874887, 0.119096, 0.151794, 0.186063", \
            "0.0455228, 0.060377, 0.089845, 0.120969, 0.153429, 0.186625", \
            "0.0581822, 0.072964, 0.101263, 0.130436, 0.161195, 0.192872", \
            "0.0785594, 0.093574, 0.121407, 0.148569, 0.176855, 0.205902", \
            "0.0935884, 0.108734, 0.136907, 0.163841, 0.190436, 0.219421" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.193733, 0.205272, 0.22425, 0.240381, 0.255306, 0.269524", \
            "0.248766, 0.260323, 0.279244, 0.29538, 0.310254, 0.324495", \
            "0.365851, 0.377326, 0.396179, 0.412294, 0.427172, 0.441367", \
            "0.425232, 0.436728, 0.455499, 0.471638, 0.486449, 0.50064", \
            "0.713771, 0.725894, 0.745663, 0.76225, 0.777308, 0.791624", \
            "1.24482, 1.25836, 1.28021, 1.29866, 1.31497, 1.33018", \
            "1.70844, 1.7226, 1.74609, 1.76556, 1.78303, 1.799" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.053933, 0.0669654, 0.0916896, 0.115903, 0.140133, 0.164833", \
            "0.0535601, 0.0667603, 0.0913514, 0.115753, 0.140147, 0.164721", \
            "0.0535733, 0.0665449, 0.0913625, 0.115693, 0.140249, 0.16476", \
            "0.053734, 0.0665625, 0.0915271, 0.115908, 0.140397, 0.164746", \
            "0.0686771, 0.080498, 0.1033, 0.12617, 0.149342, 0.172886", \
            "0.0962464, 0.107371, 0.129669, 0.151781, 0.173452, 0.195783", \
            "0.115244, 0.126357, 0.14802, 0.170226, 0.19168, 0.21295" \
          );
        }
      }
    }
  }
}
