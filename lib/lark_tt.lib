/* lark_tt: Liberty of the lark-prescaler cells at corner tt
   (mos_tt, 1.20 V, 25 C).
   Generated file: written by `python -m lark_prescaler.characterise --corner tt` from ngspice
   runs on the extracted netlists (build/extracted/CELL.spice, `make extract`).
   Do not edit; rebuild it with that command. */
library (lark_tt) {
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
  operating_conditions (lark_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : lark_tt;
  default_max_transition : 0.5;
  lu_table_template (lark_delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.2, 0.5");
    index_2 ("0.0005, 0.003, 0.012, 0.04");
  }
  power_lut_template (lark_energy_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.2, 0.5");
    index_2 ("0.0005, 0.003, 0.012, 0.04");
  }
  power_lut_template (lark_passive_4) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.04, 0.2, 0.5");
  }
  lu_table_template (lark_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.01, 0.1, 0.5");
  }
  lu_table_template (lark_mpw_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 0.5");
  }
  lu_table_template (lark_pgen_delay_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.2");
    index_2 ("0.0005, 0.001, 0.0015");
  }
  power_lut_template (lark_pgen_energy_4x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.2");
    index_2 ("0.0005, 0.001, 0.0015");
  }
  power_lut_template (lark_pgen_passive_4) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.04, 0.1, 0.2");
  }
  lu_table_template (lark_pgen_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.01, 0.1, 0.5");
  }
  lu_table_template (lark_pgen_mpw_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 0.5");
  }
  cell (lark_tspc_div2) {
    area : 36.288;
    cell_leakage_power : 6710.44;
    leakage_power () {
      when : "!CK&!Q";
      value : 180.203;
    }
    leakage_power () {
      when : "!CK&Q";
      value : 180.208;
    }
    leakage_power () {
      when : "CK&!Q";
      value : 13238.2;
    }
    leakage_power () {
      when : "CK&Q";
      value : 13243.2;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "IQN";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.00619621;
      rise_capacitance : 0.00623584;
      fall_capacitance : 0.00615658;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.075293, 0.128939, 0.240149");
        }
        fall_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0407227, 0.0964618, 0.148913");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0, 0, 0, 0");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00865176, 0.00851573, 0.0083287, 0.00839159");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0720082, 0.0843848, 0.116863, 0.204492", \
            "0.0853878, 0.0978575, 0.130495, 0.218275", \
            "0.145897, 0.159485, 0.193115, 0.281233", \
            "0.204412, 0.222248, 0.260513, 0.350425" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0222112, 0.0324571, 0.068882, 0.190695", \
            "0.0225133, 0.0327502, 0.0691614, 0.190805", \
            "0.0269053, 0.0364366, 0.0708906, 0.191047", \
            "0.0394306, 0.0487078, 0.0785747, 0.194092" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.115289, 0.127181, 0.15903, 0.238135", \
            "0.130258, 0.142148, 0.173867, 0.252917", \
            "0.182217, 0.194174, 0.225919, 0.304951", \
            "0.235656, 0.247643, 0.279396, 0.358355" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0201971, 0.0302011, 0.0614589, 0.160408", \
            "0.0201554, 0.0302421, 0.061322, 0.160386", \
            "0.0203778, 0.0304345, 0.061316, 0.160413", \
            "0.0207264, 0.0307239, 0.0614091, 0.160241" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.00628951, 0.00639323, 0.00657687, 0.00667639", \
            "0.00618802, 0.00628425, 0.00646179, 0.00657834", \
            "0.00602887, 0.0060576, 0.00617398, 0.0063335", \
            "0.0061507, 0.00612037, 0.00614883, 0.00626874" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0145506, 0.0146887, 0.0149129, 0.0150963", \
            "0.0139706, 0.0141007, 0.0143189, 0.0144968", \
            "0.0131704, 0.0132916, 0.0135059, 0.0136742", \
            "0.0133663, 0.0134715, 0.0136742, 0.0138529" \
          );
        }
      }
    }
  }
  cell (lark_tspc_div23) {
    area : 72.576;
    cell_leakage_power : 13353.9;
    leakage_power () {
      when : "!CK&!MC&!Q";
      value : 264.478;
    }
    leakage_power () {
      when : "!CK&MC&!Q";
      value : 298.328;
    }
    leakage_power () {
      when : "!CK&!MC&Q";
      value : 264.478;
    }
    leakage_power () {
      when : "!CK&MC&Q";
      value : 298.328;
    }
    leakage_power () {
      when : "CK&!MC&!Q";
      value : 13348.3;
    }
    leakage_power () {
      when : "CK&MC&!Q";
      value : 39504.4;
    }
    leakage_power () {
      when : "CK&!MC&Q";
      value : 13348.3;
    }
    leakage_power () {
      when : "CK&MC&Q";
      value : 39504.4;
    }
    statetable ("CK MC", "IQ1 IQ2") {
      table : "~R - : - - : N N, R L : L L : L H, R L : L H : H L, R L : H L : L H, R L : H H : H L, R H : L L : L H, R H : L H : H L, R H : H L : L L, R H : H H : H L";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.013659;
      rise_capacitance : 0.0137522;
      fall_capacitance : 0.0135659;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0775977, 0.140161, 0.279446");
        }
        fall_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0361133, 0.0923146, 0.135587");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0162546, 0.0151919, 0.0140428, 0.0151323");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.020414, 0.0200754, 0.0197401, 0.0200751");
        }
      }
    }
    pin (MC) {
      direction : input;
      capacitance : 0.00190384;
      rise_capacitance : 0.0019034;
      fall_capacitance : 0.00190427;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.161719, 0.198105, 0.283538", \
            "0.20417, 0.23755, 0.322983", \
            "0.322844, 0.360676, 0.446109" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.0742188, 0.0436035, -0.00218018", \
            "0.113184, 0.0813184, 0.0367847", \
            "0.232026, 0.197659, 0.156954" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "-0.130298, -0.163993, -0.247322", \
            "-0.169678, -0.20505, -0.282983", \
            "-0.290543, -0.325676, -0.411109" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "-0.0654297, -0.0357758, 0.0132173", \
            "-0.104834, -0.0738184, -0.0261597", \
            "-0.219293, -0.185159, -0.144454" \
          );
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00662423, 0.00656139, 0.00652655, 0.00682276");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00971338, 0.00962503, 0.00958137, 0.00988848");
        }
      }
    }
    pin (Q) {
      direction : output;
      state_function : "IQ2";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0959585, 0.106773, 0.138721, 0.22608", \
            "0.109687, 0.120555, 0.152832, 0.240533", \
            "0.174726, 0.185749, 0.217956, 0.306172", \
            "0.250525, 0.263565, 0.298223, 0.387397" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0414112, 0.051914, 0.0896468, 0.212135", \
            "0.0418468, 0.0524715, 0.090015, 0.212041", \
            "0.0454234, 0.0549008, 0.0904791, 0.211895", \
            "0.0607354, 0.0677319, 0.0973503, 0.214186" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.131287, 0.140629, 0.170236, 0.250247", \
            "0.145535, 0.154867, 0.184344, 0.264172", \
            "0.198024, 0.207421, 0.236868, 0.316383", \
            "0.249486, 0.258895, 0.288329, 0.367808" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0351397, 0.0446852, 0.0766666, 0.176208", \
            "0.0351682, 0.0446569, 0.0765245, 0.176121", \
            "0.0352975, 0.0447432, 0.0764253, 0.176081", \
            "0.0357944, 0.0450766, 0.0767476, 0.176402" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0229021, 0.0230539, 0.0232091, 0.0231502", \
            "0.0221328, 0.0222776, 0.022466, 0.0224745", \
            "0.0208784, 0.0209574, 0.021111, 0.0212728", \
            "0.0209706, 0.0209998, 0.0210931, 0.0212808" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0193539, 0.0194377, 0.0196222, 0.0199154", \
            "0.0184816, 0.0185594, 0.0187274, 0.018999", \
            "0.0174404, 0.0175204, 0.0176846, 0.017881", \
            "0.0175972, 0.017667, 0.0178213, 0.0180098" \
          );
        }
      }
    }
    pin (IQ1) {
      direction : internal;
      internal_node : "IQ1";
    }
    pin (IQ2) {
      direction : internal;
      internal_node : "IQ2";
    }
  }
  cell (lark_pgen) {
    area : 29.0304;
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.00675836;
      rise_capacitance : 0.0067874;
      fall_capacitance : 0.00672932;
      max_transition : 0.2;
    }
    pin (P) {
      direction : output;
      max_capacitance : 0.0015;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.0559063, 0.0621801, 0.0690756", \
            "0.0681221, 0.0745648, 0.0817184", \
            "0.0925744, 0.0998174, 0.107826", \
            "0.12077, 0.130067, 0.140186" \
          );
        }
        rise_transition (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.0196044, 0.0243048, 0.0305506", \
            "0.0199961, 0.0248628, 0.0316872", \
            "0.0223407, 0.0275071, 0.0358248", \
            "0.0273241, 0.0331249, 0.0429044" \
          );
        }
        cell_fall (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.162, 0.164843, 0.166924", \
            "0.171993, 0.174696, 0.176395", \
            "0.192936, 0.195228, 0.195838", \
            "0.228625, 0.230554, 0.230389" \
          );
        }
        fall_transition (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.0225844, 0.0253692, 0.0285451", \
            "0.0225888, 0.0254347, 0.0288789", \
            "0.0227605, 0.025666, 0.0301611", \
            "0.0231231, 0.0261827, 0.0315201" \
          );
        }
      }
    }
    pin (PN) {
      direction : output;
      max_capacitance : 0.0015;
    }
  }
  cell (lark_ppcla) {
    area : 36.288;
    cell_leakage_power : 0.106499;
    leakage_power () {
      when : "!D&!P&!Q";
      value : 0.113696;
    }
    leakage_power () {
      when : "D&!P&Q";
      value : 0.0931867;
    }
    leakage_power () {
      when : "D&!P&!Q";
      value : 0.111816;
    }
    leakage_power () {
      when : "!D&!P&Q";
      value : 0.130711;
    }
    leakage_power () {
      when : "!D&P&!Q";
      value : 0.114766;
    }
    leakage_power () {
      when : "D&P&Q";
      value : 0.0748201;
    }
    latch (IQ, IQN) {
      enable : "P";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00507204;
      rise_capacitance : 0.00507311;
      fall_capacitance : 0.00507098;
      max_transition : 0.5;
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        rise_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.0460938, 0.0746143, 0.155757", \
            "0.0841211, 0.108418, 0.1943", \
            "0.202416, 0.221045, 0.387495" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.0398438, 0.0712207, 0.150009", \
            "0.0801855, 0.107379, 0.190821", \
            "0.195953, 0.214779, 0.391415" \
          );
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        rise_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "-0.0443359, -0.07375, -0.154358", \
            "-0.0823926, -0.10701, -0.19193", \
            "-0.200839, -0.218211, -0.383659" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "-0.0386719, -0.0697266, -0.148673", \
            "-0.0786914, -0.105984, -0.188494", \
            "-0.19445, -0.211989, -0.387687" \
          );
        }
      }
      internal_power () {
        when : "!P";
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("-0.00103414, -0.00103211, -0.00103191, -0.0010314");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00103117, 0.00103109, 0.00103171, 0.00103227");
        }
      }
    }
    pin (P) {
      direction : input;
      clock : true;
      capacitance : 0.00140348;
      rise_capacitance : 0.00140382;
      fall_capacitance : 0.00140314;
      max_transition : 0.5;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0505176, 0.109244, 0.205516");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("1.66546e-05, 1.67938e-05, 1.39336e-05, 1.33231e-05");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("-3.81492e-05, -2.85784e-05, -1.77109e-05, -1.52704e-05");
        }
      }
    }
    pin (PN) {
      direction : input;
      capacitance : 0.00140713;
      rise_capacitance : 0.00140691;
      fall_capacitance : 0.00140735;
      max_transition : 0.5;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "P";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0883736, 0.0993413, 0.13272, 0.229386", \
            "0.103148, 0.114116, 0.147482, 0.244167", \
            "0.16283, 0.173849, 0.207222, 0.303974", \
            "0.222696, 0.23421, 0.267825, 0.364596" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0181038, 0.0293077, 0.0725062, 0.209241", \
            "0.0181575, 0.0293576, 0.0724984, 0.209256", \
            "0.018534, 0.0296385, 0.0725774, 0.209269", \
            "0.020455, 0.0310528, 0.0729955, 0.209266" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0869298, 0.0979728, 0.128317, 0.207549", \
            "0.10129, 0.112337, 0.142674, 0.221914", \
            "0.159467, 0.170489, 0.20088, 0.280171", \
            "0.219815, 0.231179, 0.261871, 0.341196" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0182633, 0.0278498, 0.0606335, 0.16079", \
            "0.018219, 0.0278139, 0.0606357, 0.160802", \
            "0.0184253, 0.0279843, 0.0606609, 0.160788", \
            "0.0197115, 0.029047, 0.0610224, 0.160755" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "P";
        sdf_cond : "P == 1'b1";
        cell_rise (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0835901, 0.09454, 0.127926, 0.224604", \
            "0.0937912, 0.104756, 0.138107, 0.23481", \
            "0.161693, 0.173307, 0.206829, 0.303582", \
            "0.241155, 0.256598, 0.29348, 0.390703" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0181248, 0.0292792, 0.072516, 0.209272", \
            "0.0180981, 0.0293299, 0.0724991, 0.209271", \
            "0.0210442, 0.0313873, 0.0729713, 0.209256", \
            "0.0319207, 0.0415616, 0.0781432, 0.210421" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.083378, 0.0944224, 0.124762, 0.203991", \
            "0.0945637, 0.105592, 0.135929, 0.215174", \
            "0.161953, 0.173618, 0.204457, 0.28383", \
            "0.23934, 0.254403, 0.289809, 0.371088" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0182298, 0.0278521, 0.0606339, 0.160789", \
            "0.0181849, 0.0277605, 0.0605953, 0.160797", \
            "0.0208457, 0.0299136, 0.0613019, 0.160785", \
            "0.0309168, 0.0400489, 0.0689159, 0.163592" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.00709466, 0.00719861, 0.0073623, 0.00744324", \
            "0.00701917, 0.00712242, 0.00728405, 0.00736739", \
            "0.00684074, 0.00693142, 0.00708254, 0.00718784", \
            "0.00676226, 0.00682777, 0.00696357, 0.0070889" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0120807, 0.0122069, 0.0123597, 0.0124195", \
            "0.0120389, 0.012163, 0.0123146, 0.0123758", \
            "0.011974, 0.0120819, 0.0122345, 0.0123169", \
            "0.0121948, 0.0122742, 0.0124221, 0.0125305" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        when : "P";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0063347, 0.00643752, 0.00660018, 0.00668231", \
            "0.00619557, 0.00629631, 0.00645377, 0.00654263", \
            "0.00602751, 0.00608501, 0.00620606, 0.00633236", \
            "0.00649337, 0.00649097, 0.00654848, 0.00666386" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0129204, 0.0130435, 0.0131961, 0.0132566", \
            "0.0128142, 0.0129312, 0.0130816, 0.0131466", \
            "0.0126715, 0.0127433, 0.0128818, 0.0130002", \
            "0.0131034, 0.0131076, 0.0131871, 0.0133141" \
          );
        }
      }
    }
  }
}
