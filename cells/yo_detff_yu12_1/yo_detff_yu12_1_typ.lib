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
    area : 50.8032;
    cell_leakage_power : 10098.2;
    leakage_power () {
      value : 6840.3;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 417.673;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 7240.62;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 342.903;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 15634.3;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 350.22;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 49661.3;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 298.529;
      when : "CLK&D&Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00966447;
      rise_capacitance : 0.00966447;
      fall_capacitance : 0.0095352;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (yo_mpw_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.206137, 0.252605, 0.367572, 0.70117, 1.66767");
        }
        fall_constraint (yo_mpw_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.104399, 0.132063, 0.251, 0.667667, 1.66767");
        }
      }
      internal_power () {
        rise_power (yo_passive_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.00187618, 0.00165118, 0.00145004, 0.00170901, 0.00323459");
        }
        fall_power (yo_passive_5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          values ("0.0138295, 0.0133512, 0.0129176, 0.0130501, 0.0143585");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0188529;
      rise_capacitance : 0.00638979;
      fall_capacitance : 0.0188529;
      /* internal power at D slew 0.06 ns */
      internal_power () {
        rise_power (scalar) {
          values ("0.00743481");
        }
        fall_power (scalar) {
          values ("0.0212");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.30127, 0.271362, 0.286743", \
            "0.286743, 0.255981, 0.27478", \
            "0.294434, 0.266235, 0.289307" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.103027, 0.0585938, 0.027832", \
            "0.178223, 0.131226, 0.0953369", \
            "0.454224, 0.404663, 0.371338" \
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
            "0.285889, 0.318359, 0.595215", \
            "0.264526, 0.296997, 0.572998", \
            "0.267944, 0.295288, 0.562744" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.0799561, 0.142334, 0.361084", \
            "0.15686, 0.220093, 0.446533", \
            "0.426025, 0.490967, 0.759277" \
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
            "0.0415039, 0.0799561, 0.101318", \
            "0.126099, 0.148315, 0.141479", \
            "0.416626, 0.406372, 0.273926" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "-0.00634766, -0.00292969, -0.0183105", \
            "-0.0687256, -0.0687256, -0.0823975", \
            "-0.249023, -0.285767, -0.336182" \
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
            "-0.175537, -0.277222, -0.583984", \
            "-0.15332, -0.255859, -0.561768", \
            "-0.143921, -0.243042, -0.547241" \
          );
        }
        fall_constraint (yo_constraint_3x3) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "-0.0644531, -0.139648, -0.360107", \
            "-0.142212, -0.216553, -0.445557", \
            "-0.404541, -0.487427, -0.758301" \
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
            "0.0714936, 0.104381, 0.155354, 0.296619, 0.676337", \
            "0.0858953, 0.11816, 0.169177, 0.311151, 0.69148", \
            "0.106464, 0.138611, 0.189199, 0.331284, 0.712122", \
            "0.131873, 0.164888, 0.214616, 0.357092, 0.737595", \
            "0.139815, 0.184968, 0.238902, 0.378233, 0.759304" \
          );
        }
        rise_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0400603, 0.0836581, 0.154366, 0.355127, 0.899037", \
            "0.0401507, 0.0835606, 0.154332, 0.355111, 0.899014", \
            "0.0426836, 0.0843709, 0.154454, 0.355045, 0.898918", \
            "0.051591, 0.0883516, 0.155997, 0.356387, 0.898632", \
            "0.0861758, 0.116207, 0.169693, 0.357553, 0.90062" \
          );
        }
        cell_fall (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.164052, 0.207985, 0.26542, 0.397562, 0.687682", \
            "0.17982, 0.223298, 0.2804, 0.412181, 0.701995", \
            "0.217993, 0.259935, 0.315983, 0.446639, 0.735397", \
            "0.360924, 0.403167, 0.459911, 0.591889, 0.882128", \
            "0.711313, 0.771392, 0.838375, 0.975367, 1.27083" \
          );
        }
        fall_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0903701, 0.135812, 0.198427, 0.349656, 0.695341", \
            "0.089016, 0.134726, 0.197626, 0.349162, 0.695064", \
            "0.0856062, 0.131342, 0.194962, 0.347516, 0.694084", \
            "0.0900405, 0.134625, 0.197516, 0.349075, 0.694922", \
            "0.179411, 0.210249, 0.250208, 0.370665, 0.702587" \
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
            "0.131354, 0.163579, 0.213565, 0.354019, 0.733736", \
            "0.147681, 0.179937, 0.229936, 0.370276, 0.7498", \
            "0.185321, 0.21758, 0.267798, 0.408384, 0.787596", \
            "0.254588, 0.286873, 0.337123, 0.478134, 0.857361", \
            "0.342955, 0.375277, 0.425859, 0.566944, 0.945887" \
          );
        }
        rise_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0426535, 0.0850435, 0.154868, 0.355293, 0.899021", \
            "0.0426844, 0.0849946, 0.15485, 0.355296, 0.89902", \
            "0.0428106, 0.0850993, 0.154883, 0.355299, 0.899025", \
            "0.043754, 0.0854916, 0.155082, 0.35531, 0.898996", \
            "0.047089, 0.087278, 0.156324, 0.355375, 0.898504" \
          );
        }
        cell_fall (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.195133, 0.234974, 0.288743, 0.416155, 0.701204", \
            "0.211765, 0.25148, 0.305265, 0.432833, 0.71804", \
            "0.250849, 0.290387, 0.34419, 0.472014, 0.757465", \
            "0.341846, 0.383469, 0.439159, 0.569515, 0.857641", \
            "0.456959, 0.499559, 0.558055, 0.697572, 1.00628" \
          );
        }
        fall_transition (yo_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0836935, 0.126721, 0.189629, 0.343539, 0.691675", \
            "0.0837957, 0.126799, 0.189677, 0.343593, 0.691771", \
            "0.0839124, 0.126889, 0.189761, 0.343687, 0.691837", \
            "0.0913055, 0.133536, 0.194976, 0.347071, 0.693788", \
            "0.0951692, 0.140244, 0.207103, 0.37222, 0.720308" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (yo_power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0212627, 0.0214176, 0.0214992, 0.0215372, 0.0215308", \
            "0.0210755, 0.0212033, 0.0212897, 0.0213591, 0.0213763", \
            "0.0213405, 0.0214523, 0.021542, 0.0216366, 0.0216747", \
            "0.0224446, 0.0225696, 0.0226662, 0.022786, 0.0228576", \
            "0.0261225, 0.0262895, 0.0264159, 0.0265528, 0.0266504" \
          );
        }
        fall_power (yo_power_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.005, 0.0115, 0.03, 0.08");
          values ( \
            "0.0388062, 0.0389348, 0.0390634, 0.0391965, 0.039245", \
            "0.0392399, 0.0393619, 0.0394861, 0.0396215, 0.0396752", \
            "0.04179, 0.0419009, 0.0420174, 0.0421569, 0.0422214", \
            "0.0490544, 0.0490914, 0.0491686, 0.049294, 0.0493623", \
            "0.0628728, 0.0627016, 0.0626011, 0.0625378, 0.0624642" \
          );
        }
      }
    }
  }
}
