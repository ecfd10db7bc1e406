library (garbled) {
  area : 1;
}
