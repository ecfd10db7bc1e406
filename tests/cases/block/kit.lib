library (nokit_typ) {
  cell (nokit_dff_1) {
    area : 10;
  }
  cell ("nokit_buf_4") {
    area : 4;
  }
}
