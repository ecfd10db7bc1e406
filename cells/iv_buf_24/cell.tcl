# iv_buf_24 cell description

set cell(name) iv_buf_24
set cell(library) ivlane
set cell(pins) {
    A input
    X output
}
set cell(function) {X A}
set cell(arcs) {
    {A X positive_unate}
}
