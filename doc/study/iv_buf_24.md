# iv_buf_24 beside sg13g2_buf_16

iv_buf_24 is a two-stage buffer (X = A) sized at 1.5 times the kit's sg13g2_buf_16. Its output stage
has 17.82 um of NMOS and 26.84 um of PMOS, where sg13g2_buf_16 has 11.84 um and 17.92 um. iv_buf_24
is 16.32 um by 3.78 um (61.69 um2), and sg13g2_buf_16 is 12 um by 3.78 um (45.36 um2).

The widths are read from the schematics (the cell's CDL netlist and the kit's SPICE netlist of
sg13g2_stdcell), because the width of the output stage is a property of the design. An rc-extracted
netlist splits X into sub-nodes, so its transistors can't be picked by the net they drive.

## Test bench

Both cells are simulated in one ngspice run at the typical corner (mos_tt, 1.2 V, 25 C). Every cell
in the deck is the netlist that sign-off extracts with rc parasitics from its layout, so each figure
includes the resistance and capacitance of the cell's own wiring. A single ideal source, a square
wave with 100 ps edges, drives each cell through its own sg13g2_inv_4, which is extracted from the
kit's layout as well. Each cell has its own supply, and its energy holds only its own current. The
loads are simulated one after the other, 1 pF at 500 MHz and 4.8 pF at 100 MHz. The rate must let X
come within 1% of both rails in every cycle, because a partial swing shortens the delay and lowers
the energy. The script stops if it does not, which at 500 MHz is the case for 4.8 pF.

A rise delay is taken from A rising through 50% of VDD to X rising through 50%, and a fall delay
likewise from the falling edges. Energy per cycle is VDD times the cell's supply current, integrated
over the 3rd and 4th cycles and halved. The internal energy is that less CL x VDD^2. Leakage is VDD
times the supply current at the DC operating point with A held low or high.

## Results

| figure | iv_buf_24 | sg13g2_buf_16 |
|---|---:|---:|
| rise delay, 1 pF (ps) | 184.4 | 234.6 |
| fall delay, 1 pF (ps) | 166.0 | 205.8 |
| rise delay, 4.8 pF (ps) | 628.8 | 896.7 |
| fall delay, 4.8 pF (ps) | 517.8 | 736.7 |
| energy per cycle, 1 pF (pJ) | 1.663 | 1.577 |
| internal energy per cycle, 1 pF (pJ) | 0.223 | 0.137 |
| energy per cycle, 4.8 pF (pJ) | 7.138 | 7.049 |
| internal energy per cycle, 4.8 pF (pJ) | 0.226 | 0.137 |
| leakage, A low (nW) | 2.21 | 1.48 |
| leakage, A high (nW) | 1.38 | 0.92 |
| leakage, mean (nW) | 1.79 | 1.20 |

These figures were made by `tclsh study/iv_buf_24.tcl` at commit fe312b1 on Sat Dec 19 21:09:41 UTC
2026. You can repeat them with `make study`, which first extracts the three netlists (iv_buf_24 with
`make extract`, the kit cells with `signoff extract signoff/kit.toml sg13g2_buf_16 sg13g2_inv_4`)
and then runs the same command from the project root. The deck and the ngspice log are left in
build/study/iv_buf_24.
