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
    cell_leakage_power : 2736.94;
    leakage_power () {
      when : "!CK&!Q";
      value : 2.78112;
    }
    leakage_power () {
      when : "!CK&Q";
      value : 2.78112;
    }
    leakage_power () {
      when : "CK&!Q";
      value : 5471.1;
    }
    leakage_power () {
      when : "CK&Q";
      value : 5471.1;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "IQN";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.00604787;
      rise_capacitance : 0.00609342;
      fall_capacitance : 0.00600232;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.119658, 0.166774, 0.345013");
        }
        fall_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0695313, 0.134717, 0.266066");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0, 0, 0, 0");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00700471, 0.0069178, 0.00675546, 0.00672023");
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
            "0.116964, 0.136291, 0.187068, 0.324214", \
            "0.131097, 0.150578, 0.201638, 0.338954", \
            "0.200905, 0.220517, 0.271861, 0.409659", \
            "0.294411, 0.318195, 0.37352, 0.512906" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.035425, 0.0512612, 0.107631, 0.295654", \
            "0.0359225, 0.0517702, 0.108013, 0.295854", \
            "0.0372688, 0.0530223, 0.108815, 0.296102", \
            "0.0509767, 0.0647837, 0.115537, 0.297877" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.185209, 0.204104, 0.255953, 0.38801", \
            "0.202025, 0.220918, 0.272608, 0.404599", \
            "0.269185, 0.288053, 0.339576, 0.471494", \
            "0.351483, 0.370399, 0.421926, 0.554125" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.03255, 0.0490514, 0.101097, 0.267027", \
            "0.0325927, 0.0490523, 0.100905, 0.267046", \
            "0.0326037, 0.0490651, 0.100719, 0.267039", \
            "0.0330207, 0.0493019, 0.100928, 0.267402" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.00515953, 0.0052462, 0.00538363, 0.00539114", \
            "0.00509442, 0.00517822, 0.00531824, 0.0053386", \
            "0.0049466, 0.00499974, 0.0051133, 0.00519683", \
            "0.00491055, 0.00493005, 0.00500465, 0.00511368" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0120201, 0.0121506, 0.0123427, 0.0125012", \
            "0.0116671, 0.0117897, 0.0119781, 0.0121328", \
            "0.010981, 0.0110844, 0.011261, 0.0114055", \
            "0.0108091, 0.0109012, 0.0110671, 0.0112093" \
          );
        }
      }
    }
  }
  cell (lark_tspc_div23) {
    area : 72.576;
    cell_leakage_power : 5409.01;
    leakage_power () {
      when : "!CK&!MC&!Q";
      value : 3.75252;
    }
    leakage_power () {
      when : "!CK&MC&!Q";
      value : 4.90748;
    }
    leakage_power () {
      when : "!CK&!MC&Q";
      value : 3.75251;
    }
    leakage_power () {
      when : "!CK&MC&Q";
      value : 4.90748;
    }
    leakage_power () {
      when : "CK&!MC&!Q";
      value : 5450.17;
    }
    leakage_power () {
      when : "CK&MC&!Q";
      value : 16177.2;
    }
    leakage_power () {
      when : "CK&!MC&Q";
      value : 5450.17;
    }
    leakage_power () {
      when : "CK&MC&Q";
      value : 16177.2;
    }
    statetable ("CK MC", "IQ1 IQ2") {
      table : "~R - : - - : N N, R L : L L : L H, R L : L H : H L, R L : H L : L H, R L : H H : H L, R H : L L : L H, R H : L H : H L, R H : H L : L L, R H : H H : H L";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0133617;
      rise_capacitance : 0.0134548;
      fall_capacitance : 0.0132686;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.132334, 0.18444, 0.402311");
        }
        fall_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.062041, 0.128347, 0.25108");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0133146, 0.0126782, 0.0116414, 0.0117301");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0165223, 0.0162997, 0.0159502, 0.0159444");
        }
      }
    }
    pin (MC) {
      direction : input;
      capacitance : 0.00183821;
      rise_capacitance : 0.00183788;
      fall_capacitance : 0.00183854;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.266406, 0.306367, 0.432744", \
            "0.311362, 0.346932, 0.473308", \
            "0.474828, 0.516777, 0.635114" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.127344, 0.0867529, 0.0103019", \
            "0.167935, 0.125752, 0.0505509", \
            "0.328522, 0.28276, 0.207559" \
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
            "-0.207849, -0.250172, -0.371351", \
            "-0.252826, -0.291932, -0.413308", \
            "-0.413528, -0.456777, -0.575114" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "-0.110254, -0.0700391, 0.00563386", \
            "-0.150698, -0.110752, -0.0349259", \
            "-0.307858, -0.26276, -0.190059" \
          );
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00480764, 0.00483285, 0.00500358, 0.00525689");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0077561, 0.00771846, 0.00766481, 0.0077426");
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
            "0.153901, 0.170803, 0.220599, 0.357081", \
            "0.168601, 0.185659, 0.235992, 0.372839", \
            "0.239542, 0.256588, 0.30727, 0.445155", \
            "0.34911, 0.367598, 0.41939, 0.557742" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0641287, 0.0803615, 0.137995, 0.327785", \
            "0.0647675, 0.0810341, 0.138543, 0.327786", \
            "0.0663084, 0.0824033, 0.139242, 0.327684", \
            "0.0790605, 0.0919573, 0.143114, 0.328366" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.209668, 0.224802, 0.27335, 0.406807", \
            "0.225317, 0.240445, 0.288819, 0.422055", \
            "0.292782, 0.307936, 0.356168, 0.488967", \
            "0.374317, 0.389528, 0.437754, 0.570526" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0560362, 0.0718123, 0.1255, 0.292443", \
            "0.0561034, 0.0718077, 0.125286, 0.292338", \
            "0.0561545, 0.0717465, 0.125012, 0.292223", \
            "0.0566462, 0.0720994, 0.125371, 0.292636" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0187033, 0.0188272, 0.0189188, 0.0187521", \
            "0.0182168, 0.0183436, 0.0184703, 0.0183409", \
            "0.0172146, 0.0173056, 0.017446, 0.0174721", \
            "0.0168544, 0.0169192, 0.0170343, 0.0171403" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0158789, 0.0160268, 0.0162094, 0.0164544", \
            "0.0153504, 0.015469, 0.0156333, 0.0158648", \
            "0.0144414, 0.0145107, 0.0146487, 0.014832", \
            "0.0142625, 0.0143241, 0.0144564, 0.0145955" \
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
      capacitance : 0.00651947;
      rise_capacitance : 0.00655146;
      fall_capacitance : 0.00648747;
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
            "0.0915394, 0.102334, 0.114324", \
            "0.103348, 0.114229, 0.126325", \
            "0.129593, 0.140846, 0.153542", \
            "0.16995, 0.18307, 0.197507" \
          );
        }
        rise_transition (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.0329446, 0.0409999, 0.0520092", \
            "0.0328664, 0.0409727, 0.0521766", \
            "0.0339584, 0.0427865, 0.0554721", \
            "0.0389193, 0.0481323, 0.0626958" \
          );
        }
        cell_fall (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.275151, 0.280013, 0.283601", \
            "0.286304, 0.291122, 0.294592", \
            "0.307566, 0.312085, 0.314765", \
            "0.34556, 0.349537, 0.350661" \
          );
        }
        fall_transition (lark_pgen_delay_4x3) {
          index_1 ("0.01, 0.04, 0.1, 0.2");
          index_2 ("0.0005, 0.001, 0.0015");
          values ( \
            "0.0371824, 0.0416308, 0.0467068", \
            "0.0371117, 0.0416237, 0.0467793", \
            "0.0372386, 0.0417922, 0.0475882", \
            "0.0374315, 0.0421559, 0.0495099" \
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
          values ("0.0804785, 0.146873, 0.306598");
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
}
