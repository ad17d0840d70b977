/* padl_bufinv_4 pins, for the drive cases of the pair check */
library (padl_bufinv_4_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (padl_bufinv_4) {
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
    pin (X_N) {
      direction : "output";
      function : "!A";
    }
  }
}
