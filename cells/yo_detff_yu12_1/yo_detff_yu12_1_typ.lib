/* yokededge: Liberty of one double-edge-triggered flip-flop, written by
   yokededge.liberty from ngspice runs of yokededge.charlib
   (netlist: extracted; corner typ of the specification, section 1.3).
   No ff group: see yokededge/liberty.py and the specification, section 6.2.
   Tables are a subset of the sizes of the specification, section 6.1.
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
    cell_leakage_power : 116253;
    leakage_power () {
      value : 6907.03;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 417.328;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 7130.69;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 346.401;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 169710;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 349.977;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 744864;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 301.48;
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
        rise_constraint (yo_mpw_3) {
          index_1 ("0.02, 0.15, 1");
          values ("0.206137, 0.367572, 1.66767");
        }
        fall_constraint (yo_mpw_3) {
          index_1 ("0.02, 0.15, 1");
          values ("0.104399, 0.251, 1.66767");
        }
      }
      internal_power () {
        rise_power (yo_passive_3) {
          index_1 ("0.02, 0.15, 1");
          values ("0.002474, 0.00202345, 0.00361936");
        }
        fall_power (yo_passive_3) {
          index_1 ("0.02, 0.15, 1");
          values ("0.0144635, 0.013511, 0.0147714");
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
          values ("0.00743921");
        }
        fall_power (scalar) {
          values ("0.0212");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "0.30127, 0.286743", \
            "0.294434, 0.289307" \
          );
        }
        fall_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "0.103027, 0.027832", \
            "0.454224, 0.371338" \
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
            "0.285889, 0.595215", \
            "0.267944, 0.562744" \
          );
        }
        fall_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "0.0799561, 0.361084", \
            "0.426025, 0.759277" \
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
            "0.0415039, 0.101318", \
            "0.416626, 0.273926" \
          );
        }
        fall_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "-0.00634766, -0.0183105", \
            "-0.249023, -0.336182" \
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
            "-0.175537, -0.583984", \
            "-0.143921, -0.547241" \
          );
        }
        fall_constraint (yo_constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ( \
            "-0.0644531, -0.360107", \
            "-0.404541, -0.758301" \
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
            "0.0714936, 0.155354, 0.676337", \
            "0.106464, 0.189199, 0.712122", \
            "0.139815, 0.238902, 0.759304" \
          );
        }
        rise_transition (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.0400603, 0.154366, 0.899037", \
            "0.0426836, 0.154454, 0.898918", \
            "0.0861758, 0.169693, 0.90062" \
          );
        }
        cell_fall (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.164052, 0.26542, 0.687682", \
            "0.217993, 0.315983, 0.735397", \
            "0.711313, 0.838375, 1.27083" \
          );
        }
        fall_transition (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.0903701, 0.198427, 0.695341", \
            "0.0856062, 0.194962, 0.694084", \
            "0.179411, 0.250208, 0.702587" \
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
            "0.131354, 0.213565, 0.733736", \
            "0.185321, 0.267798, 0.787596", \
            "0.342955, 0.425859, 0.945887" \
          );
        }
        rise_transition (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.0426535, 0.154868, 0.899021", \
            "0.0428106, 0.154883, 0.899025", \
            "0.047089, 0.156324, 0.898504" \
          );
        }
        cell_fall (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.195133, 0.288743, 0.701204", \
            "0.250849, 0.34419, 0.757465", \
            "0.456959, 0.558055, 1.00628" \
          );
        }
        fall_transition (yo_delay_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.0836935, 0.189629, 0.691675", \
            "0.0839124, 0.189761, 0.691837", \
            "0.0951692, 0.207103, 0.720308" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (yo_power_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.021992, 0.022231, 0.022276", \
            "0.0220416, 0.0222456, 0.0223914", \
            "0.0266273, 0.0269226, 0.0271689" \
          );
        }
        fall_power (yo_power_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.001, 0.0115, 0.08");
          values ( \
            "0.0388069, 0.0390641, 0.0392459", \
            "0.0417907, 0.0420181, 0.0422225", \
            "0.0628733, 0.0626015, 0.0624653" \
          );
        }
      }
    }
  }
}
