/* lark_cores_tt: Liberty of the lark-prescaler cells at corner tt
   (mos_tt, 1.20 V, 25 C).
   Generated file: written by `python -m lark_prescaler.characterise --corner tt` from ngspice
   runs on the extracted netlists (build/extracted/CELL.spice, `make extract`).
   Do not edit; rebuild it with that command. */
library (lark_cores_tt) {
  comment : "lark-prescaler, corner tt: written by python -m lark_prescaler.characterise --corner tt";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (lark_cores_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : lark_cores_tt;
  default_max_transition : 0.07;
  lu_table_template (lark_pulse_delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.07");
    index_2 ("0.0005, 0.003, 0.012, 0.04");
  }
  power_lut_template (lark_pulse_energy_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.07");
    index_2 ("0.0005, 0.003, 0.012, 0.04");
  }
  power_lut_template (lark_pulse_passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.04, 0.07");
  }
  lu_table_template (lark_pulse_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.04, 0.07");
    index_2 ("0.01, 0.04, 0.07");
  }
  lu_table_template (lark_pulse_mpw_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.04, 0.07");
  }
  cell (lark_pl_div2_core) {
    area : 50.8032;
    cell_leakage_power : 0.23603;
    leakage_power () {
      when : "!P&!Q";
      value : 0.232037;
    }
    leakage_power () {
      when : "!P&Q";
      value : 0.240024;
    }
    ff (IQ, IQN) {
      clocked_on : "P";
      next_state : "IQN";
    }
    pin (P) {
      direction : input;
      clock : true;
      capacitance : 0.00142459;
      rise_capacitance : 0.00142648;
      fall_capacitance : 0.0014227;
      max_transition : 0.07;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (lark_pulse_mpw_3) {
          index_1 ("0.01, 0.04, 0.07");
          values ("0.0810547, 0.0962524, 0.116105");
        }
      }
    }
    pin (PN) {
      direction : input;
      capacitance : 0.00137107;
      rise_capacitance : 0.00136818;
      fall_capacitance : 0.00137397;
      max_transition : 0.07;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "P";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.129815, 0.148017, 0.194717, 0.295686", \
            "0.141678, 0.156068, 0.195707, 0.2958", \
            "0.155272, 0.168856, 0.205791, 0.305027" \
          );
        }
        rise_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0294444, 0.0470418, 0.0895368, 0.214297", \
            "0.0244442, 0.0376025, 0.0811977, 0.213193", \
            "0.0238147, 0.0352406, 0.0775617, 0.212211" \
          );
        }
        cell_fall (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.11809, 0.133001, 0.172699, 0.258927", \
            "0.131126, 0.144615, 0.180622, 0.26582", \
            "0.144511, 0.157827, 0.192649, 0.276858" \
          );
        }
        fall_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0242042, 0.0379073, 0.0742598, 0.168458", \
            "0.0228401, 0.0338079, 0.0693841, 0.167259", \
            "0.0227208, 0.0330537, 0.0673785, 0.166182" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0235209, 0.0236325, 0.0238098, 0.0239396", \
            "0.0235414, 0.0236203, 0.0237856, 0.0239185", \
            "0.0235094, 0.0235806, 0.023737, 0.0238717" \
          );
        }
        fall_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0231163, 0.023205, 0.0233726, 0.0234746", \
            "0.0230784, 0.0231631, 0.0233304, 0.0234342", \
            "0.0230426, 0.0231283, 0.0232966, 0.0234028" \
          );
        }
      }
    }
  }
}
