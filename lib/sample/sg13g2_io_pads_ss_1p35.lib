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
   Input edges: c2p and c2p_en name the driver waveforms core_rise and core_fall, the edge of
   sg13g2_buf_4 through 1 mm of minimum-width Metal2 into c2p at this corner, stretched in time so
   that its 10% to 90% time is the input slew. The tables were simulated with these edges.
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
      "0, 0.00078725, 0.00146515, 0.00231084, 0.00376129, 0.00518343, 0.00671438, 0.00850202, 0.0111041, 0.012639, 0.0137562, 0.0151284, 0.0168325, 0.0185521, 0.0223108, 0.0280356, 0.0317492, 0.0347216, 0.0398945, 0.0452787, 0.0594438", \
      "0, 0.00393625, 0.00732574, 0.0115542, 0.0188065, 0.0259171, 0.0335719, 0.0425101, 0.0555205, 0.0631951, 0.0687808, 0.0756421, 0.0841627, 0.0927603, 0.111554, 0.140178, 0.158746, 0.173608, 0.199472, 0.226394, 0.297219", \
      "0, 0.00669163, 0.0124538, 0.0196421, 0.031971, 0.0440591, 0.0570722, 0.0722672, 0.0943849, 0.107432, 0.116927, 0.128592, 0.143077, 0.157693, 0.189642, 0.238302, 0.269868, 0.295133, 0.339103, 0.384869, 0.505272", \
      "0, 0.0129896, 0.0241749, 0.0381288, 0.0620613, 0.0855265, 0.110787, 0.140283, 0.183218, 0.208544, 0.226977, 0.249619, 0.277737, 0.306109, 0.368129, 0.462587, 0.523862, 0.572906, 0.658259, 0.747099, 0.980823", \
      "0, 0.025192, 0.0468847, 0.0739468, 0.120361, 0.16587, 0.21486, 0.272065, 0.355331, 0.404448, 0.440197, 0.48411, 0.538641, 0.593666, 0.713947, 0.897139, 1.01597, 1.11109, 1.27662, 1.44892, 1.9022", \
      "0, 0.0495968, 0.0923043, 0.145583, 0.236961, 0.326556, 0.423006, 0.535627, 0.699559, 0.796258, 0.866638, 0.953091, 1.06045, 1.16878, 1.40558, 1.76624, 2.0002, 2.18746, 2.51335, 2.85256, 3.74496", \
      "0, 0.0984063, 0.183144, 0.288855, 0.470161, 0.647928, 0.839297, 1.06275, 1.38801, 1.57988, 1.71952, 1.89105, 2.10407, 2.31901, 2.78885, 3.50445, 3.96865, 4.3402, 4.98681, 5.65984, 7.43048" \
    );
  }
  normalized_driver_waveform (driver_waveform) {
    driver_waveform_name : "core_fall";
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
    values ( \
      "0, 0.000918522, 0.00175423, 0.00279681, 0.00454194, 0.00619626, 0.00789712, 0.00974703, 0.0121831, 0.0137454, 0.0152034, 0.0165037, 0.0180435, 0.0195823, 0.0227968, 0.0275669, 0.0312782, 0.0346822, 0.0521049, 0.0583731, 0.0697454", \
      "0, 0.00459261, 0.00877113, 0.0139841, 0.0227097, 0.0309813, 0.0394856, 0.0487351, 0.0609153, 0.0687272, 0.0760172, 0.0825184, 0.0902174, 0.0979113, 0.113984, 0.137834, 0.156391, 0.173411, 0.260525, 0.291866, 0.348727", \
      "0, 0.00780744, 0.0149109, 0.0237729, 0.0386065, 0.0526682, 0.0671255, 0.0828497, 0.103556, 0.116836, 0.129229, 0.140281, 0.15337, 0.166449, 0.193773, 0.234319, 0.265865, 0.294799, 0.442892, 0.496172, 0.592836", \
      "0, 0.0151556, 0.0289447, 0.0461474, 0.074942, 0.102238, 0.130302, 0.160826, 0.20102, 0.2268, 0.250857, 0.272311, 0.297717, 0.323107, 0.376147, 0.454854, 0.51609, 0.572256, 0.859731, 0.963157, 1.1508", \
      "0, 0.0293927, 0.0561352, 0.089498, 0.145342, 0.19828, 0.252708, 0.311905, 0.389858, 0.439854, 0.48651, 0.528118, 0.577391, 0.626632, 0.729498, 0.882141, 1.0009, 1.10983, 1.66736, 1.86794, 2.23185", \
      "0, 0.0578669, 0.110516, 0.176199, 0.286142, 0.390365, 0.497518, 0.614063, 0.767533, 0.865963, 0.957817, 1.03973, 1.13674, 1.23368, 1.4362, 1.73671, 1.97053, 2.18498, 3.28261, 3.67751, 4.39396", \
      "0, 0.114815, 0.219278, 0.349602, 0.567743, 0.774533, 0.98714, 1.21838, 1.52288, 1.71818, 1.90043, 2.06296, 2.25543, 2.44778, 2.8496, 3.44586, 3.90978, 4.33528, 6.51312, 7.29664, 8.71818" \
    );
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
      driver_waveform_rise : "core_rise";
      driver_waveform_fall : "core_fall";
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
            "1.96391, 2.63534, 3.30075, 3.96481, 5.95472, 7.94354, 11.2579", \
            "1.97989, 2.6513, 3.31667, 3.98077, 5.97067, 7.95942, 11.2738", \
            "1.98932, 2.66068, 3.32612, 3.99019, 5.9801, 7.96886, 11.2832", \
            "2.00515, 2.67652, 3.34193, 4.00602, 5.99598, 7.98484, 11.2989", \
            "2.02209, 2.69353, 3.35892, 4.02296, 6.01301, 8.00182, 11.3162", \
            "2.03769, 2.70907, 3.37456, 4.03854, 6.02866, 8.01755, 11.3317", \
            "2.04777, 2.71916, 3.38456, 4.04861, 6.03892, 8.02741, 11.3419" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.44697, 2.80968, 4.18733, 5.56687, 9.7094, 13.8537, 20.7616", \
            "1.44689, 2.81048, 4.18719, 5.56689, 9.70951, 13.8536, 20.7606", \
            "1.44701, 2.80967, 4.18731, 5.56688, 9.70969, 13.8534, 20.7617", \
            "1.44691, 2.80966, 4.18654, 5.56686, 9.70974, 13.8536, 20.7611", \
            "1.44688, 2.81044, 4.18734, 5.56648, 9.70957, 13.8539, 20.7614", \
            "1.44592, 2.81046, 4.18736, 5.56684, 9.7095, 13.8538, 20.762", \
            "1.4447, 2.81022, 4.1863, 5.56783, 9.70937, 13.8534, 20.7619" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.39289, 2.05266, 2.71054, 3.36767, 5.33658, 7.30322, 10.5784", \
            "1.41445, 2.07398, 2.73166, 3.38892, 5.3585, 7.32574, 10.6016", \
            "1.431, 2.09007, 2.74777, 3.4051, 5.37525, 7.34284, 10.6195", \
            "1.46307, 2.12182, 2.77943, 3.43685, 5.40788, 7.37664, 10.6547", \
            "1.51536, 2.17358, 2.83127, 3.48896, 5.46131, 7.43168, 10.7124", \
            "1.60375, 2.26269, 2.92045, 3.57827, 5.55173, 7.52428, 10.8089", \
            "1.76068, 2.42106, 3.0797, 3.73803, 5.71256, 7.68624, 10.9753" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.33503, 2.62605, 3.92562, 5.22598, 9.13067, 13.0347, 19.5417", \
            "1.33659, 2.62613, 3.92562, 5.22598, 9.13071, 13.0351, 19.5423", \
            "1.33624, 2.62614, 3.92563, 5.22598, 9.13074, 13.0348, 19.5414", \
            "1.33734, 2.62625, 3.92564, 5.22598, 9.13081, 13.0346, 19.5423", \
            "1.33742, 2.62614, 3.92562, 5.22613, 9.13094, 13.0348, 19.542", \
            "1.33689, 2.62608, 3.92563, 5.22636, 9.13121, 13.0352, 19.5432", \
            "1.33444, 2.6258, 3.92609, 5.22701, 9.13147, 13.0356, 19.544" \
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
            "1.9489, 2.61872, 3.28358, 3.94743, 5.93666, 7.92532, 11.2393", \
            "1.96508, 2.63488, 3.29983, 3.96356, 5.9528, 7.9415, 11.2555", \
            "1.97461, 2.64446, 3.30938, 3.97311, 5.96235, 7.95109, 11.2651", \
            "1.99108, 2.66087, 3.32581, 3.98949, 5.97888, 7.96756, 11.2815", \
            "2.01018, 2.68001, 3.34485, 4.00868, 5.998, 7.98662, 11.3006", \
            "2.03003, 2.69993, 3.36484, 4.02848, 6.01785, 8.00659, 11.3206", \
            "2.04696, 2.71677, 3.38171, 4.04543, 6.03475, 8.0234, 11.3373" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.44905, 2.80989, 4.18716, 5.56692, 9.70929, 13.8532, 20.7606", \
            "1.44899, 2.80986, 4.18708, 5.56692, 9.70931, 13.8531, 20.7606", \
            "1.44903, 2.8102, 4.18709, 5.56692, 9.70931, 13.853, 20.7607", \
            "1.44896, 2.80976, 4.18707, 5.5669, 9.70928, 13.8531, 20.7607", \
            "1.4489, 2.8101, 4.18734, 5.56651, 9.70922, 13.8532, 20.7607", \
            "1.4484, 2.81071, 4.18748, 5.56675, 9.70932, 13.8532, 20.7608", \
            "1.44742, 2.81086, 4.18673, 5.56701, 9.70939, 13.8533, 20.761" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.35577, 2.01952, 2.67916, 3.33817, 5.31352, 7.28804, 10.5786", \
            "1.37085, 2.03478, 2.69458, 3.35342, 5.32878, 7.30332, 10.5939", \
            "1.37967, 2.04352, 2.70334, 3.36221, 5.33751, 7.31206, 10.6027", \
            "1.39242, 2.05638, 2.71621, 3.37514, 5.35042, 7.32497, 10.6156", \
            "1.40633, 2.07013, 2.73019, 3.38905, 5.36435, 7.33889, 10.6295", \
            "1.42006, 2.0841, 2.74397, 3.40308, 5.37838, 7.35289, 10.6435", \
            "1.42648, 2.09031, 2.75015, 3.40902, 5.38439, 7.35894, 10.6496" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.33123, 2.62597, 3.92554, 5.22596, 9.13031, 13.034, 19.5405", \
            "1.33231, 2.62597, 3.92552, 5.22596, 9.13031, 13.0338, 19.5404", \
            "1.33214, 2.62597, 3.92553, 5.22596, 9.13031, 13.034, 19.5403", \
            "1.33223, 2.62597, 3.92554, 5.22595, 9.13031, 13.034, 19.5407", \
            "1.33078, 2.62585, 3.92555, 5.22595, 9.13031, 13.034, 19.5408", \
            "1.33091, 2.62566, 3.92538, 5.22592, 9.13032, 13.0338, 19.5406", \
            "1.33165, 2.62572, 3.92541, 5.22584, 9.13041, 13.0341, 19.5408" \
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
            "1.1471, 1.1471, 1.1471, 1.1471, 1.1471, 1.1471, 1.1471", \
            "1.16949, 1.16949, 1.16949, 1.16949, 1.16949, 1.16949, 1.16949", \
            "1.18401, 1.18401, 1.18401, 1.18401, 1.18401, 1.18401, 1.18401", \
            "1.20928, 1.20928, 1.20928, 1.20928, 1.20928, 1.20928, 1.20928", \
            "1.24514, 1.24514, 1.24514, 1.24514, 1.24514, 1.24514, 1.24514", \
            "1.30024, 1.30024, 1.30024, 1.30024, 1.30024, 1.30024, 1.30024", \
            "1.38954, 1.38954, 1.38954, 1.38954, 1.38954, 1.38954, 1.38954" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.27307, 0.27307, 0.27307, 0.27307, 0.27307, 0.27307, 0.27307", \
            "0.273068, 0.273068, 0.273068, 0.273068, 0.273068, 0.273068, 0.273068", \
            "0.274519, 0.274519, 0.274519, 0.274519, 0.274519, 0.274519, 0.274519", \
            "0.273511, 0.273511, 0.273511, 0.273511, 0.273511, 0.273511, 0.273511", \
            "0.274069, 0.274069, 0.274069, 0.274069, 0.274069, 0.274069, 0.274069", \
            "0.273504, 0.273504, 0.273504, 0.273504, 0.273504, 0.273504, 0.273504", \
            "0.271048, 0.271048, 0.271048, 0.271048, 0.271048, 0.271048, 0.271048" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.906095, 0.906095, 0.906095, 0.906095, 0.906095, 0.906095, 0.906095", \
            "0.93282, 0.93282, 0.93282, 0.93282, 0.93282, 0.93282, 0.93282", \
            "0.951491, 0.951491, 0.951491, 0.951491, 0.951491, 0.951491, 0.951491", \
            "0.985254, 0.985254, 0.985254, 0.985254, 0.985254, 0.985254, 0.985254", \
            "1.0356, 1.0356, 1.0356, 1.0356, 1.0356, 1.0356, 1.0356", \
            "1.11386, 1.11386, 1.11386, 1.11386, 1.11386, 1.11386, 1.11386", \
            "1.24495, 1.24495, 1.24495, 1.24495, 1.24495, 1.24495, 1.24495" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.244759, 0.244759, 0.244759, 0.244759, 0.244759, 0.244759, 0.244759", \
            "0.244777, 0.244777, 0.244777, 0.244777, 0.244777, 0.244777, 0.244777", \
            "0.244711, 0.244711, 0.244711, 0.244711, 0.244711, 0.244711, 0.244711", \
            "0.244599, 0.244599, 0.244599, 0.244599, 0.244599, 0.244599, 0.244599", \
            "0.244618, 0.244618, 0.244618, 0.244618, 0.244618, 0.244618, 0.244618", \
            "0.244689, 0.244689, 0.244689, 0.244689, 0.244689, 0.244689, 0.244689", \
            "0.244526, 0.244526, 0.244526, 0.244526, 0.244526, 0.244526, 0.244526" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.13332, 1.53332, 2.09332, 2.87732, 3.97492, 5.51156, 7.66286, 10.6747, 14.8912");
          values ("1.60215, 1.15367, 0.829069, 0.594876, 0.42635, 0.305303, 0.218494, 0.156302, 0.111781");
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
            "0.102075, 0.122151, 0.159284, 0.195477, 0.231324, 0.267018", \
            "0.103905, 0.125265, 0.164281, 0.201066, 0.237005, 0.272746", \
            "0.0971425, 0.118882, 0.157836, 0.195438, 0.232504, 0.268805", \
            "0.0859473, 0.108106, 0.147127, 0.184557, 0.221589, 0.258458", \
            "0.0717244, 0.0942879, 0.133549, 0.170894, 0.207747, 0.244506", \
            "0.0275443, 0.0512572, 0.0911225, 0.128389, 0.165094, 0.201516", \
            "-0.0248044, 6.64998e-05, 0.0408101, 0.0780958, 0.114696, 0.150969", \
            "-0.0823904, -0.0567262, -0.0149473, 0.0225603, 0.0590544, 0.0952751", \
            "-0.143904, -0.117319, -0.074616, -0.0368346, -0.000341631, 0.0357539", \
            "-0.275566, -0.247291, -0.202812, -0.164001, -0.127469, -0.0915965", \
            "-0.536837, -0.505779, -0.457971, -0.417864, -0.38051, -0.344418" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0636241, 0.0995191, 0.173205, 0.248578, 0.323899, 0.400613", \
            "0.0698275, 0.106218, 0.178955, 0.253428, 0.328448, 0.403979", \
            "0.0738044, 0.109634, 0.183268, 0.257002, 0.331787, 0.406553", \
            "0.0777811, 0.113417, 0.186119, 0.260415, 0.334614, 0.40964", \
            "0.0815084, 0.116819, 0.188127, 0.263975, 0.337509, 0.412204", \
            "0.0905288, 0.125078, 0.193557, 0.267951, 0.343031, 0.416593", \
            "0.0986031, 0.132889, 0.200907, 0.270972, 0.346267, 0.419255", \
            "0.106963, 0.140057, 0.207524, 0.277235, 0.347786, 0.42527", \
            "0.114229, 0.147814, 0.212892, 0.281302, 0.355067, 0.428056", \
            "0.12834, 0.161885, 0.226475, 0.293911, 0.362489, 0.433184", \
            "0.151832, 0.185955, 0.248625, 0.313037, 0.381946, 0.448006" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.381793, 0.409279, 0.453009, 0.489703, 0.523341, 0.555316", \
            "0.426757, 0.454329, 0.49778, 0.534449, 0.568124, 0.600137", \
            "0.480597, 0.508159, 0.551706, 0.588352, 0.622035, 0.654077", \
            "0.537652, 0.565134, 0.608669, 0.64539, 0.678989, 0.710926", \
            "0.596004, 0.623606, 0.666948, 0.703664, 0.737252, 0.76926", \
            "0.744594, 0.772064, 0.815618, 0.85219, 0.885872, 0.917854", \
            "0.894952, 0.922539, 0.96589, 1.00249, 1.0361, 1.06805", \
            "1.0462, 1.07357, 1.11682, 1.15339, 1.18694, 1.21893", \
            "1.19694, 1.22416, 1.26735, 1.30398, 1.33751, 1.36938", \
            "1.49257, 1.52088, 1.56458, 1.60129, 1.63496, 1.66682", \
            "2.00836, 2.03936, 2.08724, 2.12633, 2.16149, 2.19457" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.11915, 0.147555, 0.19862, 0.248498, 0.298214, 0.34876", \
            "0.118911, 0.146798, 0.19838, 0.248116, 0.298261, 0.348518", \
            "0.118848, 0.147369, 0.198669, 0.248464, 0.297616, 0.347875", \
            "0.118765, 0.147275, 0.197991, 0.248463, 0.297513, 0.348277", \
            "0.11879, 0.146672, 0.198331, 0.248116, 0.297718, 0.347847", \
            "0.118812, 0.147322, 0.198703, 0.24789, 0.298001, 0.348429", \
            "0.11887, 0.146782, 0.198599, 0.248429, 0.298129, 0.348549", \
            "0.119312, 0.147382, 0.198725, 0.248594, 0.298625, 0.348066", \
            "0.122463, 0.149669, 0.200329, 0.249614, 0.299806, 0.349643", \
            "0.138342, 0.164113, 0.211645, 0.259153, 0.307743, 0.356198", \
            "0.16768, 0.194046, 0.240759, 0.285179, 0.331962, 0.379082" \
          );
        }
      }
    }
  }
}
