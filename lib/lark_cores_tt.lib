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
    cell_leakage_power : 0.254422;
    leakage_power () {
      when : "!P&!Q";
      value : 0.262594;
    }
    leakage_power () {
      when : "!P&Q";
      value : 0.246251;
    }
    ff (IQ, IQN) {
      clocked_on : "P";
      next_state : "IQN";
    }
    pin (P) {
      direction : input;
      clock : true;
      capacitance : 0.00142377;
      rise_capacitance : 0.00142646;
      fall_capacitance : 0.00142107;
      max_transition : 0.07;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (lark_pulse_mpw_3) {
          index_1 ("0.01, 0.04, 0.07");
          values ("0.0833594, 0.0974263, 0.11752");
        }
      }
    }
    pin (PN) {
      direction : input;
      capacitance : 0.00137392;
      rise_capacitance : 0.00137034;
      fall_capacitance : 0.0013775;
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
            "0.133032, 0.151865, 0.199284, 0.300719", \
            "0.145065, 0.160177, 0.200892, 0.301472", \
            "0.15845, 0.172448, 0.209758, 0.309306" \
          );
        }
        rise_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0304165, 0.0482852, 0.0903155, 0.215024", \
            "0.025639, 0.0392417, 0.0824327, 0.21401", \
            "0.0244912, 0.0359446, 0.0779051, 0.212874" \
          );
        }
        cell_fall (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.122573, 0.138389, 0.179846, 0.267338", \
            "0.13551, 0.149607, 0.186999, 0.273458", \
            "0.14881, 0.162632, 0.198317, 0.283592" \
          );
        }
        fall_transition (lark_pulse_delay_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0255617, 0.0400766, 0.0766806, 0.169915", \
            "0.023832, 0.035366, 0.0714565, 0.168728", \
            "0.0237176, 0.0341982, 0.068728, 0.167466" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0240835, 0.0243215, 0.0245503, 0.0246835", \
            "0.0242201, 0.0243456, 0.0245269, 0.0246628", \
            "0.0242252, 0.024312, 0.0244725, 0.0246101" \
          );
        }
        fall_power (lark_pulse_energy_3x4) {
          index_1 ("0.01, 0.04, 0.07");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0238337, 0.0239179, 0.0240821, 0.0241862", \
            "0.0237934, 0.0238724, 0.0240372, 0.024144", \
            "0.0237511, 0.0238326, 0.0239985, 0.0241079" \
          );
        }
      }
    }
  }
}
