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
    area : 47.1744;
    cell_leakage_power : 6400.75;
    leakage_power () {
      value : 5485.35;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1629.97;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 6832.98;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1087.25;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 8006.45;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1831.71;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 25041.7;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1290.55;
      when : "CLK&D&Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0084879;
      rise_capacitance : 0.0084879;
      fall_capacitance : 0.00835053;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (yo_mpw_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.244529, 0.29804, 0.412407, 0.737276, 1.66767");
        }
        fall_constraint (yo_mpw_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.148549, 0.167762, 0.251, 0.667667, 1.66767");
        }
      }
      internal_power () {
        rise_power (yo_passive_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("-6.3952e-05, -0.000130806, -0.000229395, -0.00021504, 0.000210672");
        }
        fall_power (yo_passive_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.010593, 0.0103922, 0.0101428, 0.0101202, 0.0106463");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0146407;
      rise_capacitance : 0.00692243;
      fall_capacitance : 0.0146407;
      /* internal power at D slew 0.06 ns */
      internal_power () {
        rise_power (scalar) {
          values ("0.00221545");
        }
        fall_power (scalar) {
          values ("0.0130278");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.549927, 0.518311, 0.497803", \
            "0.526001, 0.494385, 0.471313", \
            "0.556763, 0.524292, 0.501221" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.119263, 0.0791016, 0.0491943", \
            "0.192749, 0.147461, 0.104736", \
            "0.466187, 0.416626, 0.364502" \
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
            "0.546509, 0.548218, 0.770386", \
            "0.52771, 0.529419, 0.751587", \
            "0.555908, 0.558472, 0.775513" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.0979004, 0.15686, 0.376465", \
            "0.17395, 0.23291, 0.459351", \
            "0.447388, 0.505493, 0.757568" \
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
            "0.0440674, 0.0961914, 0.16626", \
            "0.120972, 0.165405, 0.210693", \
            "0.390991, 0.438843, 0.3927" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.00134277, 0.0184326, 0.0115967", \
            "-0.0533447, -0.0439453, -0.0465088", \
            "-0.202881, -0.237915, -0.281494" \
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
            "-0.123413, -0.241333, -0.59082", \
            "-0.108032, -0.224243, -0.572876", \
            "-0.079834, -0.20459, -0.560059" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "-0.0678711, -0.148193, -0.373779", \
            "-0.143921, -0.224243, -0.456665", \
            "-0.403687, -0.493408, -0.755737" \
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
            "0.151256, 0.20598, 0.288653, 0.515032, 1.11993", \
            "0.166598, 0.220522, 0.302923, 0.530004, 1.13576", \
            "0.196253, 0.249323, 0.331368, 0.558828, 1.16578", \
            "0.246895, 0.299021, 0.381495, 0.608228, 1.2155", \
            "0.303283, 0.356595, 0.435803, 0.661884, 1.26878" \
          );
        }
        rise_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0875299, 0.154499, 0.264413, 0.579697, 1.43397", \
            "0.0875236, 0.154511, 0.264427, 0.579692, 1.43396", \
            "0.0873301, 0.154467, 0.264436, 0.579654, 1.43392", \
            "0.0910617, 0.157462, 0.2666, 0.579846, 1.43375", \
            "0.113703, 0.167349, 0.270065, 0.583901, 1.43564" \
          );
        }
        cell_fall (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.290708, 0.358607, 0.447319, 0.648485, 1.07698", \
            "0.308983, 0.376816, 0.465475, 0.66665, 1.09516", \
            "0.346111, 0.413439, 0.501703, 0.702531, 1.13078", \
            "0.478701, 0.545878, 0.634485, 0.836098, 1.26501", \
            "0.854483, 0.920447, 1.00958, 1.21436, 1.64836" \
          );
        }
        fall_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.199161, 0.269412, 0.367504, 0.601798, 1.11761", \
            "0.198978, 0.269337, 0.367455, 0.601797, 1.11763", \
            "0.197937, 0.268558, 0.366815, 0.601266, 1.11719", \
            "0.19746, 0.268323, 0.366651, 0.60108, 1.11697", \
            "0.229136, 0.286604, 0.376147, 0.605904, 1.11959" \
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
            "0.230191, 0.283236, 0.364547, 0.590371, 1.19686", \
            "0.247454, 0.300501, 0.381802, 0.60745, 1.21367", \
            "0.28834, 0.341366, 0.422726, 0.648423, 1.25417", \
            "0.381231, 0.434214, 0.51568, 0.741787, 1.34741", \
            "0.512713, 0.565621, 0.646932, 0.872394, 1.47823" \
          );
        }
        rise_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0887672, 0.155173, 0.264742, 0.580042, 1.43418", \
            "0.088784, 0.155188, 0.264742, 0.580037, 1.43418", \
            "0.0887837, 0.155185, 0.264744, 0.580044, 1.43418", \
            "0.0894342, 0.155636, 0.264922, 0.580053, 1.43417", \
            "0.0916182, 0.157032, 0.265274, 0.579449, 1.43413" \
          );
        }
        cell_fall (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.345057, 0.411199, 0.497591, 0.694875, 1.11939", \
            "0.362372, 0.428439, 0.514937, 0.712473, 1.13718", \
            "0.403301, 0.46916, 0.555741, 0.75361, 1.17856", \
            "0.510288, 0.576138, 0.663217, 0.862164, 1.28803", \
            "0.684433, 0.754193, 0.84812, 1.05489, 1.48783" \
          );
        }
        fall_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.192537, 0.263711, 0.362708, 0.598078, 1.11472", \
            "0.192726, 0.26389, 0.362872, 0.598229, 1.11492", \
            "0.192851, 0.264007, 0.363, 0.598341, 1.11501", \
            "0.193453, 0.264546, 0.363461, 0.598667, 1.11522", \
            "0.20915, 0.282868, 0.380744, 0.612427, 1.12138" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (yo_power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0161575, 0.0163317, 0.0164582, 0.0165619, 0.0163366", \
            "0.0160592, 0.0162117, 0.0163315, 0.0164505, 0.0162328", \
            "0.0160601, 0.0161913, 0.0163037, 0.0164348, 0.0162198", \
            "0.0163263, 0.0164315, 0.0165308, 0.0166655, 0.0164291", \
            "0.0171633, 0.0172713, 0.0173708, 0.017509, 0.0172292" \
          );
        }
        fall_power (yo_power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0266217, 0.0267826, 0.026925, 0.0270416, 0.0269815", \
            "0.0266679, 0.0268239, 0.0269644, 0.0270841, 0.0270272", \
            "0.0274208, 0.0275668, 0.0276998, 0.0278195, 0.027766", \
            "0.0306503, 0.0307662, 0.0308888, 0.0310216, 0.0309883", \
            "0.0372605, 0.0372702, 0.037317, 0.037392, 0.0373368" \
          );
        }
      }
    }
  }
}
