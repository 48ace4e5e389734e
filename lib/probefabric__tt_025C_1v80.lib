library ("probefabric__tt_025C_1v80") {
  /* Written by probefabric.liberty from ngspice on the Magic-extracted (R+C) netlists; corner tt, 25 C, 1.8 V.  Do not edit: regenerate. */
  /* Delays 50 %/50 %, transitions 20 %-80 % (slew_derate_from_library 1), linear input ramps. Power: internal energy = energy from VPWR over the output transition, less the final state's leakage, less 1/2 C_load VDD^2 on each output edge (rise and fall). Pin capacitance: charge from the input source over its rise (fall) / VDD; capacitance is the mean of the two. Leakage: VDD x supply current per input state; cell_leakage_power is the mean over states. */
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
