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
    cell_leakage_power : 6400.91;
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
      value : 8028.42;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1831.71;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 25021.1;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1290.55;
      when : "CLK&D&Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00848791;
      rise_capacitance : 0.00848791;
      fall_capacitance : 0.00835053;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (yo_mpw_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.244583, 0.298, 0.4125, 0.737417, 1.66767");
        }
        fall_constraint (yo_mpw_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.148333, 0.16775, 0.251, 0.667667, 1.66767");
        }
      }
      internal_power () {
        rise_power (yo_passive_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("-6.39045e-05, -0.000130759, -0.000229346, -0.000214988, 0.000210732");
        }
        fall_power (yo_passive_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.010593, 0.0103923, 0.0101429, 0.0101203, 0.0106463");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0146407;
      rise_capacitance : 0.00692244;
      fall_capacitance : 0.0146407;
      /* internal power at D slew 0.06 ns */
      internal_power () {
        rise_power (scalar) {
          values ("0.00221549");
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
            "0.539074, 0.513849, 0.492305", \
            "0.517968, 0.493045, 0.471212", \
            "0.546274, 0.520719, 0.500576" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.207518, 0.158601, 0.128808", \
            "0.277494, 0.228636, 0.185942", \
            "0.56497, 0.513777, 0.461753" \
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
            "0.53242, 0.540698, 0.762656", \
            "0.516148, 0.524606, 0.746502", \
            "0.544802, 0.553427, 0.771753" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.175025, 0.228198, 0.482929", \
            "0.24586, 0.299063, 0.554287", \
            "0.533849, 0.587459, 0.846357" \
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
            "0.0694947, 0.102414, 0.164924", \
            "0.136914, 0.161771, 0.207092", \
            "0.417251, 0.415163, 0.374045" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "-0.00279734, -0.0144449, -0.0414554", \
            "-0.0630853, -0.0569493, -0.0852088", \
            "-0.25807, -0.283973, -0.325833" \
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
            "-0.129286, -0.241245, -0.583333", \
            "-0.116802, -0.227173, -0.56842", \
            "-0.0974299, -0.215126, -0.560781" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "-0.132516, -0.213598, -0.482128", \
            "-0.203415, -0.284753, -0.553658", \
            "-0.491905, -0.572882, -0.845756" \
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
            "0.166598, 0.220521, 0.302923, 0.530003, 1.13576", \
            "0.196253, 0.249322, 0.331368, 0.558828, 1.16578", \
            "0.246895, 0.29902, 0.381495, 0.608227, 1.2155", \
            "0.303283, 0.356595, 0.435803, 0.661883, 1.26878" \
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
            "0.113704, 0.167349, 0.270065, 0.583901, 1.43564" \
          );
        }
        cell_fall (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.290708, 0.358607, 0.447319, 0.648485, 1.07698", \
            "0.308983, 0.376816, 0.465475, 0.66665, 1.09516", \
            "0.346111, 0.413439, 0.501703, 0.702532, 1.13078", \
            "0.478701, 0.545878, 0.634485, 0.836098, 1.26501", \
            "0.854483, 0.920447, 1.00958, 1.21436, 1.64836" \
          );
        }
        fall_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.199161, 0.269412, 0.367504, 0.601798, 1.11761", \
            "0.198978, 0.269337, 0.367456, 0.601797, 1.11763", \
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
            "0.247454, 0.300501, 0.381801, 0.60745, 1.21367", \
            "0.28834, 0.341366, 0.422726, 0.648423, 1.25417", \
            "0.381231, 0.434213, 0.51568, 0.741786, 1.34741", \
            "0.512713, 0.565621, 0.646931, 0.872393, 1.47823" \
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
            "0.403301, 0.469161, 0.555741, 0.75361, 1.17856", \
            "0.510288, 0.576138, 0.663218, 0.862164, 1.28803", \
            "0.684433, 0.754193, 0.848121, 1.05489, 1.48783" \
          );
        }
        fall_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.192537, 0.263712, 0.362708, 0.598078, 1.11473", \
            "0.192726, 0.263891, 0.362872, 0.598229, 1.11492", \
            "0.192851, 0.264007, 0.363, 0.598341, 1.11501", \
            "0.193453, 0.264546, 0.363461, 0.598667, 1.11522", \
            "0.209151, 0.282868, 0.380744, 0.612428, 1.12138" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (yo_power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0161576, 0.0163317, 0.0164582, 0.016562, 0.0163366", \
            "0.0160592, 0.0162117, 0.0163316, 0.0164505, 0.0162328", \
            "0.0160601, 0.0161913, 0.0163037, 0.0164349, 0.0162198", \
            "0.0163264, 0.0164315, 0.0165308, 0.0166655, 0.0164291", \
            "0.0171634, 0.0172714, 0.0173709, 0.0175091, 0.0172292" \
          );
        }
        fall_power (yo_power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0266218, 0.0267826, 0.026925, 0.0270416, 0.0269815", \
            "0.0266679, 0.026824, 0.0269644, 0.0270841, 0.0270273", \
            "0.0274209, 0.0275668, 0.0276999, 0.0278196, 0.0277661", \
            "0.0306503, 0.0307662, 0.0308889, 0.0310216, 0.0309884", \
            "0.0372605, 0.0372702, 0.037317, 0.0373921, 0.0373369" \
          );
        }
      }
    }
  }
}
