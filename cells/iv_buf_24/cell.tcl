# iv_buf_24 cell description

set cell(name) iv_buf_24
set cell(library) ivlane
set cell(inputs) {A}
set cell(outputs) {X}
set cell(functions) {X A}
set cell(arcs) {
    {related A output X sense positive_unate}
}

# Grid in ns and pF, the kit's sg13g2_buf_16 loads scaled by 1.5
set cell(slews) {0.0186 0.0966 0.3294 1.263 2.5074}
set cell(loads) {0.001 0.5616 1.5552 4.32 7.2}

# Settling time in ns per pF of load between the two input edges
set cell(settle) 1.0
