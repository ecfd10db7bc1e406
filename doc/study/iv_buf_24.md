# iv_buf_24 beside sg13g2_buf_16

iv_buf_24 is a two-stage buffer (X = A) sized at 1.5 times the kit's sg13g2_buf_16. Its output stage
has 17.82 um of NMOS and 26.84 um of PMOS, where sg13g2_buf_16 has 11.84 um and 17.92 um. iv_buf_24
is 16.32 um by 3.78 um (61.69 um2), and sg13g2_buf_16 is 12 um by 3.78 um (45.36 um2).

## Test bench

Both cells are simulated in one ngspice run at the typical corner (mos_tt, 1.2 V, 25 C). A single
ideal source, a square wave with 100 ps edges, drives each cell through its own sg13g2_inv_4, so
both cells see a real driver. Each cell has its own supply, and its energy holds only its own
current. The loads are simulated one after the other, 1 pF at 500 MHz and 4.8 pF at 100 MHz. The
rate must let X come within 1% of both rails in every cycle, because a partial swing shortens the
delay and lowers the energy. The script stops if it does not, which at 500 MHz is the case for
4.8 pF.

A rise delay is taken from A rising through 50% of VDD to X rising through 50%, and a fall delay
likewise from the falling edges. Energy per cycle is VDD times the cell's supply current, integrated
over the 3rd and 4th cycles and halved. The internal energy is that less CL x VDD^2. Leakage is VDD
times the supply current at the DC operating point with A held low or high.

## Results

| figure | iv_buf_24 | sg13g2_buf_16 |
|---|---:|---:|
| rise delay, 1 pF (ps) | 180.3 | 229.7 |
| fall delay, 1 pF (ps) | 161.6 | 201.7 |
| rise delay, 4.8 pF (ps) | 617.8 | 883.5 |
| fall delay, 4.8 pF (ps) | 505.2 | 722.1 |
| energy per cycle, 1 pF (pJ) | 1.664 | 1.571 |
| internal energy per cycle, 1 pF (pJ) | 0.224 | 0.131 |
| energy per cycle, 4.8 pF (pJ) | 7.139 | 7.043 |
| internal energy per cycle, 4.8 pF (pJ) | 0.227 | 0.131 |
| leakage, A low (nW) | 2.21 | 1.52 |
| leakage, A high (nW) | 1.38 | 0.97 |
| leakage, mean (nW) | 1.79 | 1.24 |

Note that iv_buf_24 is simulated from the netlist that sign-off extracts
(build/extracted/iv_buf_24.spice), which includes wiring capacitance. sg13g2_buf_16 is simulated
from the kit's schematic netlist, which has none, so its figures leave out the load of its own
wiring.

These figures were made by `tclsh study/iv_buf_24.tcl` at commit 4f8e284 on Sat Dec 19 19:30:44 UTC
2026. You can run the same command from the project root once `make extract` has written the
extracted netlist. The deck and the ngspice log are left in build/study/iv_buf_24.
