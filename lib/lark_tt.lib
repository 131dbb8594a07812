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
    cell_leakage_power : 8271.88;
    leakage_power () {
      when : "!CK&!Q";
      value : 55.5254;
    }
    leakage_power () {
      when : "!CK&Q";
      value : 55.5259;
    }
    leakage_power () {
      when : "CK&!Q";
      value : 16488.2;
    }
    leakage_power () {
      when : "CK&Q";
      value : 16488.2;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "IQN";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.00567005;
      rise_capacitance : 0.00570429;
      fall_capacitance : 0.00563581;
      max_transition : 0.4;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0724121, 0.13351, 0.268689");
        }
        fall_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.045332, 0.11588, 0.207136");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0, 0, 0, 0");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00858934, 0.00845738, 0.00826902, 0.0083072");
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
            "0.0742687, 0.0886988, 0.127643, 0.237286", \
            "0.0876784, 0.102151, 0.141194, 0.250937", \
            "0.15099, 0.166475, 0.206163, 0.316188", \
            "0.216132, 0.236209, 0.280243, 0.391635" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0232251, 0.0356805, 0.0821845, 0.237027", \
            "0.0233566, 0.0359021, 0.0823094, 0.237101", \
            "0.0275519, 0.0389654, 0.0833685, 0.237199", \
            "0.0401056, 0.0506964, 0.0898585, 0.239244" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.115907, 0.128981, 0.16278, 0.251839", \
            "0.131106, 0.144167, 0.177844, 0.266885", \
            "0.187627, 0.200753, 0.234445, 0.323475", \
            "0.247508, 0.260765, 0.294619, 0.383626" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.019586, 0.030832, 0.0651808, 0.180623", \
            "0.019707, 0.0307108, 0.065051, 0.180673", \
            "0.0198735, 0.0308757, 0.0650829, 0.180699", \
            "0.0204261, 0.0314039, 0.0653194, 0.180725" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.00629071, 0.006394, 0.00655515, 0.00662383", \
            "0.00621259, 0.0063092, 0.00646887, 0.00655206", \
            "0.00605199, 0.0060902, 0.00620434, 0.00634082", \
            "0.00613807, 0.00612116, 0.00616251, 0.00627846" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0149336, 0.0150717, 0.0152684, 0.0154202", \
            "0.0144372, 0.0145687, 0.0147603, 0.0149087", \
            "0.0136101, 0.0137308, 0.0139186, 0.0140557", \
            "0.0136364, 0.0137397, 0.013921, 0.014067" \
          );
        }
      }
    }
  }
  cell (lark_tspc_div23) {
    area : 79.8336;
    cell_leakage_power : 19227.5;
    leakage_power () {
      when : "!CK&!MC&!Q";
      value : 111.218;
    }
    leakage_power () {
      when : "!CK&MC&!Q";
      value : 116.224;
    }
    leakage_power () {
      when : "!CK&!MC&Q";
      value : 111.218;
    }
    leakage_power () {
      when : "!CK&MC&Q";
      value : 116.224;
    }
    leakage_power () {
      when : "CK&!MC&!Q";
      value : 26611.9;
    }
    leakage_power () {
      when : "CK&MC&!Q";
      value : 50070.6;
    }
    leakage_power () {
      when : "CK&!MC&Q";
      value : 26611.9;
    }
    leakage_power () {
      when : "CK&MC&Q";
      value : 50070.6;
    }
    statetable ("CK MC", "IQ1 IQ2") {
      table : "~R - : - - : N N, R L : L L : L H, R L : L H : H L, R L : H L : L H, R L : H H : H L, R H : L L : L H, R H : L H : H L, R H : H L : L L, R H : H H : H L";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.010969;
      rise_capacitance : 0.0110406;
      fall_capacitance : 0.0108974;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.082207, 0.162359, 0.354145");
        }
        fall_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0597363, 0.1359, 0.263307");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0175974, 0.0167525, 0.0154104, 0.0161908");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0197114, 0.0194185, 0.0191391, 0.0193536");
        }
      }
    }
    pin (MC) {
      direction : input;
      capacitance : 0.00179446;
      rise_capacitance : 0.0017939;
      fall_capacitance : 0.00179503;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.185938, 0.220801, 0.336721", \
            "0.227773, 0.259354, 0.375274", \
            "0.326001, 0.362051, 0.477971" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.0726563, 0.0304248, -0.0108252", \
            "0.110801, 0.0685693, 0.0279443", \
            "0.220909, 0.171977, 0.131352" \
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
            "-0.122217, -0.15565, -0.251333", \
            "-0.160662, -0.194354, -0.290274", \
            "-0.263541, -0.297051, -0.392971" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "-0.054248, -0.0231876, 0.0214502", \
            "-0.0920691, -0.0610693, -0.0179443", \
            "-0.192084, -0.159477, -0.118852" \
          );
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00556948, 0.00550516, 0.00554729, 0.00593722");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00805323, 0.00795622, 0.00795983, 0.00832774");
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
            "0.0911522, 0.105123, 0.137921, 0.212687", \
            "0.104645, 0.118733, 0.151748, 0.226681", \
            "0.176523, 0.190039, 0.222036, 0.29669", \
            "0.267337, 0.28436, 0.32152, 0.39869" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0278764, 0.037418, 0.0654249, 0.157589", \
            "0.028023, 0.0377358, 0.065802, 0.157769", \
            "0.02915, 0.0376317, 0.0653022, 0.15766", \
            "0.0393881, 0.0491082, 0.0744938, 0.161212" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.123521, 0.133755, 0.160209, 0.224133", \
            "0.13858, 0.148814, 0.175268, 0.239109", \
            "0.19023, 0.200558, 0.227099, 0.290956", \
            "0.237317, 0.247767, 0.274687, 0.33887" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0194314, 0.0270748, 0.0523284, 0.127502", \
            "0.0194079, 0.0271086, 0.0523394, 0.127416", \
            "0.0197906, 0.0274586, 0.0524606, 0.127435", \
            "0.0202358, 0.0278607, 0.0530981, 0.127716" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0245436, 0.0246142, 0.0248232, 0.0250599", \
            "0.0239611, 0.0240273, 0.0242263, 0.0244651", \
            "0.0229506, 0.0229526, 0.0230474, 0.0232547", \
            "0.0233021, 0.0232152, 0.0231678, 0.0232654" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0226761, 0.0227989, 0.0230492, 0.0232619", \
            "0.0221059, 0.0222223, 0.0224691, 0.0226804", \
            "0.0212103, 0.0213091, 0.0215394, 0.0217559", \
            "0.0213121, 0.0214038, 0.021617, 0.0218368" \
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
      capacitance : 0.00808096;
      rise_capacitance : 0.00808256;
      fall_capacitance : 0.00807936;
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
            "0.0534099, 0.0552737, 0.0570699", \
            "0.065319, 0.0671291, 0.0689399", \
            "0.0872463, 0.0891837, 0.0910744", \
            "0.111208, 0.11328, 0.11526" \
          );
        }
        rise_transition (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.0246112, 0.026604, 0.0287812", \
            "0.0247301, 0.026845, 0.0289681", \
            "0.0267216, 0.0287255, 0.0307753", \
            "0.0302715, 0.0321523, 0.0339831" \
          );
        }
        cell_fall (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.207946, 0.209779, 0.211478", \
            "0.218068, 0.219897, 0.221578", \
            "0.239655, 0.241482, 0.243153", \
            "0.27651, 0.278428, 0.280222" \
          );
        }
        fall_transition (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.029948, 0.0316234, 0.0332947", \
            "0.0299946, 0.0315397, 0.0333417", \
            "0.0299915, 0.031549, 0.0333429", \
            "0.030032, 0.0316917, 0.0332776" \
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
          values ("0.0493652, 0.10305, 0.197727");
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
  cell (lark_pl_div2) {
    area : 101.606;
    cell_leakage_power : 0.546167;
    leakage_power () {
      when : "!CK&!Q";
      value : 0.59212;
    }
    leakage_power () {
      when : "!CK&Q";
      value : 0.569708;
    }
    leakage_power () {
      when : "CK&!Q";
      value : 0.522626;
    }
    leakage_power () {
      when : "CK&Q";
      value : 0.500215;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "IQN";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.00247786;
      rise_capacitance : 0.00247692;
      fall_capacitance : 0.00247881;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.101221, 0.137281, 0.286573");
        }
        fall_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.154805, 0.163512, 0.289213");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0, 0, 0, 0");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0216576, 0.0214983, 0.0212471, 0.0213952");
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
            "0.336024, 0.349317, 0.385119, 0.483563", \
            "0.348913, 0.362205, 0.398009, 0.496452", \
            "0.413457, 0.426762, 0.462593, 0.561039", \
            "0.490914, 0.504246, 0.540127, 0.638581" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.023673, 0.0345033, 0.0756561, 0.211582", \
            "0.0236644, 0.0344942, 0.0756517, 0.211582", \
            "0.023584, 0.0345254, 0.0757062, 0.211587", \
            "0.0236252, 0.0345779, 0.0757913, 0.211599" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.307089, 0.320617, 0.355425, 0.439016", \
            "0.319978, 0.333503, 0.368312, 0.451902", \
            "0.384489, 0.398011, 0.432815, 0.516388", \
            "0.461873, 0.475411, 0.510213, 0.593758" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.023516, 0.0337869, 0.0677257, 0.16598", \
            "0.0235151, 0.0337852, 0.0677299, 0.165979", \
            "0.0236055, 0.0337651, 0.0677322, 0.165956", \
            "0.023647, 0.0337709, 0.0676946, 0.16593" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0713446, 0.071478, 0.0716898, 0.0719356", \
            "0.0712221, 0.0713333, 0.0715336, 0.0717784", \
            "0.0709958, 0.0710506, 0.0712211, 0.071459", \
            "0.0710638, 0.0711013, 0.0712568, 0.0714803" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0712297, 0.0713661, 0.0716685, 0.0718521", \
            "0.0710755, 0.0712111, 0.0715118, 0.0716942", \
            "0.0707686, 0.0709017, 0.0711934, 0.0713669", \
            "0.0708157, 0.0709447, 0.0712215, 0.071378" \
          );
        }
      }
    }
  }
}
