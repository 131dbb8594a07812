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
    area : 43.5456;
    cell_leakage_power : 1.31178;
    leakage_power () {
      when : "!P&!Q";
      value : 1.35603;
    }
    leakage_power () {
      when : "!P&Q";
      value : 1.26754;
    }
    ff (IQ, IQN) {
      clocked_on : "P";
      next_state : "IQN";
    }
    pin (P) {
      direction : input;
      clock : true;
      capacitance : 0.00138524;
      rise_capacitance : 0.00138907;
      fall_capacitance : 0.0013814;
      max_transition : 0.07;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (lark_pulse_mpw_3) {
          index_1 ("0.01, 0.04, 0.07");
          values ("0.124844, 0.138889, 0.157118");
        }
      }
    }
    pin (PN) {
      direction : input;
      capacitance : 0.00133616;
      rise_capacitance : 0.00133523;
      fall_capacitance : 0.0013371;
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
            "0.196589, 0.222734, 0.292247, 0.44799", \
            "0.208139, 0.230295, 0.293414, 0.448732", \
            "0.222154, 0.242657, 0.301105, 0.455662" \
          );
        }
        rise_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0434415, 0.0698539, 0.135758, 0.329983", \
            "0.0374642, 0.0598957, 0.128009, 0.329097", \
            "0.0357583, 0.0548751, 0.12197, 0.327925" \
          );
        }
        cell_fall (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.17578, 0.196784, 0.256105, 0.393711", \
            "0.189218, 0.208948, 0.265164, 0.402183", \
            "0.203194, 0.222764, 0.277227, 0.413419" \
          );
        }
        fall_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0345038, 0.0552095, 0.113738, 0.273391", \
            "0.0332452, 0.0514203, 0.109612, 0.272523", \
            "0.0332514, 0.0502777, 0.10693, 0.271509" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0174557, 0.0176797, 0.0179231, 0.0179287", \
            "0.0176065, 0.0177527, 0.0179424, 0.0179684", \
            "0.0176739, 0.0177779, 0.0179353, 0.0179758" \
          );
        }
        fall_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0172915, 0.0173985, 0.0175404, 0.0176066", \
            "0.0173083, 0.0174059, 0.0175436, 0.01761", \
            "0.0173123, 0.0174045, 0.0175395, 0.0176061" \
          );
        }
      }
    }
  }
}
