/* lark_cores_ss: Liberty of the lark-prescaler cells at corner ss
   (mos_ss, 1.08 V, 125 C).
   Generated file: written by `python -m lark_prescaler.characterise --corner ss` from ngspice
   runs on the extracted netlists (build/extracted/CELL.spice, `make extract`).
   Do not edit; rebuild it with that command. */
library (lark_cores_ss) {
  comment : "lark-prescaler, corner ss: written by python -m lark_prescaler.characterise --corner ss";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (lark_cores_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : lark_cores_ss;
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
    cell_leakage_power : 1.31251;
    leakage_power () {
      when : "!P&!Q";
      value : 1.34247;
    }
    leakage_power () {
      when : "!P&Q";
      value : 1.28254;
    }
    ff (IQ, IQN) {
      clocked_on : "P";
      next_state : "IQN";
    }
    pin (P) {
      direction : input;
      clock : true;
      capacitance : 0.00138853;
      rise_capacitance : 0.0013838;
      fall_capacitance : 0.00139325;
      max_transition : 0.07;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (lark_pulse_mpw_3) {
          index_1 ("0.01, 0.04, 0.07");
          values ("0.136943, 0.149782, 0.166632");
        }
      }
    }
    pin (PN) {
      direction : input;
      capacitance : 0.00133787;
      rise_capacitance : 0.00133118;
      fall_capacitance : 0.00134456;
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
            "0.216501, 0.24612, 0.321768, 0.481422", \
            "0.227309, 0.252414, 0.320705, 0.479538", \
            "0.240952, 0.263591, 0.325491, 0.48303" \
          );
        }
        rise_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0491888, 0.0774048, 0.143896, 0.33448", \
            "0.0423216, 0.0663927, 0.135134, 0.333453", \
            "0.0397167, 0.0595896, 0.127011, 0.331962" \
          );
        }
        cell_fall (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.197877, 0.222637, 0.289581, 0.434314", \
            "0.210859, 0.233323, 0.295603, 0.439396", \
            "0.224747, 0.246599, 0.305641, 0.448227" \
          );
        }
        fall_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.040879, 0.0643711, 0.125521, 0.281461", \
            "0.0383206, 0.058223, 0.11952, 0.280281", \
            "0.0379061, 0.0556964, 0.114969, 0.27891" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0170281, 0.01873, 0.0198431, 0.0199053", \
            "0.0185336, 0.019231, 0.0198689, 0.0199298", \
            "0.0191116, 0.0194807, 0.0198627, 0.019929" \
          );
        }
        fall_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0191745, 0.0193846, 0.0195705, 0.0196534", \
            "0.0192776, 0.0194, 0.0195538, 0.0196378", \
            "0.0192986, 0.0193865, 0.0195267, 0.0196111" \
          );
        }
      }
    }
  }
}
