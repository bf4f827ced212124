library (garbled) {
  cell (ub_dlystage_1) {
    pin (Y) {
      timing () {
