/* reader.lib  Hand-made Liberty for the reader and the model delays */
library (reader) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (uv_c2r_1) {
    area : 16.3296;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          index_1 ("0.0165, 0.033, 0.066");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.100, 0.110, 0.120, 0.130, 0.140", \
            "0.200, 0.210, 0.220, 0.230, 0.240", \
            "0.300, 0.310, 0.320, 0.330, 0.340" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0165, 0.033, 0.066");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.101, 0.111, 0.121, 0.131, 0.141", "0.201, 0.211, 0.221, 0.231, 0.241", \
                  "0.301, 0.311, 0.321, 0.331, 0.341");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x5) {
          index_1 ("0.0165, 0.033, 0.066");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.5, 0.5, 0.5, 0.5, 0.5", "0.6, 0.6, 0.6, 0.6, 0.6", "0.7, 0.7, 0.7, 0.7, 0.7");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "A&B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          index_1 ("0.0165, 0.033, 0.066");
          index_2 ("0.0025, 0.005, 0.01, 0.02, 0.04");
          values ("0.4, 0.4, 0.4, 0.4, 0.4", "0.4, 0.4, 0.4, 0.4, 0.4", "0.4, 0.4, 0.4, 0.4, 0.4");
        }
      }
    }
  }
}
