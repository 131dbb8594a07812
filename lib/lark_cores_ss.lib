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
    cell_leakage_power : 1.29069;
    leakage_power () {
      when : "!P&!Q";
      value : 1.33044;
    }
    leakage_power () {
      when : "!P&Q";
      value : 1.25093;
    }
    ff (IQ, IQN) {
      clocked_on : "P";
      next_state : "IQN";
    }
    pin (P) {
      direction : input;
      clock : true;
      capacitance : 0.00138096;
      rise_capacitance : 0.0013849;
      fall_capacitance : 0.00137702;
      max_transition : 0.07;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (lark_pulse_mpw_3) {
          index_1 ("0.01, 0.04, 0.07");
          values ("0.133486, 0.148504, 0.16521");
        }
      }
    }
    pin (PN) {
      direction : input;
      capacitance : 0.00134315;
      rise_capacitance : 0.00134353;
      fall_capacitance : 0.00134276;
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
            "0.211118, 0.239673, 0.313871, 0.472617", \
            "0.221462, 0.244877, 0.310341, 0.468049", \
            "0.235472, 0.257181, 0.317644, 0.474348" \
          );
        }
        rise_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0474773, 0.0752052, 0.142244, 0.333181", \
            "0.0396375, 0.0624777, 0.131697, 0.331829", \
            "0.0380897, 0.0574152, 0.125293, 0.330589" \
          );
        }
        cell_fall (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.191137, 0.214618, 0.279002, 0.421952", \
            "0.204245, 0.225609, 0.285277, 0.427167", \
            "0.218178, 0.239244, 0.29658, 0.437466" \
          );
        }
        fall_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.038813, 0.0611372, 0.121934, 0.279324", \
            "0.0364617, 0.0552615, 0.115753, 0.277976", \
            "0.036418, 0.0536941, 0.112336, 0.276812" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.01819, 0.0188398, 0.0193284, 0.0193439", \
            "0.0187768, 0.0190606, 0.0193337, 0.0193716", \
            "0.0189692, 0.0191267, 0.0193217, 0.0193742" \
          );
        }
        fall_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0187339, 0.0188933, 0.0190577, 0.0191378", \
            "0.0187977, 0.0188969, 0.0190413, 0.0191222", \
            "0.0187992, 0.0188796, 0.0190169, 0.0190982" \
          );
        }
      }
    }
  }
}
