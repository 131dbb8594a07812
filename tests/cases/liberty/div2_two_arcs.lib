/* div2.lib with the Q arc split by the state of Q, the slower rise in the
   first group and the slower fall in the second: written here */
library (div2) {
  time_unit : "1ns";
  lu_table_template (d2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04");
    index_2 ("0.0005, 0.003");
  }
  cell (lark_tspc_div2) {
    area : 36.288;
    ff (IQ, IQN) { clocked_on : "CK"; next_state : "IQN"; }
    pin (CK) { direction : input; clock : true; capacitance : 0.0062; max_transition : 0.4; }
    pin (Q) {
      direction : output; function : "IQ";
      timing () {
        related_pin : "CK"; timing_type : rising_edge; when : "!Q";
        cell_rise (d2) { values ("0.05, 0.06", "0.07, 0.08"); }
        cell_fall (d2) { values ("0.09, 0.10", "0.11, 0.10"); }
      }
      timing () {
        related_pin : "CK"; timing_type : rising_edge; when : "Q";
        cell_rise (d2) { values ("0.05, 0.06", "0.07, 0.07"); }
        cell_fall (d2) { values ("0.09, 0.10", "0.11, 0.13"); }
      }
    }
  }
}
