/* wb_detff_1 alone, trimmed from the tt_025C_1v80 library that wanderbits.liberty wrote */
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

  cell ("wb_detff_1") {
    area : 35.164800;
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
      value : 0.010293;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.010403;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 0.015489;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 0.015534;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 0.012820;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 0.012930;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 0.018016;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 0.018061;
      when : "CLK&D&Q";
    }
    cell_leakage_power : 0.014194;
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.008276;
      rise_capacitance : 0.008279;
      fall_capacitance : 0.008274;
      max_transition : 0.400000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        rise_power ("power_inputs") {
          index_1("0.010000, 0.040000, 0.100000, 0.200000, 0.400000");
          values("0.057347, 0.056405, 0.055312, 0.053992, 0.052505");
        }
        fall_power ("power_inputs") {
          index_1("0.010000, 0.040000, 0.100000, 0.200000, 0.400000");
          values("0.082408, 0.081428, 0.080518, 0.079820, 0.079283");
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002236;
      rise_capacitance : 0.002229;
      fall_capacitance : 0.002244;
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        rise_power ("power_inputs") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          values("5.292864e-04, 6.074514e-05, -2.163078e-04, -9.068418e-06, 0.001398");
        }
        fall_power ("power_inputs") {
          index_1("0.010000, 0.040000, 0.150000, 0.500000, 1.500000");
          values("0.007645, 0.007412, 0.007357, 0.007683, 0.009134");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_template") {
          index_1("0.010000, 0.100000, 0.400000");
          index_2("0.010000, 0.150000, 1.500000");
          values("-0.113769, -0.064941, 0.301758", \
         "-0.149414, -0.101073, 0.244630", \
         "-0.202637, -0.155762, 0.160644");
        }
        fall_constraint ("constraint_template") {
          index_1("0.010000, 0.100000, 0.400000");
          index_2("0.010000, 0.150000, 1.500000");
          values("-0.124023, -0.062988, 0.442382", \
         "-0.159668, -0.098144, 0.374512", \
         "-0.210938, -0.149902, 0.291504");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_template") {
          index_1("0.010000, 0.100000, 0.400000");
          index_2("0.010000, 0.150000, 1.500000");
          values("0.384276, 0.344726, 0.766602", \
         "0.416504, 0.376953, 0.764648", \
         "0.504394, 0.461914, 0.779297");
        }
        fall_constraint ("constraint_template") {
          index_1("0.010000, 0.100000, 0.400000");
          index_2("0.010000, 0.150000, 1.500000");
          values("0.429200, 0.367676, 0.619141", \
         "0.461426, 0.399903, 0.625000", \
         "0.550782, 0.489258, 0.638183");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_falling";
        rise_constraint ("constraint_template") {
          index_1("0.010000, 0.100000, 0.400000");
          index_2("0.010000, 0.150000, 1.500000");
          values("-0.238769, -0.191894, 0.108398", \
         "-0.284668, -0.238769, 0.038574", \
         "-0.432130, -0.387696, -0.157714");
        }
        fall_constraint ("constraint_template") {
          index_1("0.010000, 0.100000, 0.400000");
          index_2("0.010000, 0.150000, 1.500000");
          values("-0.246582, -0.185058, 0.240723", \
         "-0.290526, -0.229005, 0.180664", \
         "-0.438476, -0.376464, 9.765600e-04");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_falling";
        rise_constraint ("constraint_template") {
          index_1("0.010000, 0.100000, 0.400000");
          index_2("0.010000, 0.150000, 1.500000");
          values("0.511719, 0.470703, 0.790038", \
         "0.549317, 0.508300, 0.810547", \
         "0.680664, 0.639648, 0.882324");
        }
        fall_constraint ("constraint_template") {
          index_1("0.010000, 0.100000, 0.400000");
          index_2("0.010000, 0.150000, 1.500000");
          values("0.558106, 0.496582, 0.648926", \
         "0.595215, 0.533691, 0.662109", \
         "0.726562, 0.665038, 0.736329");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.060000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "CLK";
        rise_power ("power_outputs") {
          index_1("0.010000, 0.040000, 0.100000, 0.200000, 0.400000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.079370, 0.079492, 0.079722, 0.079763, 0.079619", \
         "0.078409, 0.078532, 0.078762, 0.078801, 0.078661", \
         "0.077408, 0.077533, 0.077763, 0.077804, 0.077665", \
         "0.076411, 0.076534, 0.076763, 0.076816, 0.076675", \
         "0.075409, 0.075534, 0.075761, 0.075845, 0.075692");
        }
        fall_power ("power_outputs") {
          index_1("0.010000, 0.040000, 0.100000, 0.200000, 0.400000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.079051, 0.079182, 0.079437, 0.079739, 0.079549", \
         "0.078089, 0.078227, 0.078480, 0.078779, 0.078589", \
         "0.077089, 0.077222, 0.077471, 0.077774, 0.077586", \
         "0.076066, 0.076196, 0.076462, 0.076763, 0.076580", \
         "0.075041, 0.075171, 0.075429, 0.075746, 0.075581");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_rise ("delay_template") {
          index_1("0.010000, 0.040000, 0.100000, 0.200000, 0.400000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.206346, 0.220790, 0.253732, 0.359377, 0.634977", \
         "0.217493, 0.231943, 0.264874, 0.370518, 0.646033", \
         "0.237425, 0.251872, 0.284801, 0.390450, 0.666224", \
         "0.259638, 0.274084, 0.307028, 0.412688, 0.689408", \
         "0.282905, 0.297365, 0.330303, 0.435952, 0.714879");
        }
        rise_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.100000, 0.200000, 0.400000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.029768, 0.044502, 0.083924, 0.225500, 0.619575", \
         "0.029877, 0.044410, 0.083906, 0.225421, 0.619607", \
         "0.029863, 0.044404, 0.083893, 0.225636, 0.619479", \
         "0.029782, 0.044524, 0.083932, 0.226268, 0.619182", \
         "0.029746, 0.044535, 0.083925, 0.227235, 0.618888");
        }
        cell_fall ("delay_template") {
          index_1("0.010000, 0.040000, 0.100000, 0.200000, 0.400000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.219047, 0.230730, 0.253341, 0.310156, 0.445120", \
         "0.230203, 0.241854, 0.264480, 0.321292, 0.456312", \
         "0.250136, 0.261791, 0.284418, 0.341234, 0.476091", \
         "0.272285, 0.283965, 0.306575, 0.363396, 0.497804", \
         "0.295613, 0.307270, 0.329912, 0.386732, 0.520617");
        }
        fall_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.100000, 0.200000, 0.400000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.027236, 0.035123, 0.052869, 0.108387, 0.272603", \
         "0.027213, 0.035164, 0.052864, 0.108378, 0.272501", \
         "0.027223, 0.035169, 0.052870, 0.108375, 0.272778", \
         "0.027220, 0.035107, 0.052873, 0.108368, 0.273617", \
         "0.027203, 0.035044, 0.052873, 0.108351, 0.274426");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "falling_edge";
        cell_rise ("delay_template") {
          index_1("0.010000, 0.040000, 0.100000, 0.200000, 0.400000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.314279, 0.328728, 0.361648, 0.467301, 0.744395", \
         "0.326435, 0.340871, 0.373804, 0.479453, 0.756514", \
         "0.353695, 0.368142, 0.401057, 0.506715, 0.783689", \
         "0.400649, 0.415091, 0.448016, 0.553667, 0.830486", \
         "0.486822, 0.501261, 0.534191, 0.639843, 0.916680");
        }
        rise_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.100000, 0.200000, 0.400000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.029737, 0.044467, 0.083918, 0.226435, 0.619288", \
         "0.029724, 0.044448, 0.083883, 0.226403, 0.619314", \
         "0.029799, 0.044427, 0.083911, 0.226371, 0.619284", \
         "0.029814, 0.044375, 0.083864, 0.226277, 0.619389", \
         "0.029782, 0.044424, 0.083882, 0.226283, 0.619378");
        }
        cell_fall ("delay_template") {
          index_1("0.010000, 0.040000, 0.100000, 0.200000, 0.400000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.327083, 0.338739, 0.361394, 0.418214, 0.552499", \
         "0.339219, 0.350912, 0.373533, 0.430362, 0.564657", \
         "0.366503, 0.378149, 0.400807, 0.457622, 0.591949", \
         "0.413432, 0.425102, 0.447738, 0.504563, 0.638944", \
         "0.499589, 0.511269, 0.533895, 0.590721, 0.725096");
        }
        fall_transition ("delay_template") {
          index_1("0.010000, 0.040000, 0.100000, 0.200000, 0.400000");
          index_2("5.000000e-04, 0.002000, 0.006000, 0.020000, 0.060000");
          values("0.027229, 0.035086, 0.052899, 0.108406, 0.273861", \
         "0.027270, 0.035161, 0.052885, 0.108385, 0.273827", \
         "0.027243, 0.035136, 0.052859, 0.108396, 0.273780", \
         "0.027248, 0.035188, 0.052888, 0.108375, 0.273659", \
         "0.027268, 0.035176, 0.052886, 0.108381, 0.273671");
        }
      }
    }
  }
}
