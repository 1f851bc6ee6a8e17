library (small_egal) {
  capacitive_load_unit (1,pf);
  cell (egal_buf) {
    pin (A) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00105;
    }
  }
}
