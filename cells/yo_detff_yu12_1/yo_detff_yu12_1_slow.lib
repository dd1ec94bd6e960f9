/* yokededge: Liberty of one double-edge-triggered flip-flop, written by
   yokededge.liberty from ngspice runs of yokededge.charlib
   (netlist: extracted; corner slow of the specification, section 1.3).
   No ff group: see yokededge/liberty.py and the specification, section 6.2.
   Tables are a subset of the sizes of the specification, section 6.1.
   Internal power: energy per event in pJ (1 V x 1 V x 1 pF); the Q tables leave
   out the C*VDD^2 that VDD gives the load on a Q rise. Leakage: VDD power per
   (CLK, D, Q) state after a 1 us hold; where the state keeps a low level on a
   node that only a pass device drives, the current still drifts at 1 us. */
library (yo_detff_yu12_1_slow) {
  comment : "yokededge DETFF cells, characterised on the extracted netlist";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_max_transition : 1;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (yo_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : yo_slow_1p08V_125C;
  lu_table_template (yo_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.15, 1");
    index_2 ("0.001, 0.0115, 0.08");
  }
  lu_table_template (yo_constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.6");
    index_2 ("0.02, 0.6");
  }
  lu_table_template (yo_mpw_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.15, 1");
  }
  power_lut_template (yo_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.15, 1");
    index_2 ("0.001, 0.0115, 0.08");
  }
  power_lut_template (yo_passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.15, 1");
  }
  cell (yo_detff_yu12_1) {
    area : 50.8032;
    cell_leakage_power : 70325.3;
    leakage_power () {
      value : 5024.85;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1669.06;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 6332.28;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1014.02;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 119987;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1872.2;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 425485;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1219;
      when : "CLK&D&Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00931898;
      rise_capacitance : 0.00931898;
      fall_capacitance : 0.00921585;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (yo_mpw_3) {
          index_1 ("0.02, 0.15, 1");
          values ("0.366903, 0.525135, 1.66767");
        }
        fall_constraint (yo_mpw_3) {
          index_1 ("0.02, 0.15, 1");
          values ("0.162946, 0.25954, 1.66767");
        }
      }
      internal_power () {
        rise_power (yo_passive_3) {
          index_1 ("0.02, 0.15, 1");
          values ("0.00145105, 0.00112368, 0.00141007");
        }
        fall_power (yo_passive_3) {
          index_1 ("0.02, 0.15, 1");
          values ("0.0113582, 0.0107125, 0.0108052");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0179213;
      rise_capacitance : 0.00631391;
      fall_capacitance : 0.0179213;
      /* internal power at D slew 0.06 ns */
      internal_power () {
        rise_power (scalar) {
          values ("0.00569121");
        }
        fall_power (scalar) {
          values ("0.017313");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "0.593506, 0.52002", \
            "0.584106, 0.509766" \
          );
        }
        fall_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "0.161133, 0.0509033", \
            "0.518311, 0.388428" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "0.560181, 0.790039", \
            "0.537964, 0.760132" \
          );
        }
        fall_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "0.123535, 0.428589", \
            "0.487549, 0.806274" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "0.0509033, 0.153442", \
            "0.411499, 0.365356" \
          );
        }
        fall_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "-0.00634766, -0.00463867", \
            "-0.266113, -0.324219" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "-0.267822, -0.734375", \
            "-0.225098, -0.693359" \
          );
        }
        fall_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "-0.0943604, -0.427612", \
            "-0.454956, -0.805298" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.110448, 0.242967, 1.06992", \
            "0.156485, 0.287621, 1.11773", \
            "0.248724, 0.387054, 1.21614" \
          );
        }
        rise_transition (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.0640209, 0.243711, 1.41352", \
            "0.0649733, 0.243543, 1.41347", \
            "0.103208, 0.251106, 1.41457" \
          );
        }
        cell_fall (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.282804, 0.475879, 1.27003", \
            "0.337243, 0.527391, 1.31872", \
            "0.830597, 1.02177, 1.82125" \
          );
        }
        fall_transition (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.177685, 0.391276, 1.33234", \
            "0.172636, 0.388515, 1.33119", \
            "0.201859, 0.399451, 1.33468" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.20511, 0.335041, 1.16209", \
            "0.261961, 0.391981, 1.21812", \
            "0.498917, 0.630056, 1.45588" \
          );
        }
        rise_transition (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.0678509, 0.244398, 1.41362", \
            "0.0678621, 0.244392, 1.41362", \
            "0.0714746, 0.245266, 1.41354" \
          );
        }
        cell_fall (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.327784, 0.508036, 1.2842", \
            "0.385123, 0.564865, 1.34197", \
            "0.673656, 0.871834, 1.67348" \
          );
        }
        fall_transition (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.162803, 0.376281, 1.32527", \
            "0.162991, 0.376374, 1.32543", \
            "0.181764, 0.402666, 1.3365" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (yo_power_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.0220425, 0.022202, 0.0219766", \
            "0.0218289, 0.0219734, 0.0217923", \
            "0.0234589, 0.0236755, 0.0234999" \
          );
        }
        fall_power (yo_power_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.030353, 0.030543, 0.0305229", \
            "0.0314688, 0.0316422, 0.0316381", \
            "0.0433228, 0.0433118, 0.0432573" \
          );
        }
      }
    }
  }
}
