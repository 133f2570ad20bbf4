/* wb_pufbit_1 alone, trimmed from the ss_100C_1v60 library that wanderbits.liberty wrote */
library ("wb_ss_100C_1v60") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 1.600000;
  nom_temperature : 100.000000;
  default_operating_conditions : "ss_100C_1v60";
  input_threshold_pct_rise : 50.000000;
  input_threshold_pct_fall : 50.000000;
  output_threshold_pct_rise : 50.000000;
  output_threshold_pct_fall : 50.000000;
  slew_lower_threshold_pct_rise : 20.000000;
  slew_lower_threshold_pct_fall : 20.000000;
  slew_upper_threshold_pct_rise : 80.000000;
  slew_upper_threshold_pct_fall : 80.000000;
  slew_derate_from_library : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  default_max_transition : 1.500000;
  voltage_map (VPWR, 1.600000);
  voltage_map (VGND, 0.000000);
  voltage_map (VPB, 1.600000);
  voltage_map (VNB, 0.000000);
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    voltage : 1.600000;
    temperature : 100.000000;
    tree_type : "balanced_tree";
  }
  lu_table_template ("delay_template") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1("1, 2, 3, 4, 5");
    index_2("1, 2, 3, 4, 5");
  }
  power_lut_template ("power_outputs") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1("1, 2, 3, 4, 5");
    index_2("1, 2, 3, 4, 5");
  }
  power_lut_template ("power_inputs") {
    variable_1 : "input_transition_time";
    index_1("1, 2, 3, 4, 5");
  }
  lu_table_template ("constraint_template") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1("1, 2, 3");
    index_2("1, 2, 3");
  }

  cell ("wb_pufbit_1") {
    area : 17.582400;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    leakage_power () {
      value : 0.021423;
      when : "!B&!T";
    }
    leakage_power () {
      value : 0.013415;
      when : "!B&T";
    }
    leakage_power () {
      value : 0.015533;
      when : "B&!T";
    }
    leakage_power () {
      value : 0.019013;
      when : "B&T&!R";
    }
    leakage_power () {
      value : 0.016894;
      when : "B&T&R";
    }
    cell_leakage_power : 0.017256;
    latch ("IQ", "IQN") {
      enable : "!B";
      data_in : "T";
      clear : "!T";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001393;
      rise_capacitance : 0.001348;
      fall_capacitance : 0.001439;
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("T") {
      direction : "input";
      capacitance : 0.001393;
      rise_capacitance : 0.001348;
      fall_capacitance : 0.001439;
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "B";
        timing_type : "setup_rising";
        rise_constraint ("constraint_template") {
          index_1("0.010000, 0.150000, 1.500000");
          index_2("0.010000, 0.150000, 1.500000");
          values("0.015234, 0.062109, 0.162891", \
         "-0.021094, 0.024609, 0.128906", \
         "-0.032812, -0.007031, 0.065625");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "hold_rising";
        rise_constraint ("constraint_template") {
          index_1("0.010000, 0.150000, 1.500000");
          index_2("0.010000, 0.150000, 1.500000");
          values("0.001172, -0.044531, -0.139453", \
         "0.045703, 0.001172, -0.100781", \
         "0.141797, 0.103125, 0.002344");
        }
      }
    }
    pin ("R") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.060000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "B";
        rise_power ("power_outputs") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.026917, 0.027024, 0.027188, 0.027370, 0.018053", \
         "0.026695, 0.026802, 0.026966, 0.027148, 0.018048", \
         "0.026336, 0.026443, 0.026607, 0.026790, 0.018294", \
         "0.026025, 0.026132, 0.026294, 0.026476, 0.019443", \
         "0.025844, 0.025936, 0.026083, 0.026280, 0.022656");
        }
      }
      internal_power () {
        related_pin : "T";
        rise_power ("power_outputs") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.007254, 0.007384, 0.007525, 0.007611, 0.001522", \
         "0.007160, 0.007289, 0.007439, 0.007534, 0.001572", \
         "0.006950, 0.007052, 0.007201, 0.007354, 0.001891", \
         "0.006679, 0.006756, 0.006883, 0.007073, 0.003215", \
         "0.006655, 0.006704, 0.006798, 0.006970, 0.005942");
        }
        fall_power ("power_outputs") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.019516, 0.019654, 0.019831, 0.019960, 0.020435", \
         "0.019291, 0.019428, 0.019609, 0.019744, 0.020354", \
         "0.018934, 0.019060, 0.019237, 0.019381, 0.020453", \
         "0.018672, 0.018769, 0.018925, 0.019110, 0.021118", \
         "0.018592, 0.018652, 0.018771, 0.018973, 0.021736");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "falling_edge";
        when : "T";
        cell_rise ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.401039, 0.430309, 0.500936, 0.736607, 1.403000", \
         "0.411676, 0.440943, 0.511576, 0.747250, 1.413640", \
         "0.461693, 0.490966, 0.561594, 0.797269, 1.463662", \
         "0.640057, 0.669320, 0.739937, 0.975606, 1.642036", \
         "1.088947, 1.118474, 1.189251, 1.425118, 2.091891");
        }
        rise_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.063822, 0.096595, 0.186565, 0.511831, 1.448343", \
         "0.063805, 0.096606, 0.186557, 0.511829, 1.448350", \
         "0.063862, 0.096579, 0.186566, 0.511831, 1.448346", \
         "0.063814, 0.096617, 0.186563, 0.511830, 1.448346", \
         "0.065547, 0.097957, 0.187199, 0.511894, 1.448355");
        }
      }
      timing () {
        related_pin : "T";
        timing_type : "clear";
        timing_sense : "positive_unate";
        cell_fall ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.271921, 0.299677, 0.355788, 0.488680, 0.801376", \
         "0.282461, 0.310234, 0.366400, 0.499345, 0.813790", \
         "0.332435, 0.360088, 0.416199, 0.549211, 0.869431", \
         "0.510705, 0.538186, 0.594272, 0.727562, 1.059311", \
         "0.947971, 0.983334, 1.048548, 1.184186, 1.524785");
        }
        fall_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.066264, 0.087569, 0.129919, 0.264609, 0.708156", \
         "0.066270, 0.087577, 0.129936, 0.264599, 0.708116", \
         "0.066258, 0.087622, 0.130024, 0.264628, 0.707983", \
         "0.066840, 0.088227, 0.130444, 0.264635, 0.707766", \
         "0.096764, 0.117436, 0.150181, 0.269188, 0.708196");
        }
      }
      timing () {
        related_pin : "T";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "!B";
        cell_rise ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.143837, 0.172549, 0.242241, 0.476653, 1.142393", \
         "0.155594, 0.184302, 0.254102, 0.488605, 1.154292", \
         "0.198041, 0.226462, 0.296256, 0.531443, 1.197523", \
         "0.292363, 0.321795, 0.392751, 0.629045, 1.295912", \
         "0.417005, 0.450059, 0.522931, 0.759542, 1.428826");
        }
        rise_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.060839, 0.094202, 0.185322, 0.511686, 1.448342", \
         "0.060924, 0.094170, 0.185348, 0.511685, 1.448348", \
         "0.061173, 0.094388, 0.185404, 0.511694, 1.448356", \
         "0.066347, 0.098679, 0.188464, 0.512394, 1.448356", \
         "0.084322, 0.112197, 0.194695, 0.515278, 1.450757");
        }
        cell_fall ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.269294, 0.294807, 0.346020, 0.481784, 0.827129", \
         "0.279879, 0.305405, 0.356664, 0.492471, 0.837815", \
         "0.329871, 0.355295, 0.406496, 0.542356, 0.887712", \
         "0.508039, 0.533306, 0.584472, 0.720650, 1.066266", \
         "0.942174, 0.973886, 1.033553, 1.178795, 1.526930");
        }
        fall_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.061735, 0.080047, 0.123867, 0.271249, 0.713844", \
         "0.061746, 0.080051, 0.123869, 0.271245, 0.713841", \
         "0.061746, 0.080050, 0.123892, 0.271230, 0.713848", \
         "0.062295, 0.080675, 0.124332, 0.271337, 0.713846", \
         "0.088468, 0.105811, 0.146062, 0.284464, 0.716779");
        }
      }
    }
  }
}
