/* padl_fa_1 pins, for the ripple cases of the pair check */
library (padl_fa_1_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (padl_fa_1) {
    pin (A) {
      direction : "input";
    }
    pin (A_N) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (B_N) {
      direction : "input";
    }
    pin (CI) {
      direction : "input";
    }
    pin (CI_N) {
      direction : "input";
    }
    pin (S) {
      direction : "output";
      function : "A ^ B ^ CI";
    }
    pin (S_N) {
      direction : "output";
      function : "!(A ^ B ^ CI)";
    }
    pin (CO) {
      direction : "output";
      function : "(A & B) | (CI & (A ^ B))";
    }
    pin (CO_N) {
      direction : "output";
      function : "!((A & B) | (CI & (A ^ B)))";
    }
  }
}
