/* yokededge: Liberty of one double-edge-triggered flip-flop, written by
   yokededge.liberty from ngspice runs of yokededge.charlib
   (netlist: extracted; corner slow of the specification, section 1.3).
   No ff group: see yokededge/liberty.py and the specification, section 6.2.
   Table sizes and indices are those of the specification, section 6.1.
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
  lu_table_template (yo_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
    index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
  }
  lu_table_template (yo_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.15, 0.6");
    index_2 ("0.02, 0.15, 0.6");
  }
  lu_table_template (yo_mpw_5) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
  }
  power_lut_template (yo_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
    index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
  }
  power_lut_template (yo_passive_5) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
  }
  cell (yo_detff_yu12_1) {
    area : 50.8032;
    cell_leakage_power : 8516.47;
    leakage_power () {
      value : 4972.36;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1672.94;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 6369.28;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1007.03;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 13645.8;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1874.66;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 37379.5;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1210.3;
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
        rise_constraint (yo_mpw_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.366903, 0.415336, 0.525135, 0.856978, 1.66767");
        }
        fall_constraint (yo_mpw_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.162946, 0.186307, 0.25954, 0.667667, 1.66767");
        }
      }
      internal_power () {
        rise_power (yo_passive_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.00106904, 0.000931465, 0.000756291, 0.000696871, 0.00116124");
        }
        fall_power (yo_passive_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.0109439, 0.0106522, 0.010321, 0.0101638, 0.0105335");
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
          values ("0.00568847");
        }
        fall_power (scalar) {
          values ("0.017313");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.593506, 0.55249, 0.52002", \
            "0.567017, 0.526001, 0.492676", \
            "0.584106, 0.542236, 0.509766" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.161133, 0.104736, 0.0509033", \
            "0.235474, 0.177368, 0.114136", \
            "0.518311, 0.457642, 0.388428" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.560181, 0.566162, 0.790039", \
            "0.526855, 0.532837, 0.756714", \
            "0.537964, 0.543945, 0.760132" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.123535, 0.184204, 0.428589", \
            "0.200439, 0.261963, 0.509766", \
            "0.487549, 0.548218, 0.806274" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.0509033, 0.102173, 0.153442", \
            "0.128662, 0.171387, 0.19873", \
            "0.411499, 0.446533, 0.365356" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "-0.00634766, 0.00646973, -0.00463867", \
            "-0.0712891, -0.0593262, -0.0678711", \
            "-0.266113, -0.284912, -0.324219" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "-0.267822, -0.38916, -0.734375", \
            "-0.234497, -0.356689, -0.70105", \
            "-0.225098, -0.343018, -0.693359" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "-0.0943604, -0.175537, -0.427612", \
            "-0.172119, -0.253296, -0.508789", \
            "-0.454956, -0.538696, -0.805298" \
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
        cell_rise (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.110448, 0.162513, 0.242967, 0.466849, 1.06992", \
            "0.126445, 0.177878, 0.258697, 0.483613, 1.08726", \
            "0.156485, 0.206925, 0.287621, 0.513234, 1.11773", \
            "0.202951, 0.25383, 0.334032, 0.559576, 1.16441", \
            "0.248724, 0.307013, 0.387054, 0.610742, 1.21614" \
          );
        }
        rise_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0640209, 0.13252, 0.243711, 0.55907, 1.41352", \
            "0.063985, 0.132437, 0.243714, 0.559059, 1.41352", \
            "0.0649733, 0.132136, 0.243543, 0.559028, 1.41347", \
            "0.0726332, 0.135553, 0.244778, 0.559597, 1.41323", \
            "0.103208, 0.153902, 0.251106, 0.561748, 1.41457" \
          );
        }
        cell_fall (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.282804, 0.366311, 0.475879, 0.727305, 1.27003", \
            "0.300057, 0.383244, 0.492573, 0.74374, 1.28624", \
            "0.337243, 0.419073, 0.527391, 0.777383, 1.31872", \
            "0.463037, 0.541138, 0.647183, 0.894563, 1.4331", \
            "0.830597, 0.912496, 1.02177, 1.27505, 1.82125" \
          );
        }
        fall_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.177685, 0.267871, 0.391276, 0.684446, 1.33234", \
            "0.176696, 0.267218, 0.390847, 0.684198, 1.33219", \
            "0.172636, 0.263969, 0.388515, 0.682723, 1.33119", \
            "0.164355, 0.25598, 0.382284, 0.678732, 1.32861", \
            "0.201859, 0.282859, 0.399451, 0.688705, 1.33468" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.20511, 0.255913, 0.335041, 0.558404, 1.16209", \
            "0.221611, 0.272395, 0.35146, 0.574585, 1.17818", \
            "0.261961, 0.312797, 0.391981, 0.614955, 1.21812", \
            "0.35945, 0.410601, 0.490274, 0.713724, 1.31628", \
            "0.498917, 0.550135, 0.630056, 0.853408, 1.45588" \
          );
        }
        rise_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0678509, 0.134539, 0.244398, 0.559383, 1.41362", \
            "0.0678446, 0.134523, 0.244388, 0.559381, 1.41361", \
            "0.0678621, 0.134516, 0.244392, 0.559383, 1.41362", \
            "0.0685509, 0.135028, 0.244602, 0.559391, 1.41361", \
            "0.0714746, 0.13654, 0.245266, 0.559078, 1.41354" \
          );
        }
        cell_fall (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.327784, 0.404128, 0.508036, 0.751142, 1.2842", \
            "0.344495, 0.42063, 0.524562, 0.767913, 1.30116", \
            "0.385123, 0.460974, 0.564865, 0.808478, 1.34197", \
            "0.495258, 0.571048, 0.675392, 0.920172, 1.45488", \
            "0.673656, 0.756376, 0.871834, 1.12777, 1.67348" \
          );
        }
        fall_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.162803, 0.250889, 0.376281, 0.674052, 1.32527", \
            "0.162918, 0.250967, 0.376348, 0.674176, 1.32536", \
            "0.162991, 0.251006, 0.376374, 0.674236, 1.32543", \
            "0.163669, 0.251878, 0.377323, 0.675022, 1.32598", \
            "0.181764, 0.276884, 0.402666, 0.695199, 1.3365" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (yo_power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0170112, 0.0171236, 0.0171666, 0.017174, 0.0169195", \
            "0.0168196, 0.0169169, 0.0169688, 0.0169982, 0.0167496", \
            "0.016814, 0.0168993, 0.0169545, 0.0170002, 0.016752", \
            "0.0172674, 0.0173568, 0.0174242, 0.0174944, 0.0172285", \
            "0.0185626, 0.0186877, 0.0187756, 0.018874, 0.0185804" \
          );
        }
        fall_power (yo_power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0303494, 0.0304492, 0.0305392, 0.0305891, 0.0304358", \
            "0.0303668, 0.0304613, 0.0305487, 0.0306005, 0.0304497", \
            "0.0314654, 0.0315558, 0.0316386, 0.0316913, 0.0315433", \
            "0.0357416, 0.0358087, 0.035881, 0.0359383, 0.0358004", \
            "0.0433207, 0.0432987, 0.0433095, 0.0433163, 0.0431408" \
          );
        }
      }
    }
  }
}
