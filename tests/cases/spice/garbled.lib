library (naplait_garbled) {
  time_unit : "1ns";
  cell (npl_xor2_1) {
    area : 6.8;
    pin (A) {
      direction : input;
      capacitance 0.004;
    }
  }
}
