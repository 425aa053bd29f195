# Supply power breakdown

Written by `make power-breakdown` (maysram16/power_breakdown.py); rerun it rather than edit this file.

The power bench was run on 2026-12-25 at commit 0c88a17 with uncommitted changes, at tt (1.8 V, 27 C), with an ammeter on every group's VDD terminals. The deck was taken from the earlier signoff run in /tmp/ci-check/build/signoff/maysram16/spec/power/tt. The column is the extracted layout and the decoder is its schematic. Each group's current from VDD is integrated over the bench's own window of 50 to 250 ns, which holds 10 cycles of 20 ns.

The switched capacitance is E/VDD^2 a cycle, for all 16 columns together.

| Block | Group | Power (uW) | Share (%) | Switched capacitance a cycle (fF) |
|---|---|---|---|---|
| column | sense amplifier, isolation pair and its precharge | 29.89 | 12.8 | 184.5 |
| column | bitline precharge and equaliser | 43.33 | 18.6 | 267.5 |
| column | SAEN chain and tail delay | 32.02 | 13.7 | 197.6 |
| column | isolation gate, ISO_B = RISO_B or SAEN | 16.95 | 7.3 | 104.6 |
| column | output latch and Q buffer | 28.06 | 12.0 | 173.2 |
| column | write driver | 6.83 | 2.9 | 42.2 |
| column | bitcells and their rows | 6.43 | 2.8 | 39.7 |
| column | dummy row load | -0.01 | -0.0 | -0.0 |
| column | VDD to VSS wiring | -0.00 | -0.0 | -0.0 |
| column | floating metal | -0.00 | -0.0 | -0.0 |
| decoder | decoder rows | 9.03 | 3.9 | 55.8 |
| decoder | PRE_B line driver | 21.01 | 9.0 | 129.7 |
| decoder | WLEN and RDEN line drivers, RDEN load | 13.96 | 6.0 | 86.2 |
| decoder | dummy row driver | 7.28 | 3.1 | 45.0 |
| decoder | RISO_B and WEN line drivers | 9.88 | 4.2 | 61.0 |
| decoder | predecode line drivers | 2.42 | 1.0 | 14.9 |
| decoder | data line drivers | 6.04 | 2.6 | 37.3 |
| sum | | 233.12 | 100.0 | 1439.0 |

The sum of the groups is checked against the bench's own figure:

- sum of groups 233.12 uW, bench power_uw 233.12 uW in the same run, difference -0.000 % (at most 2 %): pass
- signoff's own run of the bench gave 234.52 uW, difference -0.594 % (at most 2 %): pass
