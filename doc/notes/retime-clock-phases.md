# Retiming flops: rising and falling outputs 58 ps apart

Seen: in the first development deck of the retiming cell at tt, with ``ck_n`` driven by one inverter from the reference and ``ck`` by two, the outputs that rose left 189 ps after the falling reference edge and those that fell 247 ps after it. A first wiring had both phases of the reference's polarity, and every rising output left on the rising edge instead.

Cause: a C2MOS slave opens its pull-down path with ``ck_n`` rising and its pull-up path with ``ck`` falling. With ``ck`` one inverter later, every falling output was one inverter delay late, and across the 127 to 128 crossing fine7 rose while the other seven fell. Weakening ``ck_n``'s driver to slow it made the delays depend on how many flops switched together, by up to 26 ps.

Fix: both phases come from one node, ``ck_n`` through an inverter and ``ck`` through an always-on transmission gate sized to match it. The spread at tt fell to 12 ps in the development deck and to 16.4 ps (11.5 ps over the fine bits) in the bench with the route estimates. The bench checks the direction of every output and fails on an output that moves on the rising edge.
