library (small_kit) {
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
}
