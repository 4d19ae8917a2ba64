/* Written by char/char.tcl from ngspice runs on the netlists of signoff extract; do not edit. */
library (hv_ss_3p00V_125C) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_voltage : 3.0;
  nom_temperature : 125.0;
  operating_conditions (ss_3p00V_125C) {
    process : 1.0;
    voltage : 3.0;
    temperature : 125.0;
  }
  default_operating_conditions : ss_3p00V_125C;
  voltage_map (VDD, 3.0);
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
    cell_leakage_power : 59.527;
    leakage_power () {
      when : "!A";
      value : 21.702;
    }
    leakage_power () {
      when : "A";
      value : 97.353;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0042856;
      max_transition : 1.2;
      rise_capacitance : 0.0042854;
      fall_capacitance : 0.0042858;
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
            "0.042644, 0.071555, 0.15454, 0.33885, 0.71338", \
            "0.054573, 0.082852, 0.16612, 0.35088, 0.72566", \
            "0.080178, 0.11881, 0.20442, 0.38846, 0.76308", \
            "0.12244, 0.1787, 0.29914, 0.49491, 0.86682", \
            "0.1838, 0.26466, 0.43287, 0.70008, 1.1034" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
          values ( \
            "0.038209, 0.077522, 0.19559, 0.46137, 1.0029", \
            "0.041643, 0.077409, 0.19558, 0.46138, 1.0029", \
            "0.065249, 0.098507, 0.19984, 0.46138, 1.0029", \
            "0.10903, 0.15418, 0.25972, 0.48252, 1.0029", \
            "0.18371, 0.24729, 0.38201, 0.61713, 1.0667" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
          values ( \
            "0.038273, 0.062434, 0.13195, 0.28644, 0.6004", \
            "0.049731, 0.073447, 0.14314, 0.29792, 0.61206", \
            "0.069151, 0.10485, 0.17985, 0.33381, 0.6476", \
            "0.092972, 0.14707, 0.26018, 0.43566, 0.74641", \
            "0.11355, 0.19196, 0.3543, 0.60573, 0.97252" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
          values ( \
            "0.029224, 0.06013, 0.15297, 0.36203, 0.78793", \
            "0.033214, 0.06055, 0.15295, 0.36202, 0.78794", \
            "0.058332, 0.08559, 0.16018, 0.36202, 0.78793", \
            "0.10528, 0.14565, 0.2314, 0.39458, 0.78887", \
            "0.18353, 0.2445, 0.3648, 0.55536, 0.88314" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
          values ( \
            "0.029928, 0.031054, 0.031959, 0.032337, 0.032493", \
            "0.029449, 0.030144, 0.031234, 0.031932, 0.032275", \
            "0.033642, 0.032711, 0.032094, 0.032127, 0.032304", \
            "0.049783, 0.046652, 0.041969, 0.038059, 0.035608", \
            "0.088741, 0.083349, 0.073358, 0.062083, 0.05206" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.002, 0.006, 0.018, 0.045, 0.1");
          values ( \
            "-0.0068426, -0.0058527, -0.0050628, -0.004721, -0.0045786", \
            "-0.0073171, -0.0065973, -0.0056145, -0.0050166, -0.0047289", \
            "-0.0032111, -0.0039805, -0.0044763, -0.0045356, -0.0045077", \
            "0.013169, 0.010298, 0.0058357, 0.002039, -0.00055128", \
            "0.052519, 0.047745, 0.038352, 0.027276, 0.017293" \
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
    cell_leakage_power : 177.72;
    leakage_power () {
      when : "!A";
      value : 215.0;
    }
    leakage_power () {
      when : "A";
      value : 140.43;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0044686;
      max_transition : 1.2;
      rise_capacitance : 0.0044684;
      fall_capacitance : 0.0044688;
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
            "0.12641, 0.15945, 0.24494, 0.43005, 0.80493", \
            "0.13728, 0.17024, 0.25569, 0.44085, 0.81576", \
            "0.17341, 0.20591, 0.29085, 0.476, 0.85105", \
            "0.23352, 0.2689, 0.35493, 0.53986, 0.91465", \
            "0.30377, 0.34395, 0.43455, 0.61979, 0.99466" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.004, 0.012, 0.036, 0.09, 0.2");
          values ( \
            "0.043995, 0.079993, 0.19382, 0.45835, 0.99978", \
            "0.044073, 0.080068, 0.19381, 0.45836, 0.99978", \
            "0.04538, 0.080921, 0.19401, 0.45837, 0.99978", \
            "0.054897, 0.089434, 0.1979, 0.45931, 0.9998", \
            "0.069239, 0.1049, 0.20794, 0.46336, 1.0016" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.004, 0.012, 0.036, 0.09, 0.2");
          values ( \
            "0.13813, 0.17023, 0.24617, 0.40233, 0.71664", \
            "0.14927, 0.18129, 0.25721, 0.4134, 0.72773", \
            "0.18779, 0.2194, 0.29509, 0.45129, 0.76568", \
            "0.26203, 0.29616, 0.37392, 0.53067, 0.84472", \
            "0.36891, 0.40744, 0.49036, 0.64817, 0.96282" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.004, 0.012, 0.036, 0.09, 0.2");
          values ( \
            "0.042559, 0.071811, 0.15836, 0.36275, 0.78757", \
            "0.042583, 0.071809, 0.15836, 0.36274, 0.78758", \
            "0.043521, 0.072615, 0.1587, 0.3628, 0.78758", \
            "0.052825, 0.081568, 0.16434, 0.36473, 0.7877", \
            "0.067711, 0.097678, 0.1763, 0.3702, 0.79055" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.004, 0.012, 0.036, 0.09, 0.2");
          values ( \
            "0.047325, 0.048349, 0.050444, 0.051756, 0.052357", \
            "0.046453, 0.047351, 0.049392, 0.050771, 0.051422", \
            "0.050139, 0.050007, 0.05121, 0.052632, 0.05349", \
            "0.069491, 0.067378, 0.066218, 0.066549, 0.06723", \
            "0.11698, 0.11229, 0.10778, 0.10552, 0.10494" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.06, 0.18, 0.5, 1.2");
          index_2 ("0.004, 0.012, 0.036, 0.09, 0.2");
          values ( \
            "0.091425, 0.091757, 0.093061, 0.093944, 0.094367", \
            "0.090352, 0.090574, 0.091855, 0.092788, 0.093243", \
            "0.093574, 0.092993, 0.093688, 0.094657, 0.095241", \
            "0.11265, 0.11009, 0.10854, 0.10847, 0.10877", \
            "0.15943, 0.15432, 0.14937, 0.14678, 0.14583" \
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
    cell_leakage_power : 0.0;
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
    cell_leakage_power : 0.0;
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
