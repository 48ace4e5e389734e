library ("probefabric__tt_025C_0v50") {
  /* Written by probefabric.liberty from ngspice on the Magic-extracted (R+C) netlists; corner tt, 25 C, 0.5 V.  Do not edit: regenerate. */
  /* Delays 50 %/50 %, transitions 20 %-80 % (slew_derate_from_library 1), linear input ramps. Power: internal energy = energy from VPWR over the output transition, less the final state's leakage, less 1/2 C_load VDD^2 on each output edge (rise and fall). Pin capacitance: charge from the input source over its rise (fall) / VDD; capacitance is the mean of the two. Leakage: VDD x supply current per input state; cell_leakage_power is the mean over states. */
  /* Flip-flops (cells with an ff group), on the same netlists (KLU solver), CLK and data from linear ramps (their transitions 10, 70, 500 ns), the state before each edge set by an earlier edge or by a nodeset on the outputs with CLK low. Arcs (rising_edge from CLK): each output loaded by the table's load, both outputs alike; delays from CLK 50 %. Output internal power (related_pin CLK): the energy from VPWR over the capturing edge's half period (4000 ns), less the final state's leakage, less 1/2 C_load VDD^2 on each output edge, less the CLK pin's rise_power at that transition, shared equally by the outputs (they switch together). CLK internal power: rise_power the energy of a rising edge that leaves the outputs unchanged, fall_power that of the falling edge after a rising edge, each less leakage and the mean over data 0 and 1, at load 0.004 pF. Pin capacitance at transition 70 ns. Setup and hold (index_1 data transition, index_2 CLK transition, data 50 % to CLK 50 %): a capture passes when every output, loaded with 0.004 pF, crosses 50 % toward the captured value within 110 % of its clock-to-output with the data long settled, and ends within 10 % of that rail; setup_rising is the least time the data may change before CLK and the new value pass, hold_rising the least time they must stay after CLK for the old value to pass (negative: the change may come that long before CLK); each by bisection, 11 transients between -250 and 500 ns, each end widened by half the two ramps, a resolution of 382.487 to 1180.01 ps. min_pulse_width_high (low): the narrowest CLK high pulse that captures (low gap before a capturing edge), 50 % to 50 %, by the same criterion and bisection (488.281 ps resolution) at transition 10 ns, the larger over capturing 0 and 1. Leakage: VDD x supply current per state of CLK, the data and the state (IQ, named by its output in `when`), the state set by a clock edge and held 100 ms (gear integration, abstol 1 fA, gmin 1e-18 S; the current then agrees with the one at half the hold to 1 fW). */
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
  lu_table_template (pf_ff_3x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 70, 500");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
  }
  power_lut_template (pf_ff_3x7_p) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 70, 500");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
  }
  lu_table_template (pf_ff_c2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 500");
    index_2 ("10, 70, 500");
  }
  power_lut_template (pf_ff_3_p) {
    variable_1 : input_transition_time;
    index_1 ("10, 70, 500");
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
    cell_leakage_power : 0.0020375;
    leakage_power () {
      when : "!A";
      value : 0.000114;
    }
    leakage_power () {
      when : "A";
      value : 0.003961;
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
          values("0.000429806, 0.000493144, 0.000619009, 0.000869754, 0.00137024, 0.00237047, 0.00412049", \
                 "0.000427529, 0.000491219, 0.000617659, 0.000868959, 0.00136989, 0.00237042, 0.00412064", \
                 "0.000424475, 0.000488439, 0.000615339, 0.000867319, 0.00136892, 0.00236995, 0.00412044", \
                 "0.00042209, 0.000485989, 0.000612989, 0.000865339, 0.00136752, 0.00236911, 0.00411994", \
                 "0.000420444, 0.000484099, 0.000610869, 0.000863214, 0.00136576, 0.0023679, 0.00411919", \
                 "0.000420214, 0.000483459, 0.000609694, 0.000861584, 0.00136401, 0.00236646, 0.00411819", \
                 "0.000422027, 0.000484704, 0.000610199, 0.000861229, 0.00136296, 0.0023652, 0.00411714", \
                 "0.000426944, 0.00048889, 0.00061331, 0.00086304, 0.00136346, 0.00236473, 0.00411635");
        }
        fall_power (pf_8x7_p) {
          index_1 ("10, 20, 40, 70, 120, 200, 320, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("-7.77247e-05, -0.00013861, -0.000261769, -0.000510142, -0.00100903, -0.00200849, -0.00375847", \
                 "-8.2408e-05, -0.00014278, -0.000265129, -0.000512504, -0.00101051, -0.00200935, -0.00375898", \
                 "-8.79632e-05, -0.000148172, -0.000269961, -0.000516329, -0.00101313, -0.00201096, -0.00375998", \
                 "-9.22468e-05, -0.000152654, -0.000274511, -0.00052048, -0.00101636, -0.00201314, -0.00376139", \
                 "-9.56548e-05, -0.000156427, -0.000278697, -0.000524877, -0.00102037, -0.00201619, -0.00376351", \
                 "-9.7779e-05, -0.000159045, -0.000281943, -0.00052877, -0.00102457, -0.00201995, -0.00376643", \
                 "-9.81079e-05, -0.000159981, -0.000283728, -0.000531509, -0.00102815, -0.00202384, -0.00376991", \
                 "-9.59406e-05, -0.000158626, -0.000283513, -0.000532644, -0.00103063, -0.00202736, -0.0037737");
        }
      }
    }
  }
  cell (saff_nand_1) {
    area : 25.1804;
    cell_leakage_power : 0.005326;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.003305;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.003305;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.004628;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.004628;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.006024;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.006024;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.007347;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.007347;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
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
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00219328;
      rise_capacitance : 0.00221228;
      fall_capacitance : 0.00217427;
      max_transition : 500;
      min_pulse_width_high : 492.253;
      min_pulse_width_low : 243.717;
      internal_power () {
        rise_power (pf_ff_3_p) {
          index_1 ("10, 70, 500");
          values("0.000265828, 0.000263165, 0.000260877");
        }
        fall_power (pf_ff_3_p) {
          index_1 ("10, 70, 500");
          values("0.00171655, 0.0017106, 0.00167633");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00313557;
      rise_capacitance : 0.00312302;
      fall_capacitance : 0.00314812;
      max_transition : 500;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (pf_ff_c2x3) {
          index_1 ("10, 500");
          index_2 ("10, 70, 500");
          values("-21.4925, -63.916, -303.906", \
                 "293.75, 245.361, -52.002");
        }
        fall_constraint (pf_ff_c2x3) {
          index_1 ("10, 500");
          index_2 ("10, 70, 500");
          values("42.7653, -3.96322, -287.5", \
                 "331.25, 285.205, -4.80143");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (pf_ff_c2x3) {
          index_1 ("10, 500");
          index_2 ("10, 70, 500");
          values("148.332, 176.326, 398.437", \
                 "170.312, 205.518, 401.123");
        }
        fall_constraint (pf_ff_c2x3) {
          index_1 ("10, 500");
          index_2 ("10, 70, 500");
          values("302.091, 340.658, 571.094", \
                 "642.969, 683.643, 939.209");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.03;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (pf_ff_3x7) {
          index_1 ("10, 70, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("363.165, 371.031, 386.245, 415.62, 473.027, 586.857, 785.497", \
                 "407.077, 414.945, 430.165, 459.545, 516.95, 630.78, 829.424", \
                 "675.358, 683.232, 698.459, 727.843, 785.246, 899.077, 1097.73");
        }
        rise_transition (pf_ff_3x7) {
          index_1 ("10, 70, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("92.7044, 100.924, 117.878, 153.306, 227.402, 379.865, 649.013", \
                 "92.8245, 101.035, 117.938, 153.352, 227.421, 379.869, 649.011", \
                 "93.069, 101.244, 118.091, 153.446, 227.457, 379.875, 649.008");
        }
        cell_fall (pf_ff_3x7) {
          index_1 ("10, 70, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("482.488, 504.29, 547.699, 634.112, 806.284, 1149.75, 1749.99", \
                 "526.05, 547.86, 591.265, 677.683, 849.86, 1193.33, 1793.57", \
                 "790.082, 811.886, 855.29, 941.701, 1113.87, 1457.35, 2057.6");
        }
        fall_transition (pf_ff_3x7) {
          index_1 ("10, 70, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("80.7492, 90.4594, 109.935, 148.966, 227.142, 383.658, 657.693", \
                 "80.7564, 90.4623, 109.947, 148.958, 227.135, 383.656, 657.691", \
                 "80.7563, 90.4532, 109.943, 148.962, 227.136, 383.624, 657.676");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (pf_ff_3x7_p) {
          index_1 ("10, 70, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.000520583, 0.00052147, 0.000522987, 0.000525212, 0.000527977, 0.000530659, 0.000531091", \
                 "0.000520657, 0.00052155, 0.000523119, 0.000525421, 0.0005281, 0.000532303, 0.000533851", \
                 "0.000529067, 0.000548707, 0.000501769, 0.000503547, 0.000522797, 0.000529903, 0.000528612");
        }
        fall_power (pf_ff_3x7_p) {
          index_1 ("10, 70, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.000562518, 0.000563471, 0.000565041, 0.000567326, 0.000570084, 0.000572829, 0.000575685", \
                 "0.000561028, 0.000561993, 0.000563516, 0.000565865, 0.000568609, 0.00056762, 0.000573486", \
                 "0.000585156, 0.000585524, 0.000551669, 0.000546804, 0.000567844, 0.000575818, 0.00057477");
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "IQN";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.03;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (pf_ff_3x7) {
          index_1 ("10, 70, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("346.855, 354.617, 369.698, 398.952, 456.287, 570.087, 768.703", \
                 "390.414, 398.18, 413.266, 442.524, 499.864, 613.67, 812.288", \
                 "654.415, 662.188, 677.284, 706.546, 763.883, 877.698, 1076.34");
        }
        rise_transition (pf_ff_3x7) {
          index_1 ("10, 70, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("95.0041, 103.336, 120.521, 156.271, 230.663, 383.3, 652.489", \
                 "95.0812, 103.435, 120.617, 156.315, 230.674, 383.304, 652.487", \
                 "95.4636, 103.731, 120.844, 156.454, 230.73, 383.313, 652.486");
        }
        cell_fall (pf_ff_3x7) {
          index_1 ("10, 70, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("499.431, 521.249, 564.675, 651.09, 823.264, 1166.74, 1766.99", \
                 "543.354, 565.171, 608.598, 695.013, 867.186, 1210.66, 1810.91", \
                 "811.655, 833.471, 876.897, 963.308, 1135.48, 1478.95, 2079.2");
        }
        fall_transition (pf_ff_3x7) {
          index_1 ("10, 70, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("84.1094, 93.8015, 113.268, 152.264, 230.415, 386.901, 660.92", \
                 "84.1089, 93.8108, 113.274, 152.264, 230.409, 386.901, 660.918", \
                 "84.1096, 93.8117, 113.275, 152.27, 230.412, 386.869, 660.902");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (pf_ff_3x7_p) {
          index_1 ("10, 70, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.000562518, 0.000563471, 0.000565041, 0.000567326, 0.000570084, 0.000572829, 0.000575685", \
                 "0.000561028, 0.000561993, 0.000563516, 0.000565865, 0.000568609, 0.00056762, 0.000573486", \
                 "0.000585156, 0.000585524, 0.000551669, 0.000546804, 0.000567844, 0.000575818, 0.00057477");
        }
        fall_power (pf_ff_3x7_p) {
          index_1 ("10, 70, 500");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.000520583, 0.00052147, 0.000522987, 0.000525212, 0.000527977, 0.000530659, 0.000531091", \
                 "0.000520657, 0.00052155, 0.000523119, 0.000525421, 0.0005281, 0.000532303, 0.000533851", \
                 "0.000529067, 0.000548707, 0.000501769, 0.000503547, 0.000522797, 0.000529903, 0.000528612");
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
