# Start-up from power-up (`make startup`, `ocfilter.benches.startup`)

Run: `make startup` · design `6d9a9cd5be13` · commit `2804b7de0f15` · 2026-12-17 13:49 UTC

Every node at 0 V (`uic`, no operating point), supply, I_REF (PTAT) and the code levels ramped from zero in 100 µs, no input, 20 ms; the 1 kHz setting. Started = every watched node (lift, vr, vx, vc, vcn, p, in, iz_line, ix_line, if_line) within 5 mV of the op-finder's solution and moving < 1 mV over the last 2 ms, supply current within 2 % of the .op.

| point | started | worst node (end − intended, mV) | vcn end / intended (V) | lift end / intended (V) | supply end / .op (nA) |
|---|---|---|---|---|---|
| tt_27C_1.2V | yes | in -0.00 | 0.8150 / 0.8150 | 0.2237 / 0.2237 | 146.1 / 146.1 |
| tt_-40C_1.1V | yes | in -0.00 | 0.9486 / 0.9486 | 0.3132 / 0.3132 | 110.2 / 110.2 |
| tt_27C_1.1V | yes | in +0.00 | 0.8139 / 0.8139 | 0.2233 / 0.2233 | 144.5 / 144.5 |
| tt_85C_1.1V | yes | in +0.00 | 0.7006 / 0.7006 | 0.1472 / 0.1472 | 175.2 / 175.2 |
| tt_-40C_1.3V | yes | in -0.00 | 0.9513 / 0.9513 | 0.3141 / 0.3141 | 113.4 / 113.4 |
| tt_27C_1.3V | yes | in +0.00 | 0.8160 / 0.8160 | 0.2241 / 0.2241 | 147.7 / 147.7 |
| tt_85C_1.3V | yes | in -0.00 | 0.7025 / 0.7025 | 0.1480 / 0.1480 | 178.5 / 178.5 |
| ss_-40C_1.1V | yes | in -0.00 | 0.9999 / 0.9999 | 0.3366 / 0.3366 | 108.7 / 108.7 |
| ss_27C_1.1V | yes | in +0.00 | 0.8673 / 0.8673 | 0.2470 / 0.2470 | 142.9 / 142.9 |
| ss_85C_1.1V | yes | in +0.00 | 0.7549 / 0.7549 | 0.1710 / 0.1710 | 172.7 / 172.7 |
| ss_-40C_1.3V | yes | in -0.00 | 1.0037 / 1.0037 | 0.3376 / 0.3376 | 111.8 / 111.8 |
| ss_27C_1.3V | yes | in -0.00 | 0.8695 / 0.8695 | 0.2479 / 0.2479 | 146.1 / 146.1 |
| ss_85C_1.3V | yes | in -0.00 | 0.7568 / 0.7568 | 0.1718 / 0.1718 | 175.8 / 175.8 |
| ff_-40C_1.1V | yes | p -0.00 | 0.8967 / 0.8967 | 0.2899 / 0.2899 | 111.8 / 111.8 |
| ff_27C_1.1V | yes | in -0.00 | 0.7607 / 0.7607 | 0.1997 / 0.1997 | 146.2 / 146.2 |
| ff_85C_1.1V | yes | in -0.00 | 0.6468 / 0.6468 | 0.1237 / 0.1237 | 182.5 / 182.5 |
| ff_-40C_1.3V | yes | in +0.00 | 0.8989 / 0.8989 | 0.2907 / 0.2907 | 115.0 / 115.0 |
| ff_27C_1.3V | yes | in -0.00 | 0.7626 / 0.7626 | 0.2005 / 0.2005 | 149.4 / 149.5 |
| ff_85C_1.3V | yes | if_line +0.00 | 0.6487 / 0.6487 | 0.1245 / 0.1245 | 187.0 / 187.0 |
