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
    cell_leakage_power : 13354.7;
    leakage_power () {
      when : "!CK&!MC&!Q";
      value : 265.363;
    }
    leakage_power () {
      when : "!CK&MC&!Q";
      value : 299.563;
    }
    leakage_power () {
      when : "!CK&!MC&Q";
      value : 265.36;
    }
    leakage_power () {
      when : "!CK&MC&Q";
      value : 299.566;
    }
    leakage_power () {
      when : "CK&!MC&!Q";
      value : 13348.9;
    }
    leakage_power () {
      when : "CK&MC&!Q";
      value : 39504.8;
    }
    leakage_power () {
      when : "CK&!MC&Q";
      value : 13348.9;
    }
    leakage_power () {
      when : "CK&MC&Q";
      value : 39504.8;
    }
    statetable ("CK MC", "IQ1 IQ2") {
      table : "~R - : - - : N N, R L : L L : L H, R L : L H : H L, R L : H L : L H, R L : H H : H L, R H : L L : L H, R H : L H : H L, R H : H L : L L, R H : H H : H L";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0130623;
      rise_capacitance : 0.0131291;
      fall_capacitance : 0.0129955;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0775977, 0.138706, 0.279145");
        }
        fall_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0361133, 0.0923146, 0.137318");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0170104, 0.0160125, 0.0148774, 0.0159651");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0207469, 0.0204222, 0.0200802, 0.020385");
        }
      }
    }
    pin (MC) {
      direction : input;
      capacitance : 0.00191104;
      rise_capacitance : 0.00191061;
      fall_capacitance : 0.00191147;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.159375, 0.195234, 0.279429", \
            "0.201211, 0.234107, 0.318302", \
            "0.318165, 0.355449, 0.439644" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.0742188, 0.0436035, -0.00299774", \
            "0.113184, 0.0813184, 0.0365921", \
            "0.236271, 0.199295, 0.158433" \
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
            "-0.128613, -0.163857, -0.243738", \
            "-0.169834, -0.204107, -0.283302", \
            "-0.286333, -0.320449, -0.404644" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "-0.0654297, -0.0357758, 0.0141626", \
            "-0.104834, -0.0738184, -0.0253421", \
            "-0.220354, -0.186795, -0.143433" \
          );
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00783448, 0.00776855, 0.00773397, 0.00803628");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0080947, 0.00800138, 0.00796124, 0.00827578");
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
            "0.0919565, 0.103025, 0.135995, 0.224166", \
            "0.10566, 0.116753, 0.150003, 0.238555", \
            "0.170073, 0.181603, 0.214917, 0.3037", \
            "0.242669, 0.257217, 0.293737, 0.383481" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0387685, 0.0499384, 0.0887825, 0.211613", \
            "0.0391019, 0.0503819, 0.0891692, 0.211586", \
            "0.0431487, 0.0532774, 0.089749, 0.211274", \
            "0.0603575, 0.0681261, 0.0977647, 0.213683" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.128456, 0.138, 0.167851, 0.247857", \
            "0.142722, 0.152268, 0.181996, 0.26183", \
            "0.195151, 0.204752, 0.23448, 0.314062", \
            "0.246605, 0.256222, 0.285942, 0.365472" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0327657, 0.0422917, 0.0744549, 0.173946", \
            "0.0327036, 0.0422711, 0.0742969, 0.173856", \
            "0.0329597, 0.0424022, 0.0742423, 0.173809", \
            "0.0333939, 0.0427843, 0.0744876, 0.174022" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0252222, 0.0255273, 0.0258732, 0.0258831", \
            "0.0244835, 0.0247936, 0.0251934, 0.0252717", \
            "0.0233918, 0.0236046, 0.023902, 0.0240946", \
            "0.0235395, 0.0236713, 0.0238615, 0.0240757" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0191045, 0.0191899, 0.0193654, 0.0196158", \
            "0.01826, 0.0183397, 0.0185014, 0.0187342", \
            "0.0172228, 0.0173007, 0.0174569, 0.0176317", \
            "0.0173818, 0.0174497, 0.0175952, 0.0177644" \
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
    cell_leakage_power : 0.106417;
    leakage_power () {
      when : "!D&!P&!Q";
      value : 0.113679;
    }
    leakage_power () {
      when : "D&!P&Q";
      value : 0.0930767;
    }
    leakage_power () {
      when : "D&!P&!Q";
      value : 0.11177;
    }
    leakage_power () {
      when : "!D&!P&Q";
      value : 0.130391;
    }
    leakage_power () {
      when : "!D&P&!Q";
      value : 0.114766;
    }
    leakage_power () {
      when : "D&P&Q";
      value : 0.07482;
    }
    latch (IQ, IQN) {
      enable : "P";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00509916;
      rise_capacitance : 0.00510022;
      fall_capacitance : 0.00509811;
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
            "0.203994, 0.222583, 0.389437" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.0390625, 0.0705566, 0.149933", \
            "0.0793457, 0.106683, 0.190711", \
            "0.193901, 0.212942, 0.389773" \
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
            "-0.0453125, -0.07375, -0.154358", \
            "-0.0832568, -0.10701, -0.19193", \
            "-0.202416, -0.219729, -0.385581" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "-0.0375, -0.0698242, -0.14861", \
            "-0.0782471, -0.105298, -0.188385", \
            "-0.192413, -0.210177, -0.386061" \
          );
        }
      }
      internal_power () {
        when : "!P";
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("-0.00107252, -0.0010705, -0.00107034, -0.00106981");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00106955, 0.00106948, 0.00107014, 0.00107072");
        }
      }
    }
    pin (P) {
      direction : input;
      clock : true;
      capacitance : 0.00142283;
      rise_capacitance : 0.00142315;
      fall_capacitance : 0.0014225;
      max_transition : 0.5;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0510938, 0.11049, 0.205788");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("1.44742e-05, 1.15133e-05, 9.11182e-07, -3.20407e-06");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("1.9373e-07, 3.3344e-06, 6.06162e-06, 6.06433e-06");
        }
      }
    }
    pin (PN) {
      direction : input;
      capacitance : 0.00138304;
      rise_capacitance : 0.00138286;
      fall_capacitance : 0.00138323;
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
            "0.0884271, 0.0993988, 0.132785, 0.229454", \
            "0.103189, 0.11416, 0.147534, 0.244223", \
            "0.162918, 0.173938, 0.207317, 0.304073", \
            "0.223029, 0.234553, 0.268177, 0.364952" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0181084, 0.0293206, 0.0725175, 0.209243", \
            "0.0181679, 0.0293682, 0.0725128, 0.20926", \
            "0.018526, 0.0296506, 0.0725856, 0.209272", \
            "0.0204122, 0.0310818, 0.0730049, 0.20927" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0873198, 0.0983709, 0.128727, 0.207964", \
            "0.10169, 0.112741, 0.143092, 0.222335", \
            "0.160134, 0.171166, 0.201576, 0.280869", \
            "0.220833, 0.232192, 0.262905, 0.342241" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0182407, 0.0278635, 0.0606576, 0.160794", \
            "0.0182157, 0.0277893, 0.0606437, 0.160806", \
            "0.0183975, 0.0280426, 0.0606812, 0.160786", \
            "0.0198742, 0.0290928, 0.0610706, 0.160762" \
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
            "0.083628, 0.0945822, 0.127976, 0.224656", \
            "0.0937856, 0.104753, 0.138114, 0.234819", \
            "0.161632, 0.173252, 0.206785, 0.303542", \
            "0.241068, 0.256539, 0.293469, 0.3907" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0181338, 0.0292856, 0.0725287, 0.209275", \
            "0.018107, 0.0293418, 0.0725118, 0.209273", \
            "0.0210705, 0.0314051, 0.072989, 0.20926", \
            "0.0319718, 0.041632, 0.0782102, 0.210432" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0833958, 0.0944437, 0.124796, 0.20403", \
            "0.0945648, 0.105597, 0.135946, 0.215195", \
            "0.16192, 0.17359, 0.204444, 0.283822", \
            "0.23929, 0.254374, 0.289825, 0.371117" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0182338, 0.0278637, 0.0606523, 0.160792", \
            "0.0181917, 0.0277736, 0.0606142, 0.1608", \
            "0.0208614, 0.0299325, 0.0613234, 0.160789", \
            "0.0309563, 0.0401115, 0.068981, 0.163607" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.00708809, 0.00719182, 0.00735534, 0.00743652", \
            "0.00701361, 0.00711667, 0.00727817, 0.00736163", \
            "0.00683852, 0.00692914, 0.00708014, 0.00718556", \
            "0.00676265, 0.00682809, 0.00696381, 0.00708914" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0120354, 0.0121616, 0.0123143, 0.0123741", \
            "0.0119879, 0.0121117, 0.0122632, 0.0123245", \
            "0.0119085, 0.0120166, 0.0121693, 0.0122517", \
            "0.0121257, 0.0122049, 0.0123529, 0.0124612" \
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
            "0.00632999, 0.00643263, 0.00659514, 0.00667751", \
            "0.00619163, 0.00629221, 0.00644957, 0.00653867", \
            "0.00602765, 0.00608504, 0.00620594, 0.00633236", \
            "0.0064964, 0.00649394, 0.00655136, 0.00666662" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.012885, 0.013008, 0.0131605, 0.013221", \
            "0.0127787, 0.0128955, 0.0130459, 0.013111", \
            "0.0126382, 0.01271, 0.0128483, 0.0129667", \
            "0.0130733, 0.0130773, 0.0131566, 0.0132836" \
          );
        }
      }
    }
  }
}
