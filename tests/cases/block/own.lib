library (own_typ) {
  cell (iv_buf_24) {
    area : 61;
  }
}
