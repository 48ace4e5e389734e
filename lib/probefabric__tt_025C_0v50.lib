library ("probefabric__tt_025C_0v50") {
  /* Written by probefabric.liberty from ngspice on the Magic-extracted (R+C) netlists; corner tt, 25 C, 0.5 V.  Do not edit: regenerate. */
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.5;
  operating_conditions ("tt_025C_0v50") {
    process : 1;
    temperature : 25;
    voltage : 0.5;
  }
  default_operating_conditions : "tt_025C_0v50";
  voltage_map (VPWR, 0.5);
  voltage_map (VGND, 0);
  voltage_map (VPB, 0.5);
  voltage_map (VNB, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_max_transition : 500;
  lu_table_template (pf_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40, 70, 120, 200, 320, 500");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
  }
  power_lut_template (pf_8x7_p) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40, 70, 120, 200, 320, 500");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
  }
  cell (fill_1) {
    area : 1.0948;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
      related_bias_pin : VPB;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
      related_bias_pin : VNB;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
  cell (inv_1) {
    area : 3.2844;
    cell_leakage_power : 0.0022875;
    leakage_power () {
      when : "!A";
      value : 0.000364;
    }
    leakage_power () {
      when : "A";
      value : 0.004211;
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
      related_bias_pin : VPB;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
      related_bias_pin : VNB;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00156183;
      rise_capacitance : 0.00156182;
      fall_capacitance : 0.00156183;
      max_transition : 500;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (pf_8x7) {
          index_1 ("10, 20, 40, 70, 120, 200, 320, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("21.7193, 25.6295, 33.3921, 48.8327, 79.6279, 141.155, 248.791", \
                 "27.6469, 31.5632, 39.3368, 54.7939, 85.6043, 147.142, 254.784", \
                 "39.5612, 43.4686, 51.244, 66.7146, 97.5464, 159.101, 266.754", \
                 "57.4427, 61.3923, 69.1454, 84.6127, 115.458, 177.031, 284.698", \
                 "82.656, 89.2477, 99.0032, 114.485, 145.328, 206.918, 314.602", \
                 "113.182, 124.141, 140.442, 162.054, 193.158, 254.752, 362.453", \
                 "146.027, 163.241, 189.026, 223.476, 264.916, 326.53, 434.241", \
                 "178.558, 204.492, 243.726, 296.712, 361.105, 434.231, 541.94");
        }
        rise_transition (pf_8x7) {
          index_1 ("10, 20, 40, 70, 120, 200, 320, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("19.0955, 24.7935, 36.178, 58.9485, 104.49, 195.573, 354.968", \
                 "19.0998, 24.7918, 36.1772, 58.9494, 104.49, 195.573, 354.968", \
                 "19.5901, 24.8712, 36.1769, 58.9485, 104.491, 195.573, 354.967", \
                 "24.546, 28.3059, 37.4491, 58.9485, 104.49, 195.573, 354.967", \
                 "39.5379, 40.8757, 46.203, 62.5658, 104.501, 195.573, 354.968", \
                 "66.2026, 67.9929, 70.1888, 78.4719, 110.456, 195.573, 354.967", \
                 "104.74, 107.928, 111.878, 115.824, 133.247, 201.634, 354.967", \
                 "158.973, 164.784, 172.043, 179.417, 186.152, 230, 359.791");
        }
        cell_fall (pf_8x7) {
          index_1 ("10, 20, 40, 70, 120, 200, 320, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("19.5395, 22.6811, 28.9034, 41.249, 65.8364, 114.929, 200.794", \
                 "26.2879, 29.4494, 35.7015, 48.0851, 72.709, 121.827, 207.705", \
                 "39.9151, 43.0771, 49.3447, 61.7644, 86.4351, 135.593, 221.497", \
                 "60.5145, 63.6562, 69.91, 82.3391, 107.041, 156.239, 242.174", \
                 "93.9379, 97.9539, 104.328, 116.731, 141.437, 190.669, 276.639", \
                 "141.809, 148.48, 158.377, 171.897, 196.568, 245.804, 331.803", \
                 "205.647, 216.234, 231.951, 252.821, 279.391, 328.587, 414.59", \
                 "290.676, 306.934, 331.173, 363.453, 402.393, 452.876, 538.838");
        }
        fall_transition (pf_8x7) {
          index_1 ("10, 20, 40, 70, 120, 200, 320, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("14.7026, 19.0638, 27.7867, 45.2348, 80.129, 149.919, 272.051", \
                 "14.7019, 19.063, 27.7873, 45.2345, 80.1292, 149.918, 272.051", \
                 "14.7049, 19.0639, 27.7867, 45.233, 80.1285, 149.919, 272.051", \
                 "16.3628, 19.8693, 27.8605, 45.2345, 80.1287, 149.918, 272.051", \
                 "23.3224, 25.2518, 30.9126, 45.7095, 80.1291, 149.919, 272.051", \
                 "38.9402, 39.8379, 41.9438, 51.7701, 80.8943, 149.919, 272.051", \
                 "62.569, 63.9467, 65.713, 69.1982, 89.3534, 150.243, 272.051", \
                 "97.3012, 99.5714, 102.4, 105.42, 113.566, 159.431, 272.051");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pf_8x7_p) {
          index_1 ("10, 20, 40, 70, 120, 200, 320, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.000367306, 0.000368144, 0.000369009, 0.000369754, 0.000370239, 0.000370474, 0.000370494", \
                 "0.000365029, 0.000366219, 0.000367659, 0.000368959, 0.000369894, 0.000370424, 0.000370644", \
                 "0.000361975, 0.000363439, 0.000365339, 0.000367319, 0.000368919, 0.000369949, 0.000370444", \
                 "0.00035959, 0.000360989, 0.000362989, 0.000365339, 0.000367519, 0.000369109, 0.000369944", \
                 "0.000357944, 0.000359099, 0.000360869, 0.000363214, 0.000365759, 0.000367904, 0.000369194", \
                 "0.000357714, 0.000358459, 0.000359694, 0.000361584, 0.000364009, 0.000366464, 0.000368195", \
                 "0.000359527, 0.000359704, 0.000360199, 0.000361229, 0.000362959, 0.000365199, 0.000367144", \
                 "0.000364444, 0.00036389, 0.00036331, 0.00036304, 0.000363455, 0.00036473, 0.000366354");
        }
        fall_power (pf_8x7_p) {
          index_1 ("10, 20, 40, 70, 120, 200, 320, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("-1.52247e-05, -1.36098e-05, -1.17688e-05, -1.0142e-05, -9.02831e-06, -8.48876e-06, -8.47093e-06", \
                 "-1.9908e-05, -1.77801e-05, -1.51289e-05, -1.25044e-05, -1.05065e-05, -9.34686e-06, -8.98306e-06", \
                 "-2.54632e-05, -2.31722e-05, -1.99613e-05, -1.63287e-05, -1.31277e-05, -1.09604e-05, -9.97618e-06", \
                 "-2.97468e-05, -2.76537e-05, -2.45106e-05, -2.04796e-05, -1.63639e-05, -1.31396e-05, -1.13857e-05", \
                 "-3.31548e-05, -3.14272e-05, -2.86968e-05, -2.48769e-05, -2.03668e-05, -1.61902e-05, -1.35072e-05", \
                 "-3.5279e-05, -3.40455e-05, -3.19426e-05, -2.87704e-05, -2.45661e-05, -1.9955e-05, -1.64268e-05", \
                 "-3.56079e-05, -3.49812e-05, -3.37281e-05, -3.15091e-05, -2.81468e-05, -2.38427e-05, -1.99139e-05", \
                 "-3.34406e-05, -3.36256e-05, -3.35129e-05, -3.26445e-05, -3.06326e-05, -2.73579e-05, -2.36955e-05");
        }
      }
    }
  }
  cell (tap_1) {
    area : 2.1896;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
  }
}
