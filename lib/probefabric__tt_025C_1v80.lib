library ("probefabric__tt_025C_1v80") {
  /* Written by probefabric.liberty from ngspice on the Magic-extracted (R+C) netlists; corner tt, 25 C, 1.8 V.  Do not edit: regenerate. */
  /* Delays 50 %/50 %, transitions 20 %-80 % (slew_derate_from_library 1), linear input ramps. Power: internal energy = energy from VPWR over the output transition, less the final state's leakage, less 1/2 C_load VDD^2 on each output edge (rise and fall). Pin capacitance: charge from the input source over its rise (fall) / VDD; capacitance is the mean of the two. Leakage: VDD x supply current per input state; cell_leakage_power is the mean over states. */
  /* Flip-flops (cells with an ff group), on the same netlists (KLU solver), CLK and data from linear ramps (their transitions 0.01, 0.07, 0.5 ns), the state before each edge set by an earlier edge or by a nodeset on the outputs with CLK low. Arcs (rising_edge from CLK): each output loaded by the table's load, both outputs alike; delays from CLK 50 %. Output internal power (related_pin CLK): the energy from VPWR over the capturing edge's half period (4 ns), less the final state's leakage, less 1/2 C_load VDD^2 on each output edge, less the CLK pin's rise_power at that transition, shared equally by the outputs (they switch together). CLK internal power: rise_power the energy of a rising edge that leaves the outputs unchanged, fall_power that of the falling edge after a rising edge, each less leakage and the mean over data 0 and 1, at load 0.004 pF. Pin capacitance at transition 0.07 ns. Setup and hold (index_1 data transition, index_2 CLK transition, data 50 % to CLK 50 %): a capture passes when every output, loaded with 0.004 pF, crosses 50 % toward the captured value within 110 % of its clock-to-output with the data long settled, and ends within 10 % of that rail; setup_rising is the least time the data may change before CLK and the new value pass, hold_rising the least time they must stay after CLK for the old value to pass (negative: the change may come that long before CLK); each by bisection, 11 transients between -0.25 and 0.5 ns, each end widened by half the two ramps, a resolution of 0.382487 to 1.18001 ps. min_pulse_width_high (low): the narrowest CLK high pulse that captures (low gap before a capturing edge), 50 % to 50 %, by the same criterion and bisection (0.488281 ps resolution) at transition 0.01 ns, the larger over capturing 0 and 1. Leakage: VDD x supply current per state of CLK, the data and the state (IQ, named by its output in `when`), the state set by a clock edge and held 100 ms (gear integration, abstol 1 fA, gmin 1e-18 S; the current then agrees with the one at half the hold to 1 fW). */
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
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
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
  default_max_transition : 0.5;
  lu_table_template (pf_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.07, 0.12, 0.2, 0.32, 0.5");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
  }
  power_lut_template (pf_8x7_p) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.07, 0.12, 0.2, 0.32, 0.5");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
  }
  lu_table_template (pf_ff_3x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.07, 0.5");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
  }
  power_lut_template (pf_ff_3x7_p) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.07, 0.5");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
  }
  lu_table_template (pf_ff_c2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.5");
    index_2 ("0.01, 0.07, 0.5");
  }
  power_lut_template (pf_ff_3_p) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.07, 0.5");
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
    cell_leakage_power : 0.146477;
    leakage_power () {
      when : "!A";
      value : 0.001495;
    }
    leakage_power () {
      when : "A";
      value : 0.291458;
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
      capacitance : 0.0019696;
      rise_capacitance : 0.00196953;
      fall_capacitance : 0.00196967;
      max_transition : 0.5;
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
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.12, 0.2, 0.32, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.0226779, 0.0272562, 0.0361087, 0.0532993, 0.0870897, 0.154179, 0.271309", \
                 "0.0261633, 0.0306633, 0.0394889, 0.0567572, 0.0906863, 0.157903, 0.275113", \
                 "0.0340656, 0.0383877, 0.0470038, 0.0641555, 0.0981226, 0.165464, 0.282784", \
                 "0.0431899, 0.0491071, 0.0590063, 0.0758764, 0.109662, 0.176992, 0.294378", \
                 "0.054517, 0.0622456, 0.0752391, 0.0958212, 0.12951, 0.196572, 0.313894", \
                 "0.0686724, 0.0783738, 0.0949796, 0.121561, 0.161834, 0.228553, 0.345521", \
                 "0.0865103, 0.0980721, 0.118307, 0.151508, 0.202475, 0.277403, 0.39365", \
                 "0.110251, 0.123665, 0.147426, 0.18743, 0.250525, 0.344212, 0.466869");
        }
        rise_transition (pf_8x7) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.12, 0.2, 0.32, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.0207106, 0.0270004, 0.0395962, 0.0647959, 0.115185, 0.215952, 0.392284", \
                 "0.0207126, 0.0270001, 0.0395993, 0.0647974, 0.115185, 0.215952, 0.392284", \
                 "0.0237953, 0.0288924, 0.0401145, 0.0647974, 0.115186, 0.215951, 0.392284", \
                 "0.0317646, 0.0357402, 0.0450692, 0.0666468, 0.115186, 0.215952, 0.392284", \
                 "0.0411173, 0.0472396, 0.0573368, 0.0754946, 0.118474, 0.215952, 0.392284", \
                 "0.0525843, 0.060552, 0.0738425, 0.0949056, 0.13203, 0.21988, 0.392284", \
                 "0.0661197, 0.0760479, 0.0929714, 0.119668, 0.159812, 0.237487, 0.395986", \
                 "0.0833486, 0.0950227, 0.115617, 0.149161, 0.199645, 0.275788, 0.418014");
        }
        cell_fall (pf_8x7) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.12, 0.2, 0.32, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.0153251, 0.017868, 0.0227841, 0.0323617, 0.0512627, 0.0888763, 0.154603", \
                 "0.0183357, 0.0208959, 0.025864, 0.035517, 0.0544882, 0.0921519, 0.157905", \
                 "0.0227778, 0.0262873, 0.0321711, 0.0419459, 0.0609905, 0.0987212, 0.164517", \
                 "0.0261026, 0.030799, 0.0386932, 0.0512007, 0.0708541, 0.108626, 0.174459", \
                 "0.0284847, 0.0345616, 0.0449017, 0.0614233, 0.0864685, 0.125252, 0.191091", \
                 "0.0290898, 0.0367328, 0.0498233, 0.0710221, 0.103501, 0.151297, 0.217843", \
                 "0.0267165, 0.0361383, 0.0522894, 0.0785833, 0.119395, 0.18, 0.258031", \
                 "0.0196236, 0.031118, 0.0508259, 0.082938, 0.133068, 0.208473, 0.30615");
        }
        fall_transition (pf_8x7) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.12, 0.2, 0.32, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.0103174, 0.0134513, 0.0197606, 0.0323947, 0.0576768, 0.108268, 0.196809", \
                 "0.0109658, 0.0137577, 0.0197477, 0.0323925, 0.0576797, 0.108268, 0.196809", \
                 "0.0152979, 0.0177416, 0.0224827, 0.0333769, 0.0576752, 0.108267, 0.196809", \
                 "0.0207082, 0.0239284, 0.029477, 0.0388541, 0.0600191, 0.108266, 0.196809", \
                 "0.0279794, 0.0321435, 0.0392307, 0.050712, 0.069527, 0.112013, 0.196808", \
                 "0.0377142, 0.0429024, 0.051815, 0.066309, 0.0888766, 0.126402, 0.202125", \
                 "0.0504951, 0.0567982, 0.067628, 0.085417, 0.113319, 0.155719, 0.221966", \
                 "0.0676613, 0.0752905, 0.0883271, 0.109686, 0.143571, 0.195279, 0.264331");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pf_8x7_p) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.12, 0.2, 0.32, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.00630268, 0.00718618, 0.00889736, 0.0122243, 0.0187689, 0.0317689, 0.0544698", \
                 "0.0061852, 0.0070565, 0.00876933, 0.0121192, 0.0186977, 0.0317273, 0.0544462", \
                 "0.00613975, 0.00698245, 0.00866416, 0.0120017, 0.0185976, 0.0316591, 0.0544039", \
                 "0.00620118, 0.00701568, 0.00865582, 0.0119489, 0.018522, 0.0315912, 0.0543553", \
                 "0.00640613, 0.00719093, 0.00878247, 0.012008, 0.0185137, 0.0315471, 0.0543096", \
                 "0.00682704, 0.0075794, 0.00911698, 0.0122603, 0.0186606, 0.0315972, 0.0543094", \
                 "0.00754454, 0.0082598, 0.00973735, 0.0127879, 0.0190566, 0.0318393, 0.0544321", \
                 "0.00871141, 0.00937998, 0.0107845, 0.0137261, 0.0198367, 0.0324108, 0.0548017");
        }
        fall_power (pf_8x7_p) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.12, 0.2, 0.32, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("-0.00149341, -0.00224991, -0.00380994, -0.00699906, -0.013445, -0.0263851, -0.0490551", \
                 "-0.00162979, -0.00237469, -0.00391063, -0.00706843, -0.0134863, -0.0264073, -0.0490671", \
                 "-0.00176631, -0.00251455, -0.00404184, -0.00717287, -0.013556, -0.0264482, -0.0490905", \
                 "-0.00182828, -0.00259543, -0.00413845, -0.00726869, -0.0136313, -0.026497, -0.04912", \
                 "-0.00177211, -0.00257652, -0.00416433, -0.00732927, -0.0136996, -0.0265504, -0.0491553", \
                 "-0.00149763, -0.00236174, -0.00403054, -0.00727905, -0.0137082, -0.0265794, -0.0491812", \
                 "-0.000896834, -0.00183512, -0.00362217, -0.00701577, -0.0135735, -0.0265271, -0.0491629", \
                 "0.000183535, -0.000835398, -0.00276517, -0.00637421, -0.0131644, -0.0262972, -0.0490351");
        }
      }
    }
  }
  cell (saff_nand_1) {
    area : 25.1804;
    cell_leakage_power : 0.0831701;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.050922;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.050922;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.072145;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.072145;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.094193;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.094196;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.115419;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.115419;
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
      capacitance : 0.00282833;
      rise_capacitance : 0.00284242;
      fall_capacitance : 0.00281424;
      max_transition : 0.5;
      min_pulse_width_high : 0.242741;
      min_pulse_width_low : 0.351139;
      internal_power () {
        rise_power (pf_ff_3_p) {
          index_1 ("0.01, 0.07, 0.5");
          values("0.00497271, 0.00486148, 0.00475754");
        }
        fall_power (pf_ff_3_p) {
          index_1 ("0.01, 0.07, 0.5");
          values("0.0269271, 0.0266029, 0.0269008");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00340362;
      rise_capacitance : 0.00338504;
      fall_capacitance : 0.00342219;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (pf_ff_c2x3) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.07, 0.5");
          values("-0.0119303, -0.0216471, -0.00078125", \
                 "0.192969, 0.176465, 0.13562");
        }
        fall_constraint (pf_ff_c2x3) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.07, 0.5");
          values("0.0446777, 0.0348551, 0.0304687", \
                 "0.224219, 0.212158, 0.205241");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (pf_ff_c2x3) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.07, 0.5");
          values("0.0458252, 0.0555583, 0.0546875", \
                 "0.115625, 0.125, 0.1368");
        }
        fall_constraint (pf_ff_c2x3) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.07, 0.5");
          values("0.138387, 0.14786, 0.167187", \
                 "0.346094, 0.351611, 0.340942");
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
          index_1 ("0.01, 0.07, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.218168, 0.22637, 0.242284, 0.27274, 0.330904, 0.443546, 0.637997", \
                 "0.229205, 0.237416, 0.253324, 0.283779, 0.341956, 0.454608, 0.649073", \
                 "0.252592, 0.260955, 0.277088, 0.307869, 0.366434, 0.479467, 0.673998");
        }
        rise_transition (pf_ff_3x7) {
          index_1 ("0.01, 0.07, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.125059, 0.133928, 0.152319, 0.190473, 0.269406, 0.43159, 0.720165", \
                 "0.125082, 0.133979, 0.152366, 0.190537, 0.269455, 0.431605, 0.720174", \
                 "0.128475, 0.137226, 0.155432, 0.193233, 0.271589, 0.432847, 0.720667");
        }
        cell_fall (pf_ff_3x7) {
          index_1 ("0.01, 0.07, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.288333, 0.303475, 0.333247, 0.3915, 0.505612, 0.731036, 1.12381", \
                 "0.297279, 0.312418, 0.342188, 0.400438, 0.514554, 0.739992, 1.13278", \
                 "0.314452, 0.329748, 0.359774, 0.418381, 0.532914, 0.758671, 1.15156");
        }
        fall_transition (pf_ff_3x7) {
          index_1 ("0.01, 0.07, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.0607709, 0.0674199, 0.0808701, 0.107967, 0.16284, 0.273302, 0.466715", \
                 "0.0607842, 0.0674087, 0.080872, 0.107988, 0.162839, 0.273294, 0.466717", \
                 "0.0611672, 0.0677937, 0.0811905, 0.108244, 0.163018, 0.273328, 0.46671");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (pf_ff_3x7_p) {
          index_1 ("0.01, 0.07, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.00732418, 0.00734713, 0.00738592, 0.00744451, 0.00752335, 0.00761983, 0.00772968", \
                 "0.00731959, 0.00734272, 0.00738087, 0.00743893, 0.00751759, 0.0076147, 0.00772513", \
                 "0.00730462, 0.00732577, 0.00736086, 0.00741496, 0.00748759, 0.00758211, 0.00769279");
        }
        fall_power (pf_ff_3x7_p) {
          index_1 ("0.01, 0.07, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.00817535, 0.00819902, 0.00824051, 0.00830207, 0.00838136, 0.00847631, 0.00858353", \
                 "0.00815753, 0.00818129, 0.00822242, 0.00828371, 0.00836327, 0.00845894, 0.00856664", \
                 "0.00814515, 0.00816737, 0.00820536, 0.00826224, 0.00833757, 0.00843334, 0.0085434");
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
          index_1 ("0.01, 0.07, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.213951, 0.222053, 0.237802, 0.268044, 0.326005, 0.438563, 0.633107", \
                 "0.222879, 0.23097, 0.246722, 0.276968, 0.334946, 0.447518, 0.642072", \
                 "0.239943, 0.248189, 0.264183, 0.294777, 0.353167, 0.46619, 0.660853");
        }
        rise_transition (pf_ff_3x7) {
          index_1 ("0.01, 0.07, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.129317, 0.138093, 0.156348, 0.194469, 0.273554, 0.436212, 0.725541", \
                 "0.12933, 0.138116, 0.156367, 0.194499, 0.273577, 0.436221, 0.725549", \
                 "0.133026, 0.141702, 0.15974, 0.197415, 0.275858, 0.437539, 0.726093");
        }
        cell_fall (pf_ff_3x7) {
          index_1 ("0.01, 0.07, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.293828, 0.308986, 0.338776, 0.397006, 0.510943, 0.735805, 1.12746", \
                 "0.304883, 0.320041, 0.349826, 0.408052, 0.521992, 0.746867, 1.13853", \
                 "0.328392, 0.343697, 0.373724, 0.432274, 0.5466, 0.77173, 1.16345");
        }
        fall_transition (pf_ff_3x7) {
          index_1 ("0.01, 0.07, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.0618716, 0.068568, 0.0819695, 0.109097, 0.163907, 0.274278, 0.467613", \
                 "0.0619007, 0.0685508, 0.0819774, 0.109118, 0.163908, 0.274274, 0.46761", \
                 "0.0622816, 0.0689272, 0.0822782, 0.109339, 0.164055, 0.274317, 0.467615");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (pf_ff_3x7_p) {
          index_1 ("0.01, 0.07, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.00817535, 0.00819902, 0.00824051, 0.00830207, 0.00838136, 0.00847631, 0.00858353", \
                 "0.00815753, 0.00818129, 0.00822242, 0.00828371, 0.00836327, 0.00845894, 0.00856664", \
                 "0.00814515, 0.00816737, 0.00820536, 0.00826224, 0.00833757, 0.00843334, 0.0085434");
        }
        fall_power (pf_ff_3x7_p) {
          index_1 ("0.01, 0.07, 0.5");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.03");
          values("0.00732418, 0.00734713, 0.00738592, 0.00744451, 0.00752335, 0.00761983, 0.00772968", \
                 "0.00731959, 0.00734272, 0.00738087, 0.00743893, 0.00751759, 0.0076147, 0.00772513", \
                 "0.00730462, 0.00732577, 0.00736086, 0.00741496, 0.00748759, 0.00758211, 0.00769279");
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
