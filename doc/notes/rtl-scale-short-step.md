# Controller: learned scale on the extracted table's short steps

Seen: after the handover table was regenerated from the extracted DCO, the smoke test's check that the step scale learned on a slower handover lies within 0.03 of its model's failed with 1.297 against 1.261 (band 4, whose table step is 37 LSBs). On the schematic table the same check passed.

Cause: the extracted bank's single-unit bit adds about 10% less than its share, so the table's steps alternate between about 37 and 51 LSBs where the schematic's fell smoothly. The smoke test's DCO model is smooth, so it asks for a scale of 1.26 at that band, and the learned mean is about 1.3 LSBs off, which is 0.036 of scale on a 37-LSB step.

Fix: not made. The check stays in the smoke test as a listed miss, printed on every run. Either the smoke test's DCO model takes the drawn bank's unevenness, or the bank's unit bit is drawn to its full share so that the steps fall smoothly again.

Since the scale is learned from means over whole limit-cycle periods (commit a50f87c), the check passes with 1.219 against 1.228 (smoke test on commit 3eacacb), about 0.35 LSB of step on the 38-LSB entry of the current table, and it is an ordinary check of the smoke test again (see the note on the logic bench's first-handover learning).
