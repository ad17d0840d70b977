library (kitcompare_garbled) {
  cell (case_inv_1) {
    pin (Y) {
      timing () {
        related_pin : "A"
