# Supply power breakdown

Written by `make power-breakdown` (maysram16/power_breakdown.py) on the column as drawn before its periphery was redrawn; a checkout of d248268 followed by `make power-breakdown` writes it again.

The power bench was run on 2026-12-25 at commit d248268, at tt (1.8 V, 27 C), with an ammeter on every group's VDD terminals. The column is the extracted layout and the decoder is its schematic. Each group's current from VDD is integrated over the bench's own window of 50 to 250 ns, which holds 10 cycles of 20 ns.

The switched capacitance is E/VDD^2 a cycle, for all 16 columns together.

| Block | Group | Power (uW) | Share (%) | Switched capacitance a cycle (fF) |
|---|---|---|---|---|
| column | sense amplifier, isolation pair and its precharge | 62.94 | 18.8 | 388.5 |
| column | bitline precharge and equaliser | 51.24 | 15.3 | 316.3 |
| column | SAEN chain and tail delay | 46.83 | 14.0 | 289.1 |
| column | isolation gate, ISO_B = RISO_B or SAEN | 26.56 | 7.9 | 163.9 |
| column | output latch and Q buffer | 37.08 | 11.1 | 228.9 |
| column | write driver | 11.72 | 3.5 | 72.4 |
| column | bitcells and their rows | 7.55 | 2.3 | 46.6 |
| column | dummy row load | -0.03 | -0.0 | -0.2 |
| column | VDD to VSS wiring | 0.00 | 0.0 | 0.0 |
| column | floating metal | -0.01 | -0.0 | -0.0 |
| decoder | decoder rows | 8.87 | 2.6 | 54.8 |
| decoder | PRE_B line driver | 38.75 | 11.6 | 239.2 |
| decoder | WLEN and RDEN line drivers, RDEN load | 15.50 | 4.6 | 95.7 |
| decoder | dummy row driver | 7.16 | 2.1 | 44.2 |
| decoder | RISO_B and WEN line drivers | 12.40 | 3.7 | 76.5 |
| decoder | predecode line drivers | 2.33 | 0.7 | 14.4 |
| decoder | data line drivers | 6.54 | 1.9 | 40.4 |
| sum | | 335.44 | 100.0 | 2070.6 |

The sum of the groups is checked against the bench's own figure:

- sum of groups 335.44 uW, bench power_uw 335.44 uW in the same run, difference -0.000 % (at most 2 %): pass
- signoff's own run of the bench gave 335.44 uW, difference +0.000 % (at most 2 %): pass
