/* yokededge: Liberty of one double-edge-triggered flip-flop, written by
   yokededge.liberty from ngspice runs of yokededge.charlib
   (netlist: extracted; corner typ of the specification, section 1.3).
   No ff group: see yokededge/liberty.py and the specification, section 6.2.
   Table sizes and indices are those of the specification, section 6.1.
   Internal power: energy per event in pJ (1 V x 1 V x 1 pF); the Q tables leave
   out the C*VDD^2 that VDD gives the load on a Q rise. Leakage: VDD power per
   (CLK, D, Q) state after a 1 us hold; where the state keeps a low level on a
   node that only a pass device drives, the current still drifts at 1 us. */
library (yo_detff_yu12_1_typ) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (yo_typ_1p2V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : yo_typ_1p2V_25C;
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
    cell_leakage_power : 7829.37;
    leakage_power () {
      value : 7970.3;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 386.899;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 8327.41;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 308.445;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 10066;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 319.445;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 34992.3;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 264.071;
      when : "CLK&D&Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00882854;
      rise_capacitance : 0.00882854;
      fall_capacitance : 0.0086699;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (yo_mpw_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.148083, 0.19825, 0.31125, 0.667667, 1.66767");
        }
        fall_constraint (yo_mpw_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.0943333, 0.11975, 0.251, 0.667667, 1.66767");
        }
      }
      internal_power () {
        rise_power (yo_passive_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("5.23957e-05, -7.51501e-05, -0.000173776, 8.96205e-05, 0.00133598");
        }
        fall_power (yo_passive_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.0137668, 0.0134068, 0.0130817, 0.0133938, 0.0149195");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0156289;
      rise_capacitance : 0.00698499;
      fall_capacitance : 0.0156289;
      /* internal power at D slew 0.06 ns */
      internal_power () {
        rise_power (scalar) {
          values ("0.00290659");
        }
        fall_power (scalar) {
          values ("0.0162586");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.275048, 0.252592, 0.258531", \
            "0.264823, 0.242132, 0.25585", \
            "0.284888, 0.264124, 0.285928" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.130433, 0.0935315, 0.0788284", \
            "0.203647, 0.165189, 0.142346", \
            "0.483798, 0.440823, 0.41861" \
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
            "0.273029, 0.305514, 0.582666", \
            "0.264135, 0.29649, 0.574008", \
            "0.277751, 0.306804, 0.579024" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.107404, 0.164819, 0.410686", \
            "0.181252, 0.238637, 0.48845", \
            "0.462036, 0.518847, 0.792927" \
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
            "0.0520172, 0.0806174, 0.115885", \
            "0.125952, 0.137602, 0.153867", \
            "0.435877, 0.380651, 0.297603" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "-0.00588326, -0.0171852, -0.0374669", \
            "-0.0657199, -0.0677461, -0.0927237", \
            "-0.246914, -0.292153, -0.338449" \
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
            "-0.0903872, -0.195007, -0.50674", \
            "-0.0823798, -0.187115, -0.495837", \
            "-0.0615008, -0.167707, -0.475995" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "-0.084934, -0.160279, -0.41088", \
            "-0.158763, -0.234314, -0.488776", \
            "-0.435045, -0.51424, -0.793442" \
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
            "0.0966175, 0.131134, 0.183394, 0.32632, 0.707394", \
            "0.110768, 0.144566, 0.196477, 0.339766, 0.721685", \
            "0.133145, 0.16652, 0.218005, 0.361168, 0.74362", \
            "0.162928, 0.195296, 0.246091, 0.389728, 0.771559", \
            "0.181138, 0.219486, 0.270325, 0.410176, 0.792264" \
          );
        }
        rise_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0549112, 0.0973785, 0.16726, 0.367913, 0.911695", \
            "0.0548163, 0.0973842, 0.167272, 0.367916, 0.911658", \
            "0.0561302, 0.0982067, 0.167437, 0.367871, 0.911581", \
            "0.0608356, 0.100215, 0.169699, 0.369617, 0.911381", \
            "0.0908537, 0.119774, 0.17708, 0.370534, 0.914202" \
          );
        }
        cell_fall (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.169064, 0.205176, 0.252021, 0.357588, 0.583398", \
            "0.18446, 0.220433, 0.267139, 0.372575, 0.598303", \
            "0.223034, 0.258664, 0.305125, 0.410331, 0.635863", \
            "0.370947, 0.406414, 0.453482, 0.560208, 0.787449", \
            "0.734538, 0.77964, 0.833026, 0.942599, 1.17368" \
          );
        }
        fall_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.102229, 0.137682, 0.18708, 0.305659, 0.572449", \
            "0.101744, 0.137348, 0.186811, 0.305445, 0.572283", \
            "0.100772, 0.136635, 0.18624, 0.304961, 0.571885", \
            "0.105527, 0.13929, 0.188056, 0.306017, 0.572404", \
            "0.185603, 0.203555, 0.233389, 0.325737, 0.578413" \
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
            "0.147419, 0.181017, 0.232412, 0.37467, 0.756249", \
            "0.164336, 0.197924, 0.249337, 0.391572, 0.772892", \
            "0.201104, 0.234653, 0.286105, 0.428554, 0.809748", \
            "0.266557, 0.299914, 0.351089, 0.493692, 0.875125", \
            "0.350334, 0.383792, 0.435324, 0.577605, 0.958595" \
          );
        }
        rise_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.05587, 0.0979783, 0.167573, 0.368113, 0.911729", \
            "0.0558842, 0.0979491, 0.167563, 0.368115, 0.911728", \
            "0.0559833, 0.0980527, 0.167597, 0.368118, 0.911728", \
            "0.0567604, 0.0983136, 0.167624, 0.368084, 0.911717", \
            "0.0589262, 0.100307, 0.169052, 0.367943, 0.911119" \
          );
        }
        cell_fall (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.20362, 0.238334, 0.283501, 0.386457, 0.60975", \
            "0.220613, 0.255242, 0.300487, 0.403627, 0.627046", \
            "0.259304, 0.293836, 0.339194, 0.442643, 0.6663", \
            "0.347364, 0.382989, 0.429393, 0.534521, 0.759895", \
            "0.462113, 0.498297, 0.546318, 0.656725, 0.896573" \
          );
        }
        fall_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0983604, 0.133919, 0.183682, 0.302889, 0.570375", \
            "0.0985102, 0.13401, 0.183778, 0.302975, 0.570458", \
            "0.0986473, 0.134136, 0.183884, 0.303061, 0.570516", \
            "0.104629, 0.138984, 0.18715, 0.304728, 0.571371", \
            "0.109164, 0.144349, 0.195106, 0.320665, 0.591057" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (yo_power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0201398, 0.0203606, 0.0205392, 0.020713, 0.0208099", \
            "0.0200496, 0.0202333, 0.0203953, 0.020587, 0.0207162", \
            "0.0202341, 0.020384, 0.020528, 0.0207252, 0.0208828", \
            "0.0209091, 0.0210203, 0.0211357, 0.0213139, 0.0214897", \
            "0.0235745, 0.023751, 0.0238951, 0.0240823, 0.024267" \
          );
        }
        fall_power (yo_power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0348413, 0.0350514, 0.0352445, 0.0354451, 0.035567", \
            "0.0351792, 0.0353789, 0.0355658, 0.0357681, 0.0358949", \
            "0.0369261, 0.0371078, 0.0372852, 0.0374943, 0.0376355", \
            "0.0431159, 0.043209, 0.0433405, 0.0435426, 0.043705", \
            "0.0545301, 0.0544055, 0.0543352, 0.0543139, 0.0543235" \
          );
        }
      }
    }
  }
}
