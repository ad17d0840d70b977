/* padl_ccs_1 pins, for the carry group cases of the pair check */
library (padl_ccs_1_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (padl_ccs_1) {
    pin (S) {
      direction : "input";
    }
    pin (S_N) {
      direction : "input";
    }
    pin (A0) {
      direction : "input";
    }
    pin (A0_N) {
      direction : "input";
    }
    pin (A1) {
      direction : "input";
    }
    pin (A1_N) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "(S & A1) | (!S & A0)";
    }
    pin (X_N) {
      direction : "output";
      function : "!((S & A1) | (!S & A0))";
    }
  }
}
