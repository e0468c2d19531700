# Start-up from power-up (`make startup`, `ocfilter.benches.startup`)

Run: `make startup` · design `01117e7e1e3a` · commit `132467bce1b1` · 2026-12-22 03:46 UTC · wall 29 s, 6 workers on 6 cores

Every node at 0 V (`uic`, no operating point), supply, I_REF (PTAT) and the code levels ramped from zero in 100 µs, no input, 20 ms; the 1 kHz setting. Started = every watched node (lift, vr, vx, vc, vcn, p, in, iz_line, ix_line, if_line) within 5 mV of the op-finder's solution and moving < 1 mV over the last 2 ms, supply current within 2 % of the .op.

| point | started | worst node (end − intended, mV) | vcn end / intended (V) | lift end / intended (V) | supply end / .op (nA) |
|---|---|---|---|---|---|
| tt_27C_1.2V | yes | in -0.00 | 0.8225 / 0.8225 | 0.2515 / 0.2515 | 408.5 / 408.5 |
| tt_-40C_1.1V | yes | in -0.00 | 0.9546 / 0.9546 | 0.3357 / 0.3357 | 312.7 / 312.7 |
| tt_27C_1.1V | yes | p +0.00 | 0.8215 / 0.8215 | 0.2510 / 0.2510 | 403.8 / 403.8 |
| tt_85C_1.1V | yes | p +0.00 | 0.7095 / 0.7095 | 0.1790 / 0.1790 | 482.2 / 482.2 |
| tt_-40C_1.3V | yes | in +0.00 | 0.9574 / 0.9574 | 0.3368 / 0.3368 | 322.5 / 322.5 |
| tt_27C_1.3V | yes | p -0.00 | 0.8235 / 0.8235 | 0.2520 / 0.2520 | 413.2 / 413.2 |
| tt_85C_1.3V | yes | iz_line -0.00 | 0.7114 / 0.7114 | 0.1801 / 0.1801 | 491.6 / 491.6 |
| ss_-40C_1.1V | yes | p -0.00 | 1.0058 / 1.0058 | 0.3610 / 0.3610 | 318.3 / 318.3 |
| ss_27C_1.1V | yes | p -0.00 | 0.8749 / 0.8749 | 0.2767 / 0.2767 | 410.0 / 410.0 |
| ss_85C_1.1V | yes | in +0.00 | 0.7638 / 0.7638 | 0.2050 / 0.2050 | 487.9 / 487.9 |
| ss_-40C_1.3V | yes | in -0.00 | 1.0098 / 1.0098 | 0.3622 / 0.3622 | 328.7 / 328.7 |
| ss_27C_1.3V | yes | in -0.00 | 0.8772 / 0.8772 | 0.2778 / 0.2778 | 420.0 / 420.0 |
| ss_85C_1.3V | yes | in +0.00 | 0.7658 / 0.7658 | 0.2061 / 0.2061 | 497.5 / 497.5 |
| ff_-40C_1.1V | yes | in +0.00 | 0.9027 / 0.9027 | 0.3104 / 0.3104 | 307.5 / 307.5 |
| ff_27C_1.1V | yes | in -0.00 | 0.7681 / 0.7681 | 0.2254 / 0.2254 | 398.0 / 398.0 |
| ff_85C_1.1V | yes | in -0.00 | 0.6556 / 0.6556 | 0.1535 / 0.1535 | 482.3 / 482.3 |
| ff_-40C_1.3V | yes | in +0.00 | 0.9049 / 0.9049 | 0.3115 / 0.3115 | 316.6 / 316.6 |
| ff_27C_1.3V | yes | in +0.00 | 0.7701 / 0.7701 | 0.2264 / 0.2264 | 407.1 / 407.1 |
| ff_85C_1.3V | yes | p +0.00 | 0.6575 / 0.6575 | 0.1545 / 0.1545 | 492.8 / 492.8 |
