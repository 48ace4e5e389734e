/* Test input for probefabric.verilog's flip-flop model (tests/test_verilog.py): a hand-written
   Liberty file in the layout probefabric.liberty writes, with made-up figures chosen to be told
   apart.  Not a characterization.  Corner tt_025C_0v50. */
library ("probefabric__tt_025C_0v50") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 0.5;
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
      capacitance : 0.0019;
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
          index_1 ("10.0, 500.0");
          index_2 ("10.0, 500.0");
          values("60.0, 90.0", \
                 "80.0, 110.0");
        }
        fall_constraint (con_2x2) {
          index_1 ("10.0, 500.0");
          index_2 ("10.0, 500.0");
          values("70.0, 100.0", \
                 "90.0, 120.0");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (con_2x2) {
          index_1 ("10.0, 500.0");
          index_2 ("10.0, 500.0");
          values("40.0, 20.0", \
                 "50.0, 30.0");
        }
        fall_constraint (con_2x2) {
          index_1 ("10.0, 500.0");
          index_2 ("10.0, 500.0");
          values("-10.0, -20.0", \
                 "5.0, -5.0");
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
          index_1 ("10.0, 500.0");
          index_2 ("0.001, 0.030");
          values("150.0, 400.0", \
                 "200.0, 450.0");
        }
        cell_fall (del_2x2) {
          index_1 ("10.0, 500.0");
          index_2 ("0.001, 0.030");
          values("120.0, 300.0", \
                 "170.0, 350.0");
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
          index_1 ("10.0, 500.0");
          index_2 ("0.001, 0.030");
          values("160.0, 410.0", \
                 "210.0, 460.0");
        }
        cell_fall (del_2x2) {
          index_1 ("10.0, 500.0");
          index_2 ("0.001, 0.030");
          values("130.0, 310.0", \
                 "180.0, 360.0");
        }
      }
    }
  }
}
