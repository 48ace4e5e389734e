/* Test input for probefabric.verilog's flip-flop model (tests/test_verilog.py): a hand-written
   Liberty file in the layout probefabric.liberty writes, with made-up figures chosen to be told
   apart.  Not a characterization.  Corner tt_025C_1v80. */
library ("probefabric__tt_025C_1v80") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  lu_table_template (del_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template (con_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (inv_1) {
    area : 3.2844;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (saff_nand_1) {
    area : 9.8;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (con_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values("0.08, 0.12", \
                 "0.1, 0.14");
        }
        fall_constraint (con_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values("0.11, 0.15", \
                 "0.13, 0.17");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (con_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values("0.05, 0.03", \
                 "0.07, 0.05");
        }
        fall_constraint (con_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values("-0.02, -0.04", \
                 "0.01, -0.01");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (del_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.030");
          values("0.2, 0.6", \
                 "0.3, 0.7");
        }
        cell_fall (del_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.030");
          values("0.15, 0.5", \
                 "0.25, 0.6");
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (del_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.030");
          values("0.22, 0.62", \
                 "0.32, 0.72");
        }
        cell_fall (del_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.030");
          values("0.17, 0.52", \
                 "0.27, 0.62");
        }
      }
    }
  }
}
