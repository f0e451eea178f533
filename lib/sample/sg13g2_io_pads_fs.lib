/* sg13g2_io_pads_fs: output, three-state and bidirectional pads of the
   IHP SG13G2 I/O library at corner fs.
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

library (sg13g2_io_pads_fs) {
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
  operating_conditions (fs) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : fs;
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
      "0, 0.000641786, 0.00128883, 0.00214682, 0.00368521, 0.00521926, 0.0068527, 0.00872452, 0.0112837, 0.0130187, 0.0141364, 0.0154613, 0.0170889, 0.0187023, 0.0221468, 0.0278203, 0.0319119, 0.0347389, 0.0396673, 0.0449028, 0.0595385", \
      "0, 0.00320893, 0.00644415, 0.0107341, 0.018426, 0.0260963, 0.0342635, 0.0436226, 0.0564183, 0.0650933, 0.070682, 0.0773066, 0.0854447, 0.0935113, 0.110734, 0.139101, 0.15956, 0.173694, 0.198336, 0.224514, 0.297692", \
      "0, 0.00545518, 0.0109551, 0.0182479, 0.0313243, 0.0443637, 0.0582479, 0.0741584, 0.0959112, 0.110659, 0.120159, 0.131421, 0.145256, 0.158969, 0.188248, 0.236472, 0.271252, 0.295281, 0.337172, 0.381673, 0.506077", \
      "0, 0.0105895, 0.0212657, 0.0354225, 0.0608059, 0.0861178, 0.11307, 0.143955, 0.186181, 0.214808, 0.233251, 0.255112, 0.281968, 0.308587, 0.365422, 0.459034, 0.526547, 0.573192, 0.65451, 0.740895, 0.982385", \
      "0, 0.0205372, 0.0412426, 0.0686981, 0.117927, 0.167016, 0.219286, 0.279185, 0.361077, 0.416597, 0.452365, 0.494762, 0.546846, 0.598472, 0.708698, 0.890249, 1.02118, 1.11164, 1.26935, 1.43689, 1.90523", \
      "0, 0.0404325, 0.0811963, 0.135249, 0.232168, 0.328813, 0.43172, 0.549645, 0.710871, 0.820176, 0.890594, 0.974063, 1.0766, 1.17824, 1.39525, 1.75268, 2.01045, 2.18855, 2.49904, 2.82887, 3.75092", \
      "0, 0.0802233, 0.161104, 0.268352, 0.460651, 0.652408, 0.856587, 1.09056, 1.41046, 1.62733, 1.76705, 1.93266, 2.13612, 2.33778, 2.76835, 3.47753, 3.98899, 4.34236, 4.95841, 5.61284, 7.44231" \
    );
  }
  normalized_driver_waveform (driver_waveform) {
    driver_waveform_name : "core_fall";
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 1");
    values ( \
      "0, 0.000853202, 0.00169599, 0.00275817, 0.00452644, 0.00617934, 0.00786173, 0.00966158, 0.0117951, 0.0131885, 0.01485, 0.0166677, 0.0182706, 0.0197297, 0.0227582, 0.0271649, 0.0304706, 0.033227, 0.0391564, 0.0686879, 0.0795558", \
      "0, 0.00426601, 0.00847995, 0.0137908, 0.0226322, 0.0308967, 0.0393086, 0.0483079, 0.0589756, 0.0659423, 0.0742501, 0.0833383, 0.0913528, 0.0986485, 0.113791, 0.135825, 0.152353, 0.166135, 0.195782, 0.343439, 0.397779", \
      "0, 0.00725222, 0.0144159, 0.0234444, 0.0384748, 0.0525244, 0.0668247, 0.0821234, 0.100259, 0.112102, 0.126225, 0.141675, 0.1553, 0.167702, 0.193444, 0.230902, 0.259, 0.282429, 0.332829, 0.583847, 0.676225", \
      "0, 0.0140778, 0.0279838, 0.0455098, 0.0746863, 0.101959, 0.129719, 0.159416, 0.194619, 0.21761, 0.245025, 0.275016, 0.301464, 0.32554, 0.37551, 0.448221, 0.502765, 0.548245, 0.64608, 1.13335, 1.31267", \
      "0, 0.0273025, 0.0542717, 0.0882614, 0.144846, 0.197739, 0.251575, 0.30917, 0.377444, 0.422031, 0.4752, 0.533365, 0.584658, 0.631351, 0.728261, 0.869278, 0.975059, 1.06326, 1.253, 2.19801, 2.54579", \
      "0, 0.0537517, 0.106847, 0.173765, 0.285166, 0.389298, 0.495289, 0.608679, 0.743092, 0.830873, 0.935551, 1.05006, 1.15104, 1.24297, 1.43376, 1.71139, 1.91965, 2.0933, 2.46685, 4.32734, 5.01202", \
      "0, 0.10665, 0.211999, 0.344771, 0.565805, 0.772417, 0.982716, 1.2077, 1.47439, 1.64856, 1.85625, 2.08346, 2.28382, 2.46621, 2.84477, 3.39562, 3.80882, 4.15337, 4.89454, 8.58599, 9.94448" \
    );
  }
  em_lut_template (em_sg13g2_IOPadInOut4mA) {
    variable_1 : total_output_net_capacitance;
    index_1 ("1.1282, 1.5282, 2.0882, 2.8722, 3.9698, 5.50644, 7.65774, 10.6696, 14.8861, 20.7892");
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
      capacitance : 0.0332631;
      rise_capacitance : 0.0333567;
      fall_capacitance : 0.0331696;
      max_transition : 2.5;
      driver_waveform_rise : "core_rise";
      driver_waveform_fall : "core_fall";
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.02689;
      rise_capacitance : 0.0264285;
      fall_capacitance : 0.0273515;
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
      capacitance : 0.128201;
      rise_capacitance : 0.128172;
      fall_capacitance : 0.128229;
      max_capacitance : 14.9084;
      max_transition : 14.6953;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.34973, 1.82074, 2.28687, 2.75184, 4.14438, 5.53614, 7.85509", \
            "1.36886, 1.83983, 2.30617, 2.77098, 4.16337, 5.55522, 7.87402", \
            "1.38049, 1.85146, 2.31776, 2.78256, 4.17503, 5.56689, 7.88581", \
            "1.40015, 1.87113, 2.33745, 2.80221, 4.19472, 5.58641, 7.90529", \
            "1.42041, 1.8914, 2.35776, 2.82268, 4.2153, 5.60695, 7.92595", \
            "1.43702, 1.908, 2.37415, 2.83933, 4.23166, 5.62327, 7.94223", \
            "1.43985, 1.91086, 2.37693, 2.84236, 4.23442, 5.62669, 7.94556" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.01045, 1.96746, 2.93088, 3.89686, 6.79582, 9.696, 14.5309", \
            "1.01096, 1.96701, 2.9318, 3.89718, 6.79636, 9.69678, 14.5309", \
            "1.01004, 1.96724, 2.93168, 3.89632, 6.79639, 9.69643, 14.5307", \
            "1.01137, 1.96745, 2.93176, 3.89734, 6.79665, 9.69652, 14.5309", \
            "1.00847, 1.96745, 2.9311, 3.89758, 6.79625, 9.69588, 14.5308", \
            "1.01007, 1.96575, 2.93221, 3.89786, 6.79744, 9.69772, 14.5318", \
            "1.01071, 1.9688, 2.93385, 3.89851, 6.7958, 9.69821, 14.5331" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.07909, 1.48467, 1.88799, 2.29048, 3.49736, 4.70382, 6.71417", \
            "1.10527, 1.51066, 1.91368, 2.31613, 3.52283, 4.72928, 6.73944", \
            "1.12521, 1.53034, 1.93332, 2.33568, 3.54238, 4.74866, 6.7591", \
            "1.1656, 1.57036, 1.9732, 2.37543, 3.58212, 4.78845, 6.79852", \
            "1.22699, 1.63142, 2.03403, 2.43635, 3.64287, 4.8493, 6.85973", \
            "1.32257, 1.72714, 2.12987, 2.53224, 3.73842, 4.94455, 6.95525", \
            "1.4834, 1.8886, 2.29159, 2.69402, 3.90064, 5.10749, 7.11764" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.806868, 1.58659, 2.36934, 3.15346, 5.50816, 7.86221, 11.7859", \
            "0.807572, 1.58634, 2.36938, 3.1536, 5.50816, 7.86179, 11.786", \
            "0.807996, 1.58683, 2.36977, 3.1534, 5.50813, 7.86214, 11.786", \
            "0.808467, 1.5867, 2.36951, 3.15315, 5.50851, 7.86235, 11.7862", \
            "0.808908, 1.58593, 2.3695, 3.15385, 5.50854, 7.8618, 11.7865", \
            "0.808417, 1.58642, 2.37052, 3.15452, 5.5086, 7.86235, 11.787", \
            "0.807146, 1.58588, 2.36899, 3.15409, 5.51022, 7.8632, 11.7872" \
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
            "1.33897, 1.80858, 2.27438, 2.73877, 4.13082, 5.5221, 7.84077", \
            "1.3581, 1.82771, 2.29351, 2.7579, 4.14993, 5.54126, 7.85989", \
            "1.36946, 1.83905, 2.30485, 2.76923, 4.16135, 5.55266, 7.87122", \
            "1.3884, 1.85798, 2.32367, 2.78823, 4.18021, 5.57158, 7.89011", \
            "1.40773, 1.87736, 2.34295, 2.8077, 4.19962, 5.591, 7.9096", \
            "1.42527, 1.89485, 2.36047, 2.8251, 4.21716, 5.60851, 7.92713", \
            "1.42959, 1.8992, 2.36482, 2.82954, 4.22158, 5.61293, 7.93149" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.01304, 1.968, 2.93182, 3.89633, 6.79573, 9.69547, 14.5291", \
            "1.01301, 1.96765, 2.93181, 3.89631, 6.79572, 9.69536, 14.5291", \
            "1.01281, 1.96801, 2.93182, 3.89627, 6.79529, 9.69542, 14.5293", \
            "1.01256, 1.96763, 2.9311, 3.89644, 6.79556, 9.69552, 14.5295", \
            "1.01216, 1.96721, 2.93088, 3.89719, 6.79571, 9.69557, 14.5293", \
            "1.01281, 1.96747, 2.93101, 3.89701, 6.79553, 9.69545, 14.5297", \
            "1.01008, 1.96871, 2.93175, 3.89716, 6.79538, 9.69596, 14.5297" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "1.05877, 1.46632, 1.87003, 2.27281, 3.47973, 4.68613, 6.69658", \
            "1.07576, 1.48333, 1.88706, 2.28982, 3.49673, 4.7031, 6.71361", \
            "1.08549, 1.49303, 1.89678, 2.29954, 3.50646, 4.71286, 6.72336", \
            "1.09883, 1.5064, 1.91012, 2.31289, 3.51986, 4.72625, 6.73675", \
            "1.11149, 1.51907, 1.92272, 2.32557, 3.53259, 4.73905, 6.74946", \
            "1.12157, 1.52876, 1.9326, 2.33541, 3.54255, 4.74904, 6.75959", \
            "1.11732, 1.52464, 1.92836, 2.33128, 3.53824, 4.74468, 6.75524" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.806186, 1.58681, 2.36946, 3.1533, 5.50592, 7.86014, 11.7837", \
            "0.806233, 1.58681, 2.36948, 3.15324, 5.50627, 7.86001, 11.7837", \
            "0.806127, 1.58687, 2.36953, 3.15355, 5.50626, 7.85969, 11.7837", \
            "0.806259, 1.58693, 2.3692, 3.15342, 5.50626, 7.8602, 11.7837", \
            "0.80569, 1.58625, 2.36931, 3.15368, 5.50582, 7.86025, 11.7838", \
            "0.805724, 1.58575, 2.36926, 3.15325, 5.50648, 7.86062, 11.7839", \
            "0.80563, 1.58618, 2.36908, 3.15255, 5.50722, 7.86062, 11.7842" \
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
            "0.80465, 0.80465, 0.80465, 0.80465, 0.80465, 0.80465, 0.80465", \
            "0.832134, 0.832134, 0.832134, 0.832134, 0.832134, 0.832134, 0.832134", \
            "0.849801, 0.849801, 0.849801, 0.849801, 0.849801, 0.849801, 0.849801", \
            "0.880422, 0.880422, 0.880422, 0.880422, 0.880422, 0.880422, 0.880422", \
            "0.923343, 0.923343, 0.923343, 0.923343, 0.923343, 0.923343, 0.923343", \
            "0.989491, 0.989491, 0.989491, 0.989491, 0.989491, 0.989491, 0.989491", \
            "1.09743, 1.09743, 1.09743, 1.09743, 1.09743, 1.09743, 1.09743" \
          );
        }
        rise_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.179424, 0.179424, 0.179424, 0.179424, 0.179424, 0.179424, 0.179424", \
            "0.178663, 0.178663, 0.178663, 0.178663, 0.178663, 0.178663, 0.178663", \
            "0.177807, 0.177807, 0.177807, 0.177807, 0.177807, 0.177807, 0.177807", \
            "0.179045, 0.179045, 0.179045, 0.179045, 0.179045, 0.179045, 0.179045", \
            "0.176822, 0.176822, 0.176822, 0.176822, 0.176822, 0.176822, 0.176822", \
            "0.178308, 0.178308, 0.178308, 0.178308, 0.178308, 0.178308, 0.178308", \
            "0.177168, 0.177168, 0.177168, 0.177168, 0.177168, 0.177168, 0.177168" \
          );
        }
        cell_fall (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.780935, 0.780935, 0.780935, 0.780935, 0.780935, 0.780935, 0.780935", \
            "0.812372, 0.812372, 0.812372, 0.812372, 0.812372, 0.812372, 0.812372", \
            "0.834583, 0.834583, 0.834583, 0.834583, 0.834583, 0.834583, 0.834583", \
            "0.876513, 0.876513, 0.876513, 0.876513, 0.876513, 0.876513, 0.876513", \
            "0.934978, 0.934978, 0.934978, 0.934978, 0.934978, 0.934978, 0.934978", \
            "1.02315, 1.02315, 1.02315, 1.02315, 1.02315, 1.02315, 1.02315", \
            "1.16696, 1.16696, 1.16696, 1.16696, 1.16696, 1.16696, 1.16696" \
          );
        }
        fall_transition (timing_sg13g2_IOPadInOut4mA) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10, 15");
          values ( \
            "0.17757, 0.17757, 0.17757, 0.17757, 0.17757, 0.17757, 0.17757", \
            "0.177604, 0.177604, 0.177604, 0.177604, 0.177604, 0.177604, 0.177604", \
            "0.177465, 0.177465, 0.177465, 0.177465, 0.177465, 0.177465, 0.177465", \
            "0.177561, 0.177561, 0.177561, 0.177561, 0.177561, 0.177561, 0.177561", \
            "0.177241, 0.177241, 0.177241, 0.177241, 0.177241, 0.177241, 0.177241", \
            "0.177612, 0.177612, 0.177612, 0.177612, 0.177612, 0.177612, 0.177612", \
            "0.177438, 0.177438, 0.177438, 0.177438, 0.177438, 0.177438, 0.177438" \
          );
        }
      }
      electromigration () {
        related_pin : "c2p";
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : average;
          index_1 ("1.1282, 1.5282, 2.0882, 2.8722, 3.9698, 5.50644, 7.65774, 10.6696, 14.8861, 20.7892");
          values ("0.605103, 0.453019, 0.335048, 0.245521, 0.190271, 0.137212, 0.0987125, 0.0708819, 0.0508257, 0.0364057");
        }
        em_max_toggle_rate (em_sg13g2_IOPadInOut4mA) {
          current_type : rms;
          index_1 ("1.1282, 1.5282, 2.0882, 2.8722, 3.9698, 5.50644, 7.65774, 10.6696, 14.8861, 20.7892");
          values ("0.912425, 0.655258, 0.470081, 0.336942, 0.24132, 0.172723, 0.123562, 0.0883578, 0.0631652, 0.0451454");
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
            "0.0750335, 0.0957618, 0.13309, 0.169378, 0.205377, 0.241324", \
            "0.0609283, 0.0817154, 0.120814, 0.158999, 0.195642, 0.231666", \
            "0.0411455, 0.0619574, 0.100717, 0.138629, 0.176305, 0.213206", \
            "0.017983, 0.0389762, 0.077614, 0.115238, 0.152444, 0.18988", \
            "-0.00744692, 0.0137208, 0.0523029, 0.0896916, 0.12695, 0.16419", \
            "-0.0778716, -0.0560579, -0.0173671, 0.0199095, 0.0568177, 0.0936834", \
            "-0.154546, -0.132073, -0.0931669, -0.0559982, -0.0192722, 0.0175217", \
            "-0.235399, -0.212313, -0.173135, -0.135988, -0.0993352, -0.0627663", \
            "-0.319423, -0.295628, -0.255983, -0.2189, -0.182358, -0.14587", \
            "-0.494095, -0.469095, -0.428475, -0.391298, -0.35496, -0.318511", \
            "-0.830539, -0.803147, -0.760442, -0.722788, -0.686424, -0.650345" \
          );
        }
        rise_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0614212, 0.0979438, 0.171938, 0.246485, 0.321924, 0.397251", \
            "0.0639207, 0.102007, 0.176703, 0.251396, 0.326644, 0.402446", \
            "0.0663709, 0.103323, 0.178995, 0.254603, 0.329361, 0.404742", \
            "0.0690697, 0.104796, 0.180246, 0.255965, 0.332019, 0.406923", \
            "0.0716341, 0.106606, 0.180956, 0.255777, 0.333432, 0.409196", \
            "0.0773302, 0.11181, 0.184498, 0.258263, 0.335531, 0.411869", \
            "0.0834579, 0.117236, 0.187766, 0.260033, 0.334583, 0.409802", \
            "0.0890006, 0.121885, 0.19117, 0.262568, 0.338783, 0.410973", \
            "0.0942745, 0.127007, 0.194318, 0.266991, 0.339149, 0.41591", \
            "0.105012, 0.136172, 0.20274, 0.270905, 0.34485, 0.419288", \
            "0.123023, 0.153319, 0.216102, 0.282123, 0.354277, 0.424716" \
          );
        }
        cell_fall (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.459626, 0.487789, 0.528504, 0.561202, 0.590044, 0.616806", \
            "0.504265, 0.532442, 0.573057, 0.605703, 0.634704, 0.661477", \
            "0.560901, 0.588933, 0.629638, 0.662241, 0.691176, 0.717982", \
            "0.621704, 0.649793, 0.69027, 0.722961, 0.751851, 0.778561", \
            "0.684031, 0.712118, 0.752706, 0.785235, 0.814235, 0.840999", \
            "0.843981, 0.872018, 0.91261, 0.945179, 0.974096, 1.00084", \
            "1.00614, 1.03401, 1.07471, 1.10729, 1.13618, 1.16304", \
            "1.16935, 1.19744, 1.23783, 1.27045, 1.29932, 1.32607", \
            "1.33291, 1.36096, 1.4016, 1.43401, 1.46284, 1.48952", \
            "1.66103, 1.68902, 1.72968, 1.7622, 1.79095, 1.81789", \
            "2.26334, 2.29132, 2.33216, 2.36452, 2.39332, 2.42007" \
          );
        }
        fall_transition (input_sg13g2_IOPadInOut4mA) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.135125, 0.159278, 0.199984, 0.238427, 0.277864, 0.31787", \
            "0.1346, 0.159173, 0.200001, 0.237994, 0.278091, 0.317113", \
            "0.134667, 0.159038, 0.199712, 0.238124, 0.277593, 0.316888", \
            "0.135101, 0.159034, 0.199737, 0.238827, 0.277879, 0.31694", \
            "0.134618, 0.158942, 0.200033, 0.23819, 0.278081, 0.316896", \
            "0.134783, 0.159014, 0.199576, 0.238748, 0.278319, 0.317591", \
            "0.134797, 0.158644, 0.199574, 0.238033, 0.278022, 0.316731", \
            "0.134903, 0.158811, 0.199944, 0.23867, 0.278066, 0.316808", \
            "0.134853, 0.159044, 0.199996, 0.238694, 0.277385, 0.317675", \
            "0.134841, 0.158754, 0.200261, 0.238989, 0.278114, 0.31792", \
            "0.139203, 0.16213, 0.202268, 0.241155, 0.279964, 0.319375" \
          );
        }
      }
    }
  }
}
