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
      capacitance : 0.00139691;
      rise_capacitance : 0.00138455;
      fall_capacitance : 0.00140927;
      max_transition : 0.07;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (lark_pulse_mpw_3) {
          index_1 ("0.01, 0.04, 0.07");
          values ("0.139248, 0.141859, 0.144519");
        }
      }
    }
    pin (PN) {
      direction : input;
      capacitance : 0.00131524;
      rise_capacitance : 0.00130263;
      fall_capacitance : 0.00132785;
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
            "0.249587, 0.278977, 0.351384, 0.509643", \
            "0.262926, 0.291056, 0.361351, 0.519202", \
            "0.275777, 0.303099, 0.372313, 0.530085" \
          );
        }
        rise_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0518329, 0.0764264, 0.139274, 0.333135", \
            "0.0493912, 0.0733356, 0.136602, 0.332657", \
            "0.0477015, 0.0713582, 0.135352, 0.332551" \
          );
        }
        cell_fall (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.202536, 0.223332, 0.282815, 0.426031", \
            "0.214242, 0.235423, 0.295313, 0.43915", \
            "0.2285, 0.250983, 0.312813, 0.457781" \
          );
        }
        fall_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0357497, 0.0540435, 0.11595, 0.279579", \
            "0.0364009, 0.0548487, 0.116868, 0.280192", \
            "0.038819, 0.0578042, 0.119923, 0.281361" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0164401, 0.0184647, 0.0200497, 0.0201186", \
            "0.0172423, 0.0189552, 0.0200968, 0.0201618", \
            "0.0179631, 0.0192636, 0.0201678, 0.0202304" \
          );
        }
        fall_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0192602, 0.0194232, 0.0195955, 0.0196797", \
            "0.0192741, 0.0194092, 0.0195698, 0.0196536", \
            "0.0192809, 0.0194047, 0.0195585, 0.0196408" \
          );
        }
      }
    }
  }
}
