# tc_lsdrv_b cell description

set cell(name) tc_lsdrv_b
set cell(library) tc_ls
set cell(inputs) {A}
set cell(outputs) {X}
set cell(functions) {X A}
set cell(arcs) {
    {related A output X sense positive_unate}
}
set cell(slews) {0.05 0.5}
set cell(loads) {0.1 1.0}
