# tc_clamp cell description

set cell(name) tc_clamp
set cell(library) tc_ls
set cell(inputs) {A}
set cell(outputs) {X}
set cell(functions) {X A}
set cell(arcs) {
    {related A output X sense positive_unate}
}

# Grid in ns and pF
set cell(slews) {0.05 0.5}
set cell(loads) {0.1 1.0}

# Ten time constants of the 3k pull-down per pF
set cell(settle) 30.0
