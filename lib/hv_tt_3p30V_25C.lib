/* Written by char/char.tcl from ngspice runs on the netlists of signoff extract; do not edit. */
library (hv_tt_3p30V_25C) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_voltage : 3.3;
  nom_temperature : 25.0;
  operating_conditions (tt_3p30V_25C) {
    process : 1.0;
    voltage : 3.3;
    temperature : 25.0;
  }
  default_operating_conditions : tt_3p30V_25C;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0.0);
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  default_max_transition : 1.2;
  default_fanout_load : 1.0;
  default_cell_leakage_power : 0.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
    index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
    index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
  }
  cell (hv_inv_1) {
    area : 7.2576;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 0.52472;
    leakage_power () {
      when : "!A";
      value : 0.31503;
    }
    leakage_power () {
      when : "A";
      value : 0.73441;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0044721;
      max_transition : 1.2;
      rise_capacitance : 0.0044719;
      fall_capacitance : 0.0044723;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      max_transition : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
          values ( \
            "0.029253, 0.047956, 0.10157, 0.22014, 0.46073", \
            "0.041516, 0.060585, 0.11371, 0.23239, 0.47315", \
            "0.06519, 0.093512, 0.15483, 0.27179, 0.51165", \
            "0.10848, 0.15116, 0.23992, 0.38327, 0.62062", \
            "0.17789, 0.24029, 0.36792, 0.56489, 0.8626" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
          values ( \
            "0.023979, 0.048945, 0.12383, 0.29246, 0.63601", \
            "0.030855, 0.051244, 0.12383, 0.29246, 0.63602", \
            "0.050951, 0.075149, 0.13563, 0.29262, 0.63601", \
            "0.090657, 0.12395, 0.19811, 0.33462, 0.64285", \
            "0.15685, 0.20695, 0.30705, 0.47176, 0.74969" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
          values ( \
            "0.027605, 0.044585, 0.093491, 0.20188, 0.42197", \
            "0.03604, 0.054635, 0.10312, 0.2115, 0.43164", \
            "0.04606, 0.074482, 0.13528, 0.24282, 0.46193", \
            "0.052601, 0.09517, 0.18455, 0.32687, 0.54897", \
            "0.042908, 0.1041, 0.23151, 0.43006, 0.72584" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
          values ( \
            "0.01967, 0.040878, 0.10443, 0.24768, 0.53951", \
            "0.027917, 0.044114, 0.10444, 0.24768, 0.53951", \
            "0.049271, 0.07102, 0.12128, 0.24936, 0.53951", \
            "0.09258, 0.12518, 0.19251, 0.30699, 0.55528", \
            "0.16571, 0.21623, 0.31356, 0.46233, 0.69786" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
          values ( \
            "0.036432, 0.037922, 0.039432, 0.040181, 0.040514", \
            "0.037874, 0.037917, 0.038751, 0.039658, 0.040196", \
            "0.049675, 0.047179, 0.044068, 0.042213, 0.041407", \
            "0.087097, 0.081623, 0.07209, 0.062076, 0.053996", \
            "0.17315, 0.16497, 0.14809, 0.12619, 0.10324" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
          values ( \
            "-0.010016, -0.0087056, -0.0074867, -0.0069069, -0.0066609", \
            "-0.0086252, -0.0084236, -0.0077096, -0.0071047, -0.0067737", \
            "0.002939, 0.00060004, -0.0022419, -0.0040846, -0.0051342", \
            "0.040451, 0.035233, 0.025782, 0.015948, 0.0080253", \
            "0.12672, 0.11904, 0.10269, 0.080585, 0.057602" \
          );
        }
      }
    }
  }
  cell (hv_buf_2) {
    area : 16.9344;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 1.5674;
    leakage_power () {
      when : "!A";
      value : 1.7824;
    }
    leakage_power () {
      when : "A";
      value : 1.3523;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0046552;
      max_transition : 1.2;
      rise_capacitance : 0.004655;
      fall_capacitance : 0.0046554;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2;
      max_transition : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.004, 0.012, 0.036, 0.09, 0.2");
          values ( \
            "0.089331, 0.11054, 0.16544, 0.28439, 0.52518", \
            "0.099241, 0.12033, 0.17512, 0.29411, 0.53495", \
            "0.12743, 0.14885, 0.20326, 0.3219, 0.56273", \
            "0.16481, 0.18856, 0.24415, 0.36237, 0.60292", \
            "0.19811, 0.22565, 0.28609, 0.40592, 0.647" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.004, 0.012, 0.036, 0.09, 0.2");
          values ( \
            "0.029003, 0.051552, 0.1233, 0.29104, 0.63458", \
            "0.029205, 0.051583, 0.12332, 0.29105, 0.63457", \
            "0.032077, 0.053913, 0.12399, 0.29107, 0.63457", \
            "0.039963, 0.06172, 0.12812, 0.29259, 0.6351", \
            "0.052426, 0.075383, 0.13962, 0.29914, 0.63866" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.004, 0.012, 0.036, 0.09, 0.2");
          values ( \
            "0.091803, 0.11356, 0.16577, 0.27474, 0.49491", \
            "0.10421, 0.12584, 0.178, 0.28701, 0.50722", \
            "0.14236, 0.16427, 0.21622, 0.32498, 0.5451", \
            "0.2116, 0.23569, 0.2899, 0.39885, 0.6186", \
            "0.31789, 0.34574, 0.40588, 0.51748, 0.73738" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.004, 0.012, 0.036, 0.09, 0.2");
          values ( \
            "0.028354, 0.04787, 0.10693, 0.2474, 0.53877", \
            "0.028267, 0.047963, 0.10695, 0.24741, 0.53877", \
            "0.03134, 0.050408, 0.10782, 0.24753, 0.53877", \
            "0.039721, 0.059237, 0.11379, 0.24977, 0.53933", \
            "0.053556, 0.074775, 0.12838, 0.25786, 0.54279" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.004, 0.012, 0.036, 0.09, 0.2");
          values ( \
            "0.058921, 0.059403, 0.061714, 0.063447, 0.064448", \
            "0.059014, 0.059217, 0.061249, 0.063201, 0.064262", \
            "0.072292, 0.070461, 0.07017, 0.071361, 0.072476", \
            "0.11805, 0.11317, 0.10869, 0.10692, 0.10686", \
            "0.22331, 0.21384, 0.20384, 0.19672, 0.1931" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.004, 0.012, 0.036, 0.09, 0.2");
          values ( \
            "0.11452, 0.1145, 0.11574, 0.11666, 0.11711", \
            "0.11413, 0.11384, 0.11502, 0.11609, 0.11665", \
            "0.12727, 0.12506, 0.12428, 0.12472, 0.1252", \
            "0.17291, 0.16748, 0.16254, 0.16029, 0.15961", \
            "0.27788, 0.26824, 0.25726, 0.24967, 0.24557" \
          );
        }
      }
    }
  }
  cell (hv_tiehi) {
    area : 7.2576;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 5.7246e-06;
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (hv_tielo) {
    area : 7.2576;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 8.0782e-05;
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (hv_tap) {
    area : 7.2576;
    dont_use : true;
    dont_touch : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (hv_fill_1) {
    area : 2.4192;
    dont_use : true;
    dont_touch : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (hv_fill_2) {
    area : 4.8384;
    dont_use : true;
    dont_touch : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
