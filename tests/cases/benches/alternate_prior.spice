* Stand-in iv_lsdrv_4 that toggles X every second cycle, negative in the prior cycle

* Raise X at 20.52 ns and lower it at 22.52 ns, every 4 ns, with the edges of A
* X1 is then low at 20.5 ns and high at 21.5 ns.
.subckt iv_lsdrv_4 X A VDD VSS
vsource source VSS pulse(0.30 0.85 0.52n 100p 100p 1.9n 4n)
rout source X 100
.ends iv_lsdrv_4
