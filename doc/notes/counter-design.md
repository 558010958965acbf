# Counter

The cycle counter counts rising clk edges while gate is high. It is a latch-based clock gate followed by nine toggle stages in ripple, and it holds at 511 until it is cleared. The stages and the gate latch hold their state statically whether the clock idles high or low.

## Circuit

The gate latch is open while clk is low. Its input node x is the complement of gate AND notsat. x can rise only through a pfet on clk, so only while clk is low. y is the latch output, and while clk is high a keeper holds it, so a fall of x does not reach it. The latch therefore samples at the rising edge of clk, and that instant is set by pfets on clk alone, with no inverted clock. gclk is clk AND y (a NAND2 and an inverter), so it is low while the gate is closed or the count is saturated, and a gate edge can never shorten a gclk pulse.

Each stage is the nine-transistor positive-edge TSPC flop with its input tied to its own output node, so it toggles on every rising edge of its clock. Stage k + 1 is clocked by sb(k), the inverted output of stage k, so it toggles when bit k falls. The inverter that drives sb(k) is sized for about 8 fF, and q(k) is buffered from sb(k). Keepers hold the output node while the clock idles low and the input and precharge nodes while it idles high (see the note on holding the count).

Bits 1 to 8 are combined from sb1 to sb8 by a NOR2 and two NOR3 gates, which settle a cycle before the count reaches 511. A NAND4 of those three terms and the first stage's output node gives notsat, so at 511 only bit 0 has to reach the latch. The latch then closes before the next rising edge and the count holds at 511. A count that is still rippling always reads below the true count, so all ones is never seen early.

clear acts through nfets only and is asynchronous and static. It should be asserted while gate is low.

## Timing

A gate edge that reaches the latch just before a rising clk edge decides whether that edge is counted. The counted window is the gate window delayed by about 0.2 ns at tt (from the mid-supply crossing at the gate pin to the rising clk edge at the clk pin), so the count is within one of the number of rising clk edges inside the window. In a sweep of 42 windows at 1.6031 GHz (tt), with both gate edges stepped across a clock period, every count was within one.

The last counted edge ripples through up to nine stages. The testbench reads q 2 ns after the gate pin falls, and this held at ss and 125 C with windows ending on 128 and 256, which ripple through seven and eight stages.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | input | DCO output, counted on rising edges (3.0 fF) |
| gate | input | counts while high, asynchronous to clk |
| clear | input | high sets q to 0, asynchronous and static |
| q8 to q0 | output | count, MSB first, each into a sky130_fd_sc_hd__inv_1 |

## Results

Every figure is from the schematic with the wire estimates. The testbench (benches/blocks/counter.spice) drives clk from a 100 ps edge source through sky130_fd_sc_hd__inv_2, and gate and clear the same way. It opens three windows of 160 ns at random phases to clk at each of 398.7 MHz, 801.9 MHz, 1.2531 GHz and 1.6031 GHz, clears between windows, and compares the count read 2 ns after the gate falls with the rising clk edges between the gate's mid-supply crossings. The frequencies lie off multiples of 6.25 MHz, so a window closes at a different phase from the one at which it opens. A window of 440 ns then saturates the count, which is read 5 ns before and 2 ns after the gate falls, and again after a clear.

| Figure | tt, 1.8 V, 27 C | ss, 1.71 V, 125 C |
|---|---|---|
| Largest count error, four frequencies | 1 | 1 |
| Count after the long window | 511 at 1.6031 GHz | 511 at 1.2531 GHz |
| Count after clear | 0 | 0 |
| Highest correct count, one window | 2.4 GHz (2.6 GHz fails) | 1.8 GHz (2.0 GHz fails) |
| Highest frequency that saturates at 511 | 2.0 GHz (2.2 GHz wraps) | 1.45 GHz (1.6 GHz wraps) |
| Gate closed before the next edge at saturation | 140 ps at 1.6031 GHz | 106 ps at 1.2531 GHz |
| Power, counting at 801.9 MHz | 108 uW | 101 uW |
| Power, gate low at 801.9 MHz | below 1 uW | below 1 uW |
| clk pin (charge over a rising edge / vdd) | 3.0 fF | 3.0 fF |
| Devices | 296 MOSFETs (166 nfets, 130 pfets), 15 wire estimates | |

The highest-frequency and saturation figures come from single-window and long-window variants of the same deck, in steps of about 10%. At 2.0 GHz (tt) the gate closed only 12 ps before the next edge. Counts of 0, 2 and 3, which put every stage in all four idle states, held for 3 us with the clock stopped high and stopped low at ff and 125 C, at 1.89 V and at 1.71 V, where leakage is highest. Mismatch, an extracted layout and the cold corners were not simulated.
