library (hv_tt_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25.0;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.18");
    index_2 ("0.002, 0.006, 0.018");
  }
  cell (quiet_cell) {
    pin (CO) {
      direction : output;
      function : "(A&B)|(CI&(A|B))";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.06, 0.18");
          index_2 ("0.002, 0.006, 0.018");
          values ("0.411, 0.412, 0.413", "0.421, 0.422, 0.423", "0.431, 0.432, 0.433");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        when : "A&!B";
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.06, 0.18");
          index_2 ("0.002, 0.006, 0.018");
          values ("0.311, 0.312, 0.313", "0.321, 0.322, 0.323", "0.331, 0.332, 0.333");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        when : "!A&B";
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.06, 0.18");
          index_2 ("0.002, 0.006, 0.018");
          values ("0.711, 0.712, 0.713", "0.721, 0.722, 0.723", "0.731, 0.732, 0.733");
        }
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.06, 0.18");
          index_2 ("0.002, 0.006, 0.018");
          values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123", "0.131, 0.132, 0.133");
        }
      }
    }
  }
}
