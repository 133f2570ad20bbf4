/* wb_pufbit_1 alone, trimmed from the ff_n40C_1v95 library that wanderbits.liberty wrote */
library ("wb_ff_n40C_1v95") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 1.950000;
  nom_temperature : -40.000000;
  default_operating_conditions : "ff_n40C_1v95";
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
  voltage_map (VPWR, 1.950000);
  voltage_map (VGND, 0.000000);
  voltage_map (VPB, 1.950000);
  voltage_map (VNB, 0.000000);
  operating_conditions ("ff_n40C_1v95") {
    process : 1;
    voltage : 1.950000;
    temperature : -40.000000;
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
      value : 0.014723;
      when : "!B&!T";
    }
    leakage_power () {
      value : 0.025939;
      when : "!B&T";
    }
    leakage_power () {
      value : 0.035380;
      when : "B&!T";
    }
    leakage_power () {
      value : 0.035391;
      when : "B&T&!R";
    }
    leakage_power () {
      value : 0.025949;
      when : "B&T&R";
    }
    cell_leakage_power : 0.027476;
    latch ("IQ", "IQN") {
      enable : "!B";
      data_in : "T";
      clear : "!T";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001435;
      rise_capacitance : 0.001388;
      fall_capacitance : 0.001483;
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("T") {
      direction : "input";
      capacitance : 0.001435;
      rise_capacitance : 0.001388;
      fall_capacitance : 0.001483;
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "B";
        timing_type : "setup_rising";
        rise_constraint ("constraint_template") {
          index_1("0.010000, 0.150000, 1.500000");
          index_2("0.010000, 0.150000, 1.500000");
          values("0.005859, 0.022266, -0.059766", \
         "-0.003516, 0.010547, -0.070312", \
         "0.144141, 0.133594, 0.050391");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "hold_rising";
        rise_constraint ("constraint_template") {
          index_1("0.010000, 0.150000, 1.500000");
          index_2("0.010000, 0.150000, 1.500000");
          values("0.001172, -0.015234, 0.078516", \
         "0.016406, 0.001172, 0.092578", \
         "-0.076172, -0.090234, 0.001172");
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
          values("0.039255, 0.039397, 0.039655, 0.040020, 0.040002", \
         "0.038602, 0.038744, 0.039002, 0.039368, 0.039361", \
         "0.038180, 0.038323, 0.038580, 0.038946, 0.038969", \
         "0.038516, 0.038631, 0.038851, 0.039215, 0.039355", \
         "0.041599, 0.041674, 0.041845, 0.042186, 0.042473");
        }
      }
      internal_power () {
        related_pin : "T";
        rise_power ("power_outputs") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.010297, 0.010510, 0.010799, 0.011026, 0.010938", \
         "0.010022, 0.010206, 0.010481, 0.010765, 0.010721", \
         "0.009678, 0.009787, 0.010004, 0.010353, 0.010458", \
         "0.010057, 0.010102, 0.010226, 0.010516, 0.010774", \
         "0.012953, 0.012926, 0.012938, 0.013086, 0.013365");
        }
        fall_power ("power_outputs") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.028627, 0.028815, 0.029062, 0.029243, 0.029314", \
         "0.028001, 0.028162, 0.028388, 0.028565, 0.028640", \
         "0.027661, 0.027786, 0.027990, 0.028215, 0.028341", \
         "0.028082, 0.028094, 0.028245, 0.028500, 0.028723", \
         "0.031045, 0.030848, 0.030779, 0.030921, 0.031168");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "falling_edge";
        when : "T";
        cell_rise ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.172599, 0.187369, 0.224268, 0.349473, 0.703382", \
         "0.181790, 0.196557, 0.233465, 0.358670, 0.712579", \
         "0.228681, 0.243448, 0.280349, 0.405551, 0.759474", \
         "0.362646, 0.377437, 0.414242, 0.539429, 0.893539", \
         "0.614293, 0.629370, 0.666210, 0.791315, 1.145523");
        }
        rise_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.031263, 0.049013, 0.098583, 0.276502, 0.786891", \
         "0.031285, 0.049056, 0.098600, 0.276495, 0.786900", \
         "0.031289, 0.049050, 0.098597, 0.276498, 0.786899", \
         "0.032018, 0.049501, 0.098773, 0.276533, 0.786903", \
         "0.034467, 0.051136, 0.099450, 0.276597, 0.786807");
        }
      }
      timing () {
        related_pin : "T";
        timing_type : "clear";
        timing_sense : "positive_unate";
        cell_fall ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.109213, 0.121510, 0.146144, 0.203305, 0.344290", \
         "0.118404, 0.130656, 0.155263, 0.212439, 0.353446", \
         "0.165277, 0.177448, 0.202042, 0.259299, 0.400411", \
         "0.290913, 0.305999, 0.335018, 0.394161, 0.535337", \
         "0.525056, 0.545314, 0.584299, 0.648631, 0.789729");
        }
        fall_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.029243, 0.038274, 0.056686, 0.110348, 0.288667", \
         "0.029247, 0.038307, 0.056687, 0.110342, 0.288664", \
         "0.029425, 0.038509, 0.056844, 0.110350, 0.288662", \
         "0.041118, 0.050974, 0.066894, 0.113348, 0.288968", \
         "0.063473, 0.076440, 0.090458, 0.122103, 0.290504");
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
          values("0.061292, 0.076022, 0.112870, 0.237486, 0.590852", \
         "0.070531, 0.085121, 0.121875, 0.246722, 0.600231", \
         "0.092467, 0.107141, 0.144062, 0.269138, 0.623130", \
         "0.106885, 0.122598, 0.159346, 0.284373, 0.639055", \
         "0.058621, 0.079857, 0.121108, 0.245392, 0.599450");
        }
        rise_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.029796, 0.047985, 0.098150, 0.276452, 0.786899", \
         "0.029777, 0.048005, 0.098157, 0.276462, 0.786902", \
         "0.031534, 0.049421, 0.098859, 0.276478, 0.786905", \
         "0.038512, 0.053835, 0.100396, 0.277477, 0.787387", \
         "0.056651, 0.071576, 0.110651, 0.278478, 0.788024");
        }
        cell_fall ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.108175, 0.119782, 0.142570, 0.200981, 0.344557", \
         "0.117405, 0.128949, 0.151727, 0.210143, 0.353723", \
         "0.164250, 0.175722, 0.198483, 0.256992, 0.400626", \
         "0.288711, 0.302822, 0.329484, 0.392125, 0.536997", \
         "0.519915, 0.538355, 0.573751, 0.650409, 0.802218");
        }
        fall_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.027731, 0.035703, 0.054128, 0.113697, 0.292026", \
         "0.027722, 0.035721, 0.054138, 0.113698, 0.292026", \
         "0.027889, 0.035919, 0.054283, 0.113725, 0.292027", \
         "0.038660, 0.047086, 0.064434, 0.119944, 0.293599", \
         "0.057886, 0.068777, 0.089885, 0.142707, 0.303543");
        }
      }
    }
  }
}
