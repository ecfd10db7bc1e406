# iv_lsrcv_1 cell description

set cell(name) iv_lsrcv_1
set cell(library) ivlane_ls
set cell(inputs) {A}
set cell(outputs) {X}
set cell(functions) {X A}
set cell(arcs) {
    {related A output X sense positive_unate}
}

# Grid in ns and pF, loads from a flip-flop input to 0.05 pF
#
# Slews reach 0.4 ns, past the 0.1 ns to 0.3 ns that the far end of a 1 mm Metal3 lane from
# iv_lsdrv_4 shows. Loads stop at 0.05 pF, the most into which X still swings fully at 500 MHz
# at every corner.
set cell(slews) {0.02 0.05 0.1 0.2 0.4}
set cell(loads) {0.002 0.005 0.012 0.025 0.05}

# Settling time after each input edge, in ns and in ns per pF of load
#
# The default window cuts X off 0.08 V short of VSS after the falling edge at slow_1p08V_125C
# (12 fF). A window of 0.8 ns plus 10 ns per pF settles there, and this one is about twice that.
set cell(settle_base) 1.5
set cell(settle) 50.0
