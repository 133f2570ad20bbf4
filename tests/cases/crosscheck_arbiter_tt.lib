/* wb_pufbit_1 alone, trimmed from the tt_025C_1v80 library that wanderbits.liberty wrote */
library ("wb_tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 1.800000;
  nom_temperature : 25.000000;
  default_operating_conditions : "tt_025C_1v80";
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
  voltage_map (VPWR, 1.800000);
  voltage_map (VGND, 0.000000);
  voltage_map (VPB, 1.800000);
  voltage_map (VNB, 0.000000);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.800000;
    temperature : 25.000000;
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
      value : 0.005646;
      when : "!B&!T";
    }
    leakage_power () {
      value : 0.010834;
      when : "!B&T";
    }
    leakage_power () {
      value : 0.013486;
      when : "B&!T";
    }
    leakage_power () {
      value : 0.013631;
      when : "B&T&!R";
    }
    leakage_power () {
      value : 0.010979;
      when : "B&T&R";
    }
    cell_leakage_power : 0.010915;
    latch ("IQ", "IQN") {
      enable : "!B";
      data_in : "T";
      clear : "!T";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.001415;
      rise_capacitance : 0.001369;
      fall_capacitance : 0.001462;
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("T") {
      direction : "input";
      capacitance : 0.001415;
      rise_capacitance : 0.001369;
      fall_capacitance : 0.001462;
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "B";
        timing_type : "setup_rising";
        rise_constraint ("constraint_template") {
          index_1("0.010000, 0.150000, 1.500000");
          index_2("0.010000, 0.150000, 1.500000");
          values("0.009375, 0.041016, 0.031641", \
         "-0.014063, 0.016406, 0.010547", \
         "0.063281, 0.071484, 0.046875");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "hold_rising";
        rise_constraint ("constraint_template") {
          index_1("0.010000, 0.150000, 1.500000");
          index_2("0.010000, 0.150000, 1.500000");
          values("0.001172, -0.030469, -0.015234", \
         "0.031641, 0.001172, 0.010547", \
         "0.017578, -0.008203, 0.001172");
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
          values("0.033774, 0.033907, 0.034129, 0.034411, 0.033201", \
         "0.033326, 0.033460, 0.033681, 0.033963, 0.032801", \
         "0.032868, 0.033001, 0.033223, 0.033504, 0.032470", \
         "0.032572, 0.032696, 0.032904, 0.033189, 0.032494", \
         "0.033172, 0.033266, 0.033440, 0.033729, 0.033691");
        }
      }
      internal_power () {
        related_pin : "T";
        rise_power ("power_outputs") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.008965, 0.009145, 0.009368, 0.009526, 0.008647", \
         "0.008802, 0.008965, 0.009186, 0.009371, 0.008530", \
         "0.008445, 0.008563, 0.008761, 0.009025, 0.008381", \
         "0.008277, 0.008351, 0.008495, 0.008758, 0.008543", \
         "0.008965, 0.008992, 0.009070, 0.009266, 0.009454");
        }
        fall_power ("power_outputs") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.024582, 0.024755, 0.024976, 0.025136, 0.025249", \
         "0.024136, 0.024295, 0.024511, 0.024675, 0.024812", \
         "0.023703, 0.023848, 0.024055, 0.024243, 0.024479", \
         "0.023528, 0.023614, 0.023791, 0.024036, 0.024483", \
         "0.024202, 0.024213, 0.024301, 0.024514, 0.025100");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "falling_edge";
        when : "T";
        cell_rise ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.246144, 0.265869, 0.314236, 0.476872, 0.936561", \
         "0.255774, 0.275505, 0.323871, 0.486507, 0.946199", \
         "0.304429, 0.324158, 0.372502, 0.535150, 0.994847", \
         "0.463991, 0.483725, 0.532044, 0.694706, 1.154539", \
         "0.787300, 0.807377, 0.855865, 1.018577, 1.478631");
        }
        rise_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.042243, 0.065055, 0.128254, 0.355961, 1.010227", \
         "0.042234, 0.065030, 0.128243, 0.355960, 1.010226", \
         "0.042193, 0.065109, 0.128278, 0.355960, 1.010230", \
         "0.042526, 0.065241, 0.128342, 0.355971, 1.010229", \
         "0.045034, 0.067059, 0.129199, 0.355985, 1.010146");
        }
      }
      timing () {
        related_pin : "T";
        timing_type : "clear";
        timing_sense : "positive_unate";
        cell_fall ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.158993, 0.176152, 0.210815, 0.292398, 0.495968", \
         "0.168592, 0.185727, 0.220394, 0.302009, 0.505740", \
         "0.217260, 0.234262, 0.268881, 0.350577, 0.554851", \
         "0.372869, 0.391649, 0.428343, 0.510560, 0.715706", \
         "0.674588, 0.701642, 0.751409, 0.838646, 1.044414");
        }
        fall_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.040056, 0.052822, 0.079143, 0.158498, 0.420020", \
         "0.040050, 0.052813, 0.079135, 0.158497, 0.420019", \
         "0.040107, 0.052984, 0.079256, 0.158482, 0.420012", \
         "0.047802, 0.060107, 0.083853, 0.159192, 0.420006", \
         "0.076849, 0.092837, 0.111250, 0.167383, 0.421807");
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
          values("0.089552, 0.109078, 0.157070, 0.318897, 0.777998", \
         "0.100099, 0.119533, 0.167531, 0.329512, 0.788657", \
         "0.134358, 0.153754, 0.201649, 0.364126, 0.823800", \
         "0.183624, 0.203884, 0.252289, 0.415697, 0.875985", \
         "0.207526, 0.232652, 0.283824, 0.446088, 0.907032");
        }
        rise_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.040273, 0.063595, 0.127566, 0.355876, 1.010214", \
         "0.040341, 0.063612, 0.127581, 0.355881, 1.010222", \
         "0.041701, 0.064529, 0.127790, 0.355900, 1.010230", \
         "0.047284, 0.068548, 0.130137, 0.357278, 1.010275", \
         "0.066700, 0.084581, 0.137746, 0.358146, 1.012287");
        }
        cell_fall ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.157684, 0.173740, 0.205600, 0.288696, 0.496896", \
         "0.167323, 0.183350, 0.215214, 0.298334, 0.506536", \
         "0.215960, 0.231901, 0.263703, 0.346898, 0.555142", \
         "0.370966, 0.388446, 0.422214, 0.506950, 0.715529", \
         "0.669707, 0.694203, 0.739198, 0.838127, 1.052622");
        }
        fall_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.037850, 0.049032, 0.075323, 0.162524, 0.424006", \
         "0.037859, 0.049007, 0.075297, 0.162513, 0.424002", \
         "0.037980, 0.049196, 0.075462, 0.162539, 0.424004", \
         "0.045036, 0.055749, 0.080306, 0.164421, 0.424267", \
         "0.070739, 0.083617, 0.109074, 0.186012, 0.432677");
        }
      }
    }
  }
}
