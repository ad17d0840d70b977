library (kitcompare_case) {
  comment : "Small kit Liberty for the kit comparison tests: 2 x 2 tables, 0.01 and 0.1 ns, 0.001 and 0.01 pF";
  cell (case_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.10, 0.20", "0.30, 0.40");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.10", "0.15, 0.20");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.10, 0.20", "0.30, 0.40");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.10", "0.15, 0.20");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (case_xor2_1) {
    /* The default arcs are copies of the when "B" arcs, as in the kit; cell_rise when "!B" is the larger at the first point only. */
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.25, 0.20", "0.30, 0.40");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.10, 0.20", "0.30, 0.40");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.20, 0.30", "0.40, 0.50");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.20, 0.30", "0.40, 0.50");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.20, 0.30", "0.40, 0.50");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.20, 0.30", "0.40, 0.50");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
