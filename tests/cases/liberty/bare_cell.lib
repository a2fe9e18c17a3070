/*
 * Crash case: a bare cell group with no library around it. OpenSTA 3.1.0
 * dies on a signal reading it and prints nothing.
 */
cell ("sky130_fd_sc_hd__a21oi_2") {
  area : 10;
  pin ("A1") {
    direction : input;
  }
}
