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
   toggle is one transition of the pad.
   Input edges: c2p and c2p_en name the driver waveforms core_rise and core_fall, the edge of
   sg13g2_buf_4 through 1 mm of minimum-width Metal2 into c2p at this corner, stretched in time so
   that its 10% to 90% time is the input slew. The tables were simulated with these edges. */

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
      "0, 0.0010623, 0.00187732, 0.00279709, 0.00423487, 0.00558331, 0.00705243, 0.00878899, 0.0113812, 0.0130999, 0.0142356, 0.0156046, 0.017325, 0.0191061, 0.0227971, 0.0274884, 0.0309408, 0.0336915, 0.0384535, 0.0433794, 0.0567771", \
      "0, 0.00531148, 0.00938661, 0.0139855, 0.0211743, 0.0279166, 0.0352622, 0.043945, 0.0569061, 0.0654993, 0.071178, 0.0780231, 0.0866252, 0.0955304, 0.113985, 0.137442, 0.154704, 0.168458, 0.192267, 0.216897, 0.283886", \
      "0, 0.00902952, 0.0159572, 0.0237753, 0.0359964, 0.0474581, 0.0599457, 0.0747064, 0.0967404, 0.111349, 0.121003, 0.132639, 0.147263, 0.162402, 0.193775, 0.233651, 0.262997, 0.286378, 0.326855, 0.368725, 0.482606", \
      "0, 0.0175279, 0.0309758, 0.046152, 0.0698753, 0.0921246, 0.116365, 0.145018, 0.18779, 0.216148, 0.234887, 0.257476, 0.285863, 0.31525, 0.376152, 0.453559, 0.510524, 0.55591, 0.634482, 0.71576, 0.936823", \
      "0, 0.0339935, 0.0600743, 0.0895069, 0.135516, 0.178666, 0.225678, 0.281248, 0.364199, 0.419195, 0.455539, 0.499348, 0.554401, 0.611394, 0.729507, 0.879629, 0.990107, 1.07813, 1.23051, 1.38814, 1.81687", \
      "0, 0.0669246, 0.118271, 0.176217, 0.266797, 0.351749, 0.444303, 0.553706, 0.717017, 0.825291, 0.896842, 0.983091, 1.09148, 1.20368, 1.43622, 1.73177, 1.94927, 2.12257, 2.42257, 2.7329, 3.57696", \
      "0, 0.132787, 0.234665, 0.349636, 0.529358, 0.697914, 0.881554, 1.09862, 1.42265, 1.63748, 1.77945, 1.95058, 2.16563, 2.38826, 2.84964, 3.43605, 3.86761, 4.21144, 4.80668, 5.42243, 7.09714" \
    );
  }
  normalized_driver_waveform (driver_waveform) {
    driver_waveform_name : "core_fall";
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
    values ( \
      "0, 0.00113446, 0.00209843, 0.00320898, 0.00494258, 0.00653961, 0.0081675, 0.0099752, 0.0125101, 0.0141967, 0.0156671, 0.0169968, 0.0185292, 0.020038, 0.023209, 0.0280064, 0.032025, 0.0366208, 0.051626, 0.0568878, 0.0677152", \
      "0, 0.0056723, 0.0104921, 0.0160449, 0.0247129, 0.0326981, 0.0408375, 0.049876, 0.0625503, 0.0709833, 0.0783353, 0.0849841, 0.0926458, 0.10019, 0.116045, 0.140032, 0.160125, 0.183104, 0.25813, 0.284439, 0.338576", \
      "0, 0.00964291, 0.0178366, 0.0272763, 0.0420119, 0.0555867, 0.0694238, 0.0847892, 0.106336, 0.120672, 0.13317, 0.144473, 0.157498, 0.170323, 0.197276, 0.238054, 0.272212, 0.311277, 0.438821, 0.483546, 0.575579", \
      "0, 0.0187186, 0.0346241, 0.0529481, 0.0815525, 0.107904, 0.134764, 0.164591, 0.206416, 0.234245, 0.258506, 0.280448, 0.305731, 0.330627, 0.382948, 0.462105, 0.528412, 0.604244, 0.85183, 0.938648, 1.1173", \
      "0, 0.0363027, 0.0671497, 0.102687, 0.158162, 0.209268, 0.26136, 0.319207, 0.400322, 0.454293, 0.501346, 0.543898, 0.592933, 0.641217, 0.742687, 0.896203, 1.0248, 1.17187, 1.65203, 1.82041, 2.16689", \
      "0, 0.071471, 0.132201, 0.202166, 0.311382, 0.411996, 0.514553, 0.628438, 0.788134, 0.89439, 0.987025, 1.0708, 1.16734, 1.2624, 1.46217, 1.7644, 2.01757, 2.30711, 3.25244, 3.58393, 4.26606", \
      "0, 0.141808, 0.262303, 0.401122, 0.617822, 0.817452, 1.02094, 1.2469, 1.56376, 1.77458, 1.95838, 2.1246, 2.31614, 2.50475, 2.90112, 3.50079, 4.00312, 4.57761, 6.45326, 7.11097, 8.4644" \
    );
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
      driver_waveform_rise : "core_rise";
      driver_waveform_fall : "core_fall";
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
      capacitance : 0.12355;
      rise_capacitance : 0.123519;
      fall_capacitance : 0.123582;
      max_capacitance : 10.8275;
      max_transition : 6.8887;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.874877, 1.18028, 1.48239, 1.7827, 2.68307, 3.58229, 5.08044", \
            "0.882306, 1.18771, 1.4898, 1.79009, 2.69035, 3.58973, 5.08792", \
            "0.885927, 1.19134, 1.49336, 1.79377, 2.69414, 3.5932, 5.09109", \
            "0.890167, 1.19559, 1.49768, 1.79798, 2.6984, 3.59759, 5.09511", \
            "0.893687, 1.1991, 1.50095, 1.80162, 2.70188, 3.60066, 5.09885", \
            "0.89326, 1.19869, 1.50049, 1.80119, 2.70169, 3.6003, 5.09913", \
            "0.880503, 1.18592, 1.48786, 1.78825, 2.68867, 3.58818, 5.08633" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.658494, 1.27594, 1.89554, 2.51862, 4.38799, 6.25891, 9.37684", \
            "0.658506, 1.27594, 1.89548, 2.51839, 4.38893, 6.26, 9.37847", \
            "0.657239, 1.27597, 1.89625, 2.51765, 4.38906, 6.25913, 9.37556", \
            "0.657649, 1.276, 1.89555, 2.51873, 4.38907, 6.25902, 9.37896", \
            "0.657256, 1.27321, 1.8961, 2.51947, 4.38877, 6.26003, 9.37622", \
            "0.658429, 1.27476, 1.89672, 2.51968, 4.38933, 6.26091, 9.37989", \
            "0.656685, 1.27729, 1.89549, 2.52117, 4.38792, 6.26173, 9.37956" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.580589, 0.887648, 1.19381, 1.49922, 2.41565, 3.33191, 4.85875", \
            "0.596388, 0.903083, 1.20868, 1.51417, 2.43041, 3.34668, 4.87367", \
            "0.608447, 0.915019, 1.22065, 1.52603, 2.44232, 3.35849, 4.88543", \
            "0.632717, 0.939189, 1.24492, 1.55045, 2.46639, 3.38284, 4.90983", \
            "0.674311, 0.981487, 1.28732, 1.59257, 2.50909, 3.42522, 4.95247", \
            "0.7468, 1.0549, 1.36107, 1.66678, 2.58364, 3.49975, 5.02668", \
            "0.868245, 1.17762, 1.48458, 1.79048, 2.70773, 3.62386, 5.15147" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.598451, 1.17924, 1.76366, 2.34825, 4.1034, 5.85798, 8.78485", \
            "0.599405, 1.17925, 1.76364, 2.34827, 4.10339, 5.85802, 8.78628", \
            "0.599567, 1.17927, 1.7638, 2.34839, 4.1035, 5.858, 8.78627", \
            "0.599291, 1.17912, 1.76366, 2.34839, 4.1035, 5.85816, 8.78636", \
            "0.598541, 1.17905, 1.76306, 2.3478, 4.10354, 5.85817, 8.78654", \
            "0.59651, 1.17843, 1.76307, 2.34816, 4.10301, 5.85802, 8.78649", \
            "0.594709, 1.1782, 1.76319, 2.34851, 4.10284, 5.85847, 8.786" \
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
            "0.868677, 1.17316, 1.47486, 1.77502, 2.67454, 3.57342, 5.07139", \
            "0.878307, 1.18279, 1.48447, 1.78479, 2.6843, 3.58315, 5.08103", \
            "0.883939, 1.18838, 1.4901, 1.79021, 2.68986, 3.58868, 5.08665", \
            "0.892062, 1.19647, 1.49821, 1.79833, 2.698, 3.59682, 5.09466", \
            "0.901784, 1.20625, 1.50772, 1.80829, 2.70772, 3.60665, 5.10444", \
            "0.911859, 1.21632, 1.51781, 1.81806, 2.71774, 3.61675, 5.1146", \
            "0.918284, 1.22274, 1.52445, 1.82447, 2.72408, 3.62309, 5.12109" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.659384, 1.2762, 1.89557, 2.51801, 4.3869, 6.25738, 9.37535", \
            "0.658532, 1.27621, 1.89614, 2.51726, 4.38743, 6.25731, 9.37519", \
            "0.658954, 1.27612, 1.89557, 2.51858, 4.38758, 6.25723, 9.37554", \
            "0.66002, 1.27611, 1.89563, 2.51861, 4.38746, 6.25738, 9.37491", \
            "0.659822, 1.27516, 1.89613, 2.5179, 4.38735, 6.25708, 9.37563", \
            "0.658717, 1.27559, 1.89582, 2.51827, 4.38715, 6.25789, 9.37586", \
            "0.658534, 1.27603, 1.89501, 2.51887, 4.38784, 6.25813, 9.37483" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.559354, 0.869361, 1.17651, 1.48241, 2.39937, 3.31574, 4.84273", \
            "0.568003, 0.87801, 1.18516, 1.49105, 2.40801, 3.32433, 4.85143", \
            "0.571929, 0.88201, 1.18889, 1.49499, 2.41179, 3.32814, 4.85526", \
            "0.577034, 0.886915, 1.19416, 1.50018, 2.417, 3.33346, 4.86049", \
            "0.581116, 0.890918, 1.1978, 1.50402, 2.42111, 3.33748, 4.86449", \
            "0.58026, 0.890068, 1.19701, 1.50315, 2.42016, 3.33668, 4.86369", \
            "0.567295, 0.877132, 1.18414, 1.49034, 2.40725, 3.32375, 4.85075" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.594347, 1.17886, 1.76372, 2.34833, 4.10264, 5.85667, 8.78064", \
            "0.594339, 1.17886, 1.7637, 2.34833, 4.10264, 5.85677, 8.78118", \
            "0.594176, 1.17912, 1.76361, 2.34829, 4.10265, 5.85678, 8.78078", \
            "0.593889, 1.17875, 1.7636, 2.34825, 4.10267, 5.85681, 8.78087", \
            "0.593926, 1.1782, 1.76324, 2.34799, 4.10263, 5.85677, 8.78148", \
            "0.593879, 1.17846, 1.76296, 2.34767, 4.1025, 5.85676, 8.78103", \
            "0.593961, 1.17817, 1.763, 2.34782, 4.10254, 5.85681, 8.78214" \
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
            "0.510365, 0.510365, 0.510365, 0.510365, 0.510365, 0.510365, 0.510365", \
            "0.525148, 0.525148, 0.525148, 0.525148, 0.525148, 0.525148, 0.525148", \
            "0.534306, 0.534306, 0.534306, 0.534306, 0.534306, 0.534306, 0.534306", \
            "0.550206, 0.550206, 0.550206, 0.550206, 0.550206, 0.550206, 0.550206", \
            "0.575165, 0.575165, 0.575165, 0.575165, 0.575165, 0.575165, 0.575165", \
            "0.617036, 0.617036, 0.617036, 0.617036, 0.617036, 0.617036, 0.617036", \
            "0.688412, 0.688412, 0.688412, 0.688412, 0.688412, 0.688412, 0.688412" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.112928, 0.112928, 0.112928, 0.112928, 0.112928, 0.112928, 0.112928", \
            "0.112899, 0.112899, 0.112899, 0.112899, 0.112899, 0.112899, 0.112899", \
            "0.112584, 0.112584, 0.112584, 0.112584, 0.112584, 0.112584, 0.112584", \
            "0.111761, 0.111761, 0.111761, 0.111761, 0.111761, 0.111761, 0.111761", \
            "0.112758, 0.112758, 0.112758, 0.112758, 0.112758, 0.112758, 0.112758", \
            "0.111904, 0.111904, 0.111904, 0.111904, 0.111904, 0.111904, 0.111904", \
            "0.112335, 0.112335, 0.112335, 0.112335, 0.112335, 0.112335, 0.112335" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.377259, 0.377259, 0.377259, 0.377259, 0.377259, 0.377259, 0.377259", \
            "0.395752, 0.395752, 0.395752, 0.395752, 0.395752, 0.395752, 0.395752", \
            "0.407251, 0.407251, 0.407251, 0.407251, 0.407251, 0.407251, 0.407251", \
            "0.428103, 0.428103, 0.428103, 0.428103, 0.428103, 0.428103, 0.428103", \
            "0.460318, 0.460318, 0.460318, 0.460318, 0.460318, 0.460318, 0.460318", \
            "0.512005, 0.512005, 0.512005, 0.512005, 0.512005, 0.512005, 0.512005", \
            "0.592506, 0.592506, 0.592506, 0.592506, 0.592506, 0.592506, 0.592506" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.122652, 0.122652, 0.122652, 0.122652, 0.122652, 0.122652, 0.122652", \
            "0.122492, 0.122492, 0.122492, 0.122492, 0.122492, 0.122492, 0.122492", \
            "0.122297, 0.122297, 0.122297, 0.122297, 0.122297, 0.122297, 0.122297", \
            "0.122393, 0.122393, 0.122393, 0.122393, 0.122393, 0.122393, 0.122393", \
            "0.122451, 0.122451, 0.122451, 0.122451, 0.122451, 0.122451, 0.122451", \
            "0.122598, 0.122598, 0.122598, 0.122598, 0.122598, 0.122598, 0.122598", \
            "0.122712, 0.122712, 0.122712, 0.122712, 0.122712, 0.122712, 0.122712" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : average;
          index_1 ("1.12355, 1.52355, 2.08355, 2.86755, 3.96515, 5.50179, 7.65309, 10.6649, 14.8814");
          values ("0.554656, 0.415499, 0.307383, 0.225251, 0.163904, 0.118649, 0.085566, 0.0615401, 0.0441743");
        }
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.12355, 1.52355, 2.08355, 2.86755, 3.96515, 5.50179, 7.65309, 10.6649, 14.8814");
          values ("0.542007, 0.387595, 0.27731, 0.198415, 0.141942, 0.101516, 0.0725839, 0.0518855, 0.0370827");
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
            "0.0425044, 0.0515938, 0.0682155, 0.0842525, 0.0998435, 0.115228", \
            "0.0225769, 0.0319476, 0.0484473, 0.0642946, 0.0799971, 0.0956219", \
            "-0.00304098, 0.00665405, 0.023366, 0.0390679, 0.0546222, 0.0701325", \
            "-0.0317237, -0.0216708, -0.0047279, 0.0109834, 0.0264114, 0.0418286", \
            "-0.0623405, -0.0519407, -0.0347993, -0.0190099, -0.00363208, 0.0117263", \
            "-0.144343, -0.13313, -0.115331, -0.0994332, -0.0840326, -0.068823", \
            "-0.231231, -0.219529, -0.200861, -0.184711, -0.16936, -0.154139", \
            "-0.321249, -0.309137, -0.289665, -0.27321, -0.257782, -0.242671", \
            "-0.413587, -0.400987, -0.380892, -0.364094, -0.348486, -0.33341", \
            "-0.602996, -0.589793, -0.568391, -0.550758, -0.534827, -0.519669", \
            "-0.960776, -0.946558, -0.92344, -0.904374, -0.887619, -0.872041" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0317651, 0.0478207, 0.0805988, 0.11394, 0.147533, 0.181561", \
            "0.0357442, 0.0512321, 0.0827817, 0.116157, 0.150058, 0.183992", \
            "0.0393059, 0.0543666, 0.0851289, 0.117612, 0.151282, 0.184193", \
            "0.0423764, 0.0571447, 0.0874887, 0.119096, 0.151794, 0.186063", \
            "0.0455228, 0.060377, 0.089845, 0.120969, 0.153429, 0.186625", \
            "0.0523235, 0.067136, 0.0954046, 0.125756, 0.157141, 0.189711", \
            "0.0581822, 0.072964, 0.101263, 0.130436, 0.161195, 0.192872", \
            "0.0638523, 0.0785432, 0.1067, 0.134546, 0.164946, 0.196093", \
            "0.0690142, 0.0838931, 0.111637, 0.139314, 0.169127, 0.199283", \
            "0.0785594, 0.093574, 0.121407, 0.148569, 0.176855, 0.205902", \
            "0.0935884, 0.108734, 0.136907, 0.163841, 0.190436, 0.219421" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.193733, 0.205272, 0.22425, 0.240381, 0.255306, 0.269524", \
            "0.248766, 0.260323, 0.279244, 0.29538, 0.310254, 0.324495", \
            "0.306785, 0.318327, 0.337212, 0.353376, 0.368231, 0.382433", \
            "0.365851, 0.377326, 0.396179, 0.412294, 0.427172, 0.441367", \
            "0.425232, 0.436728, 0.455499, 0.471638, 0.486449, 0.50064", \
            "0.572682, 0.584089, 0.602767, 0.618911, 0.633774, 0.647923", \
            "0.713771, 0.725894, 0.745663, 0.76225, 0.777308, 0.791624", \
            "0.850604, 0.863187, 0.883373, 0.900556, 0.916191, 0.930745", \
            "0.984271, 0.997082, 1.01789, 1.03552, 1.05139, 1.06615", \
            "1.24482, 1.25836, 1.28021, 1.29866, 1.31497, 1.33018", \
            "1.70844, 1.7226, 1.74609, 1.76556, 1.78303, 1.799" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.053933, 0.0669654, 0.0916896, 0.115903, 0.140133, 0.164833", \
            "0.0535601, 0.0667603, 0.0913514, 0.115753, 0.140147, 0.164721", \
            "0.0535556, 0.0665546, 0.0913513, 0.115723, 0.140139, 0.164863", \
            "0.0535733, 0.0665449, 0.0913625, 0.115693, 0.140249, 0.16476", \
            "0.053734, 0.0665625, 0.0915271, 0.115908, 0.140397, 0.164746", \
            "0.0600151, 0.0720518, 0.0957924, 0.119277, 0.142586, 0.166558", \
            "0.0686771, 0.080498, 0.1033, 0.12617, 0.149342, 0.172886", \
            "0.0765866, 0.0880683, 0.110936, 0.133312, 0.155994, 0.178741", \
            "0.0835752, 0.0948403, 0.117599, 0.140336, 0.162426, 0.184659", \
            "0.0962464, 0.107371, 0.129669, 0.151781, 0.173452, 0.195783", \
            "0.115244, 0.126357, 0.14802, 0.170226, 0.19168, 0.21295" \
          );
        }
      }
    }
  }
}
