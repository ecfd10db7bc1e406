# iv_lsdrv_4 cell description

set cell(name) iv_lsdrv_4
set cell(library) ivlane_ls
set cell(inputs) {A}
set cell(outputs) {X}
set cell(functions) {X A}
set cell(arcs) {
    {related A output X sense positive_unate}
}

# Grid in ns and pF, loads from below a routed lane (0.09 pF) to 6 pF
#
# Slews stop at 0.33 ns, the largest input slew at which X stays at its clamp level. A slower
# edge on A keeps the boost on past the clamp, and X dips to 0.04 V at tt and 0.03 V at ss
# (input ramp of 7.6 ns, 0.4 pF) and takes about 1 us to climb back on the bias current.
set cell(slews) {0.0186 0.05 0.0966 0.2 0.3294}
set cell(loads) {0.02 0.09 0.4 1.6 6.0}

# Settling time after each input edge, in ns and in ns per pF of load
#
# The clamps bring X to its resting level on the bias current of MU12 or MD12 alone, so the
# last 1% of the swing takes up to 40 ns plus 220 ns per pF (falling, slow_1p08V_125C).
set cell(settle_base) 60.0
set cell(settle) 250.0
