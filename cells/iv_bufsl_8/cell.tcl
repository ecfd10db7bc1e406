# iv_bufsl_8 cell description

set cell(name) iv_bufsl_8
set cell(library) ivlane
set cell(inputs) {A SLEEP}
set cell(outputs) {X}
set cell(functions) {X {A&!SLEEP}}
set cell(arcs) {
    {related A output X sense positive_unate when {SLEEP 0}}
    {related SLEEP output X sense negative_unate when {A 1}}
}

# Grid in ns and pF, the kit's sg13g2_buf_8 slews and loads from 1 fF to 2.4 pF
set cell(slews) {0.0186 0.0966 0.3294 1.263 2.5074}
set cell(loads) {0.001 0.1872 0.5184 1.44 2.4}

# Settling time after each input edge, in ns and in ns per pF of load
#
# Waking up recharges vvdd and the drains of the header through its own channel before X can
# rise, so the SLEEP arc is followed longer than a plain buffer would need.
set cell(settle_base) 5.0
set cell(settle) 5.0
