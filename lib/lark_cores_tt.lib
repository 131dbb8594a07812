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
    area : 43.5456;
    cell_leakage_power : 0.229369;
    leakage_power () {
      when : "!P&!Q";
      value : 0.227812;
    }
    leakage_power () {
      when : "!P&Q";
      value : 0.230926;
    }
    ff (IQ, IQN) {
      clocked_on : "P";
      next_state : "IQN";
    }
    pin (P) {
      direction : input;
      clock : true;
      capacitance : 0.00142856;
      rise_capacitance : 0.00143072;
      fall_capacitance : 0.0014264;
      max_transition : 0.07;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (lark_pulse_mpw_3) {
          index_1 ("0.01, 0.04, 0.07");
          values ("0.0764453, 0.0936455, 0.11296");
        }
      }
    }
    pin (PN) {
      direction : input;
      capacitance : 0.0013644;
      rise_capacitance : 0.00136093;
      fall_capacitance : 0.00136787;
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
            "0.12048, 0.136764, 0.179995, 0.279164", \
            "0.132756, 0.145828, 0.18296, 0.281485", \
            "0.146858, 0.159629, 0.195468, 0.293514" \
          );
        }
        rise_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0262225, 0.0427987, 0.084958, 0.21237", \
            "0.0222835, 0.0345156, 0.0775596, 0.211301", \
            "0.0221728, 0.0335063, 0.0757026, 0.210688" \
          );
        }
        cell_fall (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.108185, 0.121275, 0.157388, 0.240009", \
            "0.12145, 0.133774, 0.167294, 0.249045", \
            "0.134891, 0.147224, 0.180287, 0.26139" \
          );
        }
        fall_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.021143, 0.0336191, 0.0686896, 0.164418", \
            "0.0205933, 0.0310215, 0.0650584, 0.163344", \
            "0.0205778, 0.0309384, 0.06407, 0.162621" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.021703, 0.0218098, 0.0219873, 0.0221056", \
            "0.0217358, 0.0218228, 0.0219912, 0.0221088", \
            "0.0216979, 0.02178, 0.0219398, 0.0220585" \
          );
        }
        fall_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.021138, 0.0212536, 0.0214274, 0.0215141", \
            "0.0211477, 0.0212603, 0.021434, 0.0215217", \
            "0.0211286, 0.0212353, 0.0214009, 0.0214872" \
          );
        }
      }
    }
  }
}
