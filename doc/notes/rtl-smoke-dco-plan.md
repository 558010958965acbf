# Controller testbench: loop model on the new DCO plan

Seen: after the DCO redesign and the band-step table generated from it at tt,
the smoke test's first handover reached 3.009 ns of phase error against the
3 ns limit, and its learned step scale was 1.172 against 1.268 in the model.

Cause: `tests/rtl/loop_model.sv` still modelled the old DCO (900 MHz at band 0,
9.5 band units of fixed load, a fine LSB of 0.12%). Its band steps were 19% to
30% longer than the new table's. At the first handover the model's step was
59.6 LSBs against the 47 applied at a scale of 1.0, which left the loop
13 LSBs off in frequency just after it.

Fix: the model's DCO law is fitted to the typical table of `dco-design.md`.
The fixed load comes from the ratio of band 0 to band 31 at fine 128 (1090 and
305 MHz), and the LSB is the one that best matches the generated steps at that
load.

| Constant | Old | New |
|---|---|---|
| top_ghz (band 0, fine 128) | 0.9 | 1.09 |
| band_units | 9.5 | 12.0 |
| lsb | 0.12% | 0.13% |

The model then gives 798.6 MHz at band 4, fine 110, and band steps of 0.96
(band 0) to 1.07 (band 30) times the table's. Three cases had setups tied to
the old plan and were moved:

| Case | Old setup | New setup |
|---|---|---|
| wake below code 64 | model at 1.08 GHz so that N of 16 locks in band 3, handover to band 4 | model as fitted, N of 16 locks in band 4, handover to band 5 |
| unreachable N | N of 24 (1.2 GHz) | N of 28 (1.4 GHz, against 1.29 GHz at band 0, fine 255) |
| tracking pinned at 255 in band 0 | N of 24 | N of 26 |

With the new model N of 24 locks at band 0 near fine 206. The pinned case needs
a target just beyond reach. At fine 240 the DCO must be within about 3% of the
target, or the bang-bang sign aliases and the climb to the rail can take longer
than the 100 cycles the check allows. N of 26 is 1.1% beyond reach and the code
climbs one LSB a cycle, so error is raised after 20 cycles. From N of 28 to 34
the same start took 34 to 234 cycles.

No limit was changed, and all 36 cases pass.

| Case | Before | After |
|---|---|---|
| first handover | band 5 to 4, 3.009 ns | band 10 to 9, 0.716 ns |
| learned step scale | 1.172 against 1.268 | 1.031 against 1.023 |
| wake below code 64 | band 3, SAR 52, lock after 17 cycles | band 4, SAR 54, lock after 17 cycles |
| scale on the slower handover | 1.312 against 1.283 | 1.000 against 0.993 |
| unreachable N | error after 102 cycles | error after 102 cycles |
| pinned at 255 | error after 82 cycles | error after 20 cycles |

Note that both scale checks now compare against model steps within 3% of the
table, so they would also pass on the reset scale of 1.0. The scale learning
still ran in both cases (66 and 64 learned), but these two checks no longer
show that it did.
