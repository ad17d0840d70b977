library (shared_rail_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.005, 0.015");
  }
  cell (padl_xor2_1) {
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A_N";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.005, 0.015");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.005, 0.015");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.005, 0.015");
          values ( \
            "0.060, 0.070, 0.090", \
            "0.080, 0.100, 0.120", \
            "0.100, 0.120, 0.150" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.005, 0.015");
          values ( \
            "0.055, 0.065, 0.080", \
            "0.075, 0.095, 0.105", \
            "0.095, 0.110, 0.135" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.005, 0.015");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.005, 0.015");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5");
        }
      }
    }
  }
}
