/* constraint and pulse-width tables for the specify tests: written here.
   latch_b holds latch_a's values with the order of every pick reversed:
   tables, rows and values within a row, rise and fall, and timing groups. */
library (constraints) {
  time_unit : "1ns";
  lu_table_template (c2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1");
    index_2 ("0.01, 0.1");
  }
  lu_table_template (w2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1");
  }
  cell (latch_a) {
    area : 10;
    latch (IQ, IQN) { enable : "G"; data_in : "D"; }
    pin (G) {
      direction : input; capacitance : 0.002;
      timing () {
        related_pin : "G"; timing_type : min_pulse_width; when : "!D";
        rise_constraint (w2) { values ("0.21, 0.25"); }
        fall_constraint (w2) { values ("0.19, 0.17"); }
      }
      timing () {
        related_pin : "G"; timing_type : min_pulse_width; when : "D";
        rise_constraint (w2) { values ("0.20, 0.22"); }
        fall_constraint (w2) { values ("0.23, 0.18"); }
      }
    }
    pin (D) {
      direction : input; capacitance : 0.001;
      timing () {
        related_pin : "G"; timing_type : setup_falling; when : "!Q";
        rise_constraint (c2) { values ("0.30, 0.10", "0.20, 0.05"); }
        fall_constraint (c2) { values ("0.12, 0.14", "0.16, 0.18"); }
      }
      timing () {
        related_pin : "G"; timing_type : setup_falling; when : "Q";
        rise_constraint (c2) { values ("0.22, 0.24", "0.26, 0.28"); }
        fall_constraint (c2) { values ("0.21, 0.23", "0.25, 0.27"); }
      }
      timing () {
        related_pin : "G"; timing_type : hold_falling; when : "!Q";
        rise_constraint (c2) { values ("-0.08, -0.06", "-0.04, -0.02"); }
        fall_constraint (c2) { values ("0.03, -0.01", "-0.05, -0.07"); }
      }
      timing () {
        related_pin : "G"; timing_type : hold_falling; when : "Q";
        rise_constraint (c2) { values ("0.01, 0.02", "0.03, 0.05"); }
        fall_constraint (c2) { values ("0.04, 0.02", "0.00, -0.01"); }
      }
    }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (latch_b) {
    area : 10;
    latch (IQ, IQN) { enable : "G"; data_in : "D"; }
    pin (G) {
      direction : input; capacitance : 0.002;
      timing () {
        related_pin : "G"; timing_type : min_pulse_width; when : "D";
        fall_constraint (w2) { values ("0.18, 0.23"); }
        rise_constraint (w2) { values ("0.22, 0.20"); }
      }
      timing () {
        related_pin : "G"; timing_type : min_pulse_width; when : "!D";
        fall_constraint (w2) { values ("0.17, 0.19"); }
        rise_constraint (w2) { values ("0.25, 0.21"); }
      }
    }
    pin (D) {
      direction : input; capacitance : 0.001;
      timing () {
        related_pin : "G"; timing_type : hold_falling; when : "Q";
        fall_constraint (c2) { values ("-0.01, 0.00", "0.02, 0.04"); }
        rise_constraint (c2) { values ("0.05, 0.03", "0.02, 0.01"); }
      }
      timing () {
        related_pin : "G"; timing_type : hold_falling; when : "!Q";
        fall_constraint (c2) { values ("-0.07, -0.05", "-0.01, 0.03"); }
        rise_constraint (c2) { values ("-0.02, -0.04", "-0.06, -0.08"); }
      }
      timing () {
        related_pin : "G"; timing_type : setup_falling; when : "Q";
        fall_constraint (c2) { values ("0.27, 0.25", "0.23, 0.21"); }
        rise_constraint (c2) { values ("0.28, 0.26", "0.24, 0.22"); }
      }
      timing () {
        related_pin : "G"; timing_type : setup_falling; when : "!Q";
        fall_constraint (c2) { values ("0.18, 0.16", "0.14, 0.12"); }
        rise_constraint (c2) { values ("0.05, 0.20", "0.10, 0.30"); }
      }
    }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (setup_only) {
    area : 10;
    latch (IQ, IQN) { enable : "G"; data_in : "D"; }
    pin (G) { direction : input; capacitance : 0.002; }
    pin (D) {
      direction : input; capacitance : 0.001;
      timing () {
        related_pin : "G"; timing_type : setup_falling;
        rise_constraint (c2) { values ("0.30, 0.10", "0.20, 0.05"); }
        fall_constraint (c2) { values ("0.12, 0.14", "0.16, 0.18"); }
      }
    }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
