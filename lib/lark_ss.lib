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
      capacitance : 0.0127641;
      rise_capacitance : 0.0128305;
      fall_capacitance : 0.0126977;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.131758, 0.178697, 0.399833");
        }
        fall_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0614648, 0.128308, 0.253408");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0137506, 0.0132075, 0.0123337, 0.0124249");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.0167866, 0.016574, 0.0162334, 0.0162127");
        }
      }
    }
    pin (MC) {
      direction : input;
      capacitance : 0.00184543;
      rise_capacitance : 0.00184505;
      fall_capacitance : 0.00184582;
      max_transition : 0.5;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.261719, 0.300977, 0.425129", \
            "0.305884, 0.345142, 0.463428", \
            "0.466473, 0.505731, 0.624017" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.125781, 0.0856885, 0.00856885", \
            "0.168232, 0.126538, 0.0481683", \
            "0.32595, 0.284256, 0.20846" \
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
            "-0.207037, -0.24577, -0.371518", \
            "-0.248377, -0.290142, -0.413428", \
            "-0.406252, -0.445731, -0.574017" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "-0.109668, -0.0702115, 0.00830107", \
            "-0.150692, -0.109038, -0.0331683", \
            "-0.305841, -0.264256, -0.19096" \
          );
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00582449, 0.00584566, 0.00600127, 0.00624197");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.00644961, 0.00640725, 0.00635025, 0.0064309");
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
            "0.14725, 0.164541, 0.216097, 0.353969", \
            "0.161903, 0.179284, 0.23132, 0.369647", \
            "0.232883, 0.250276, 0.302596, 0.441789", \
            "0.339424, 0.359143, 0.413379, 0.552668" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.059708, 0.0770721, 0.136703, 0.326895", \
            "0.0602539, 0.0776401, 0.137302, 0.327023", \
            "0.0617451, 0.0789662, 0.137965, 0.326894", \
            "0.0757999, 0.090249, 0.14272, 0.327312" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.205099, 0.220544, 0.269447, 0.402876", \
            "0.220778, 0.236217, 0.284972, 0.41819", \
            "0.288261, 0.303717, 0.352343, 0.485186", \
            "0.36962, 0.385127, 0.433764, 0.566681" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0521092, 0.0679292, 0.121792, 0.288669", \
            "0.0520519, 0.0678644, 0.121576, 0.288554", \
            "0.0522073, 0.067891, 0.121308, 0.288425", \
            "0.0526277, 0.0682477, 0.121664, 0.288844" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0205565, 0.020812, 0.0210642, 0.0209583", \
            "0.0200969, 0.0203618, 0.0206623, 0.0205953", \
            "0.0191823, 0.0194059, 0.0197099, 0.0197806", \
            "0.0188957, 0.0190711, 0.0192978, 0.0194232" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0157063, 0.0158395, 0.0160042, 0.0162133", \
            "0.0151888, 0.0152978, 0.0154492, 0.0156477", \
            "0.014278, 0.0143458, 0.0144782, 0.0146401", \
            "0.0140847, 0.0141429, 0.0142691, 0.0143981" \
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
    cell_leakage_power : 0.652086;
    leakage_power () {
      when : "!D&!P&!Q";
      value : 0.823649;
    }
    leakage_power () {
      when : "D&!P&Q";
      value : 0.424894;
    }
    leakage_power () {
      when : "D&!P&!Q";
      value : 0.719112;
    }
    leakage_power () {
      when : "!D&!P&Q";
      value : 0.691249;
    }
    leakage_power () {
      when : "!D&P&!Q";
      value : 0.842987;
    }
    leakage_power () {
      when : "D&P&Q";
      value : 0.410627;
    }
    latch (IQ, IQN) {
      enable : "P";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0051661;
      rise_capacitance : 0.00516694;
      fall_capacitance : 0.00516525;
      max_transition : 0.5;
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        rise_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.0757813, 0.0985156, 0.216734", \
            "0.111304, 0.134038, 0.249104", \
            "0.274085, 0.289399, 0.4348" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "0.065625, 0.0926953, 0.210882", \
            "0.10377, 0.13084, 0.249026", \
            "0.263315, 0.283126, 0.436427" \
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
            "-0.0701416, -0.0956738, -0.214887", \
            "-0.10491, -0.130687, -0.24595", \
            "-0.264694, -0.281979, -0.429744" \
          );
        }
        fall_constraint (lark_constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ( \
            "-0.0597656, -0.0902344, -0.209144", \
            "-0.0973096, -0.127569, -0.242801", \
            "-0.255289, -0.273126, -0.431411" \
          );
        }
      }
      internal_power () {
        when : "!P";
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("-0.000928808, -0.000927526, -0.000928389, -0.000928344");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("0.000925528, 0.000926296, 0.000928206, 0.000929107");
        }
      }
    }
    pin (P) {
      direction : input;
      clock : true;
      capacitance : 0.00138865;
      rise_capacitance : 0.00138886;
      fall_capacitance : 0.00138843;
      max_transition : 0.5;
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (lark_mpw_3) {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.0816309, 0.147446, 0.307793");
        }
      }
      internal_power () {
        rise_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("1.738e-05, 1.55e-05, 7.19784e-06, 2.28201e-06");
        }
        fall_power (lark_passive_4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          values ("-1.89008e-06, -1.84294e-07, 2.22849e-06, 2.44804e-06");
        }
      }
    }
    pin (PN) {
      direction : input;
      capacitance : 0.00134836;
      rise_capacitance : 0.00134824;
      fall_capacitance : 0.00134848;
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
            "0.142824, 0.159883, 0.212102, 0.363433", \
            "0.157942, 0.174995, 0.22721, 0.37855", \
            "0.230974, 0.248004, 0.300179, 0.451585", \
            "0.323227, 0.34057, 0.392864, 0.544349" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0287287, 0.0461988, 0.113173, 0.324295", \
            "0.0287234, 0.0461911, 0.113182, 0.32433", \
            "0.028794, 0.046243, 0.113195, 0.324332", \
            "0.0303745, 0.0472792, 0.113453, 0.324324" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.141038, 0.158618, 0.208185, 0.340674", \
            "0.155829, 0.173396, 0.222957, 0.35545", \
            "0.228482, 0.245998, 0.295566, 0.428111", \
            "0.320602, 0.338292, 0.388042, 0.52067" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0294018, 0.0451472, 0.0999947, 0.267749", \
            "0.0294278, 0.0451264, 0.0999728, 0.267754", \
            "0.0294921, 0.0451708, 0.0999968, 0.267746", \
            "0.0305039, 0.0459494, 0.100209, 0.267719" \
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
            "0.137085, 0.154138, 0.206356, 0.357698", \
            "0.145718, 0.162766, 0.214965, 0.366326", \
            "0.219119, 0.236133, 0.288229, 0.439717", \
            "0.337072, 0.356977, 0.410876, 0.56237" \
          );
        }
        rise_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0287342, 0.0461986, 0.11318, 0.324336", \
            "0.0287175, 0.0461874, 0.113184, 0.324335", \
            "0.0292232, 0.0465217, 0.113223, 0.324308", \
            "0.0391455, 0.0542243, 0.116105, 0.32455" \
          );
        }
        cell_fall (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.135739, 0.153313, 0.202876, 0.335361", \
            "0.145579, 0.163137, 0.212692, 0.345191", \
            "0.219187, 0.236656, 0.286231, 0.418876", \
            "0.335457, 0.355642, 0.408106, 0.541305" \
          );
        }
        fall_transition (lark_delay_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0293873, 0.0451457, 0.0999699, 0.267758", \
            "0.0294074, 0.0451643, 0.0999889, 0.26776", \
            "0.0297549, 0.045419, 0.100019, 0.267717", \
            "0.038933, 0.0534388, 0.104438, 0.268316" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.00578776, 0.00588197, 0.00599889, 0.00590507", \
            "0.00575769, 0.00584749, 0.00596451, 0.0058816", \
            "0.00564785, 0.00572488, 0.00584012, 0.00581628", \
            "0.00555867, 0.00562289, 0.00573316, 0.00579022" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.00988898, 0.00998797, 0.0101048, 0.0101481", \
            "0.00987083, 0.00996765, 0.0100835, 0.0101274", \
            "0.0097824, 0.00986993, 0.00998504, 0.0100377", \
            "0.00978012, 0.00985401, 0.00997009, 0.0100421" \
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
            "0.0051216, 0.00521271, 0.00532976, 0.00524224", \
            "0.00505154, 0.00513697, 0.00525315, 0.0051841", \
            "0.00488616, 0.00495061, 0.00505507, 0.00505373", \
            "0.00489449, 0.0049299, 0.00501231, 0.00507772" \
          );
        }
        fall_power (lark_energy_4x4) {
          index_1 ("0.01, 0.04, 0.2, 0.5");
          index_2 ("0.0005, 0.003, 0.012, 0.04");
          values ( \
            "0.0106388, 0.0107366, 0.0108532, 0.0108971", \
            "0.0105779, 0.0106722, 0.010787, 0.0108328", \
            "0.0104335, 0.0105073, 0.0106195, 0.0106914", \
            "0.0104265, 0.0104676, 0.0105629, 0.0106621" \
          );
        }
      }
    }
  }
}
