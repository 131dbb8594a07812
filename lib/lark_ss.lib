/* lark_ss: Liberty of the lark-prescaler cells at corner ss
   (mos_ss, 1.08 V, 125 C).
   Generated file: written by `python -m lark_prescaler.characterise --corner ss` from ngspice
   runs on the extracted netlists (build/extracted/CELL.spice, `make extract`).
   Do not edit; rebuild it with that command. */
library (lark_ss) {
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
  operating_conditions (lark_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : lark_ss;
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
    cell_leakage_power : 3371.26;
    leakage_power () {
      when : "!CK&!Q";
      value : 1.72346;
    }
    leakage_power () {
      when : "!CK&Q";
      value : 1.72346;
    }
    leakage_power () {
      when : "CK&!Q";
      value : 6740.8;
    }
    leakage_power () {
      when : "CK&Q";
      value : 6740.8;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "IQN";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.00554502;
      rise_capacitance : 0.00558503;
      fall_capacitance : 0.00550502;
      max_transition : 0.4;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.115625, 0.171992, 0.381608");
        }
        fall_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0758691, 0.152687, 0.333048");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0, 0, 0, 0");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00697805, 0.00689143, 0.00673757, 0.00669344");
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
            "0.120876, 0.143416, 0.204299, 0.375814", \
            "0.134856, 0.157481, 0.218536, 0.390144", \
            "0.206409, 0.229059, 0.290284, 0.462339", \
            "0.307491, 0.334338, 0.398989, 0.571846" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0371304, 0.0563772, 0.128176, 0.367391", \
            "0.0373805, 0.056616, 0.128372, 0.367493", \
            "0.0383704, 0.057524, 0.128831, 0.367623", \
            "0.0517471, 0.0680995, 0.133885, 0.368411" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.186896, 0.207786, 0.263124, 0.412617", \
            "0.203544, 0.224427, 0.279622, 0.429101", \
            "0.27404, 0.294906, 0.349958, 0.499398", \
            "0.36554, 0.386503, 0.44175, 0.59143" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0316449, 0.0500975, 0.107798, 0.301883", \
            "0.0316939, 0.0500352, 0.107677, 0.301925", \
            "0.0318598, 0.0499962, 0.107575, 0.301956", \
            "0.0323282, 0.0504125, 0.107941, 0.302241" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.00515636, 0.00524085, 0.00534632, 0.00507826", \
            "0.00510894, 0.00519135, 0.00530382, 0.00506147", \
            "0.00497562, 0.0050301, 0.00513368, 0.00502902", \
            "0.00492879, 0.00495341, 0.00502908, 0.00505737" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.012233, 0.012356, 0.0125262, 0.0126614", \
            "0.0119348, 0.0120527, 0.0122195, 0.0123522", \
            "0.011285, 0.0113883, 0.0115445, 0.0116661", \
            "0.0110419, 0.0111327, 0.0112807, 0.0113983" \
          );
        }
      }
    }
  }
  cell (lark_tspc_div23) {
    area : 79.8336;
    cell_leakage_power : 7118.73;
    leakage_power () {
      when : "!CK&!MC&!Q";
      value : 2.85068;
    }
    leakage_power () {
      when : "!CK&MC&!Q";
      value : 3.47911;
    }
    leakage_power () {
      when : "!CK&!MC&Q";
      value : 2.85068;
    }
    leakage_power () {
      when : "!CK&MC&Q";
      value : 3.47911;
    }
    leakage_power () {
      when : "CK&!MC&!Q";
      value : 8696.81;
    }
    leakage_power () {
      when : "CK&MC&!Q";
      value : 19771.8;
    }
    leakage_power () {
      when : "CK&!MC&Q";
      value : 8696.82;
    }
    leakage_power () {
      when : "CK&MC&Q";
      value : 19771.8;
    }
    statetable ("CK MC", "IQ1 IQ2") {
      table : "~R - : - - : N N, R L : L L : L H, R L : L H : H L, R L : H L : L H, R L : H H : H L, R H : L L : L H, R H : L H : H L, R H : H L : L L, R H : H H : H L";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0107018;
      rise_capacitance : 0.0107735;
      fall_capacitance : 0.01063;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.13291, 0.215148, 0.481394");
        }
        fall_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0977637, 0.178419, 0.402557");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0141863, 0.0137407, 0.0126666, 0.0125585");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0159994, 0.0157954, 0.015536, 0.0155006");
        }
      }
    }
    pin (MC) {
      direction : input;
      capacitance : 0.00172923;
      rise_capacitance : 0.00172871;
      fall_capacitance : 0.00172976;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.307031, 0.347329, 0.48409", \
            "0.347329, 0.387627, 0.524388", \
            "0.497115, 0.537413, 0.665746" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.120313, 0.0729395, -0.010485", \
            "0.160918, 0.113545, 0.0307454", \
            "0.311779, 0.2611, 0.176072" \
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
            "-0.196344, -0.235611, -0.36361", \
            "-0.239748, -0.277627, -0.404388", \
            "-0.37806, -0.417413, -0.545746" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "-0.0873535, -0.048125, 0.0307856", \
            "-0.127362, -0.0885449, -0.0107454", \
            "-0.270103, -0.2261, -0.151072" \
          );
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00393165, 0.00393559, 0.00410253, 0.00446872");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00639194, 0.00634717, 0.00631578, 0.0064329");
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
            "0.149204, 0.171303, 0.222602, 0.339769", \
            "0.163188, 0.185474, 0.23717, 0.354593", \
            "0.237805, 0.259891, 0.311187, 0.428703", \
            "0.365355, 0.388625, 0.44069, 0.558096" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0449492, 0.0594613, 0.102419, 0.245281", \
            "0.0452614, 0.0600016, 0.103034, 0.245555", \
            "0.0455222, 0.0600141, 0.103132, 0.245734", \
            "0.0536872, 0.0657667, 0.105468, 0.246059" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.19909, 0.215339, 0.258257, 0.364821", \
            "0.215956, 0.232209, 0.275124, 0.381595", \
            "0.283555, 0.299826, 0.342738, 0.449112", \
            "0.361977, 0.378471, 0.421724, 0.52864" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0309574, 0.0436035, 0.0857696, 0.21306", \
            "0.0309996, 0.0436439, 0.0857212, 0.21299", \
            "0.0312162, 0.0437236, 0.0856931, 0.212911", \
            "0.0318606, 0.0445115, 0.0864548, 0.213488" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0185977, 0.0197925, 0.0202297, 0.0204146", \
            "0.0186308, 0.0195074, 0.0198696, 0.0200579", \
            "0.0186611, 0.0188111, 0.0189802, 0.0191667", \
            "0.0185258, 0.0185242, 0.0185877, 0.0187406" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0180759, 0.0185266, 0.0187923, 0.018977", \
            "0.0178544, 0.0181975, 0.0184469, 0.0186302", \
            "0.0173612, 0.0174725, 0.0176752, 0.017856", \
            "0.0171677, 0.0172518, 0.0174329, 0.0176132" \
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
      capacitance : 0.00779136;
      rise_capacitance : 0.00779976;
      fall_capacitance : 0.00778297;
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
            "0.0848805, 0.0877935, 0.0905963", \
            "0.0966316, 0.0995079, 0.102321", \
            "0.121768, 0.124661, 0.127483", \
            "0.156936, 0.160017, 0.163004" \
          );
        }
        rise_transition (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.0382926, 0.0415548, 0.0448426", \
            "0.0383764, 0.0416152, 0.0448411", \
            "0.0390434, 0.0422373, 0.0454793", \
            "0.0429703, 0.0460131, 0.0491954" \
          );
        }
        cell_fall (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.355154, 0.358245, 0.361123", \
            "0.3659, 0.368988, 0.371871", \
            "0.387422, 0.390495, 0.393355", \
            "0.426004, 0.42909, 0.431955" \
          );
        }
        fall_transition (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.0487294, 0.0514941, 0.0542457", \
            "0.0487746, 0.0514706, 0.0542176", \
            "0.0487669, 0.0514907, 0.0542263", \
            "0.0487162, 0.051475, 0.0542141" \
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
    cell_leakage_power : 0.652469;
    leakage_power () {
      when : "!D&!P&!Q";
      value : 0.823761;
    }
    leakage_power () {
      when : "D&!P&Q";
      value : 0.425057;
    }
    leakage_power () {
      when : "D&!P&!Q";
      value : 0.719383;
    }
    leakage_power () {
      when : "!D&!P&Q";
      value : 0.693007;
    }
    leakage_power () {
      when : "!D&P&!Q";
      value : 0.842998;
    }
    leakage_power () {
      when : "D&P&Q";
      value : 0.410606;
    }
    latch (IQ, IQN) {
      enable : "P";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00513903;
      rise_capacitance : 0.00513989;
      fall_capacitance : 0.00513817;
      max_transition : 0.5;
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        rise_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.075, 0.0975, 0.216328", \
            "0.110156, 0.132656, 0.248341", \
            "0.27126, 0.290088, 0.431133" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.0671875, 0.0936426, 0.211281", \
            "0.10498, 0.131436, 0.249074", \
            "0.266388, 0.285522, 0.438437" \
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
            "-0.0695313, -0.0946875, -0.2145", \
            "-0.103828, -0.12934, -0.245197", \
            "-0.265063, -0.279072, -0.426061" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "-0.0607422, -0.0904932, -0.209525", \
            "-0.0974219, -0.12815, -0.245961", \
            "-0.258268, -0.278201, -0.433397" \
          );
        }
      }
      internal_power () {
        when : "!P";
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("-0.000898056, -0.000896691, -0.000897362, -0.000897272");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.000894864, 0.000895514, 0.000897189, 0.000898006");
        }
      }
    }
    pin (P) {
      direction : input;
      clock : true;
      capacitance : 0.0013693;
      rise_capacitance : 0.00136952;
      fall_capacitance : 0.00136908;
      max_transition : 0.5;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0845117, 0.139973, 0.300066");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("1.86611e-05, 1.84227e-05, 1.55458e-05, 1.42365e-05");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("-3.36454e-05, -2.81321e-05, -1.88806e-05, -1.59671e-05");
        }
      }
    }
    pin (PN) {
      direction : input;
      capacitance : 0.00137242;
      rise_capacitance : 0.00137229;
      fall_capacitance : 0.00137256;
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
            "0.142743, 0.159797, 0.212002, 0.363328", \
            "0.157857, 0.174905, 0.227106, 0.37844", \
            "0.230937, 0.247962, 0.300121, 0.451523", \
            "0.322943, 0.340281, 0.392561, 0.544042" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0287205, 0.0461812, 0.113149, 0.32429", \
            "0.0287024, 0.0461665, 0.11316, 0.324326", \
            "0.0287773, 0.0462278, 0.113172, 0.324328", \
            "0.0303529, 0.0472593, 0.113426, 0.324318" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.140374, 0.157948, 0.207495, 0.339978", \
            "0.155176, 0.172737, 0.222278, 0.354765", \
            "0.227581, 0.245095, 0.294644, 0.427186", \
            "0.319251, 0.336935, 0.38666, 0.519277" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0293818, 0.0451353, 0.0999605, 0.267745", \
            "0.0294206, 0.0450915, 0.0999587, 0.267747", \
            "0.0294551, 0.0451884, 0.0999754, 0.267749", \
            "0.0304883, 0.0459444, 0.100145, 0.267709" \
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
            "0.137007, 0.154054, 0.206258, 0.357595", \
            "0.145682, 0.162724, 0.214909, 0.366265", \
            "0.219178, 0.236185, 0.288265, 0.439749", \
            "0.337176, 0.357059, 0.410928, 0.562417" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0287151, 0.0461753, 0.113158, 0.324332", \
            "0.0287, 0.0461652, 0.113162, 0.324331", \
            "0.0292104, 0.0465027, 0.113198, 0.324303", \
            "0.0390981, 0.0541735, 0.116061, 0.324542" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.135697, 0.153266, 0.202809, 0.335288", \
            "0.145552, 0.163105, 0.212639, 0.345133", \
            "0.219219, 0.236681, 0.286236, 0.418876", \
            "0.335526, 0.355696, 0.408128, 0.541321" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0293805, 0.0451253, 0.0999394, 0.267754", \
            "0.0293962, 0.0451454, 0.0999598, 0.267755", \
            "0.0297417, 0.0453981, 0.0999903, 0.267713", \
            "0.0389007, 0.0533921, 0.104391, 0.268308" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.00579256, 0.00588735, 0.00600451, 0.00591058", \
            "0.00576248, 0.00585272, 0.00597002, 0.005887", \
            "0.00565072, 0.00572784, 0.00584314, 0.00581931", \
            "0.00555985, 0.00562413, 0.00573446, 0.00579162" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.00992523, 0.0100243, 0.0101412, 0.0101843", \
            "0.00990997, 0.0100069, 0.0101227, 0.0101666", \
            "0.00983222, 0.00991962, 0.0100349, 0.0100876", \
            "0.00983526, 0.00990923, 0.0100253, 0.0100974" \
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
            "0.00512515, 0.00521674, 0.00533397, 0.00524645", \
            "0.00505474, 0.00514051, 0.00525682, 0.00518766", \
            "0.00488778, 0.00495232, 0.0050569, 0.00505546", \
            "0.0048937, 0.00492918, 0.00501177, 0.00507707" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0106674, 0.0107655, 0.0108821, 0.0109258", \
            "0.0106066, 0.010701, 0.0108159, 0.0108617", \
            "0.010462, 0.0105358, 0.0106481, 0.0107199", \
            "0.0104528, 0.0104941, 0.0105894, 0.0106887" \
          );
        }
      }
    }
  }
  cell (lark_pl_div2) {
    area : 101.606;
    cell_leakage_power : 2.63245;
    leakage_power () {
      when : "!CK&!Q";
      value : 2.67727;
    }
    leakage_power () {
      when : "!CK&Q";
      value : 2.61628;
    }
    leakage_power () {
      when : "CK&!Q";
      value : 2.64861;
    }
    leakage_power () {
      when : "CK&Q";
      value : 2.58763;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "IQN";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.00242643;
      rise_capacitance : 0.0024257;
      fall_capacitance : 0.00242716;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.166904, 0.19194, 0.407872");
        }
        fall_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.24123, 0.245754, 0.407029");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0, 0, 0, 0");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0172024, 0.0171203, 0.0169086, 0.0168412");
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
            "0.547845, 0.568318, 0.624209, 0.778355", \
            "0.561121, 0.581595, 0.637491, 0.791639", \
            "0.635085, 0.655568, 0.711474, 0.865628", \
            "0.74693, 0.767449, 0.823409, 0.97758" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0370839, 0.0540874, 0.118074, 0.328071", \
            "0.0370669, 0.0540861, 0.118081, 0.328074", \
            "0.0370566, 0.0540834, 0.118098, 0.328081", \
            "0.0372035, 0.0541327, 0.118189, 0.328101" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.498189, 0.519391, 0.575284, 0.713845", \
            "0.511467, 0.532666, 0.588561, 0.72712", \
            "0.585415, 0.60662, 0.662515, 0.801067", \
            "0.697189, 0.718405, 0.77429, 0.91281" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0376122, 0.0540406, 0.110342, 0.275174", \
            "0.03761, 0.0540371, 0.110342, 0.275173", \
            "0.0376303, 0.0540203, 0.110331, 0.275164", \
            "0.0375974, 0.0540296, 0.110288, 0.275128" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0473599, 0.0513446, 0.0573305, 0.0579312", \
            "0.0484764, 0.0517902, 0.0573725, 0.0578781", \
            "0.0518595, 0.0536736, 0.0575245, 0.0577712", \
            "0.0565324, 0.0570703, 0.0576215, 0.0577787" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0491507, 0.0548668, 0.0581144, 0.0583447", \
            "0.0505493, 0.0556384, 0.0580377, 0.0582581", \
            "0.0558139, 0.057171, 0.0578285, 0.0580193", \
            "0.0572922, 0.0574379, 0.0577051, 0.0578687" \
          );
        }
      }
    }
  }
}
