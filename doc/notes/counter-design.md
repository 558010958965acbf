# Counter

The cycle counter counts rising clk edges while gate is high. It is a latch-based clock gate followed by nine toggle stages in ripple, and it holds at 511 until it is cleared. Every stored bit is static, so the count holds for as long as the controller needs it, whether the clock idles high or low.

## Circuit

The gate latch is open while clk is low. Its input node x is the complement of gate AND notsat. x can rise only through a pfet on clk, so only while clk is low. y is the latch output, and while clk is high a keeper holds it, so a fall of x does not reach it. The latch therefore samples at the rising edge of clk, and that instant is set by pfets on clk alone, with no inverted clock. gclk is clk AND y (a NAND2 and an inverter), so it is low while the gate is closed or the count is saturated, and a gate edge can never shorten a gclk pulse.

Stage 0 is the nine-transistor positive-edge TSPC flop with its input tied to its own output node s0, so it toggles on every rising edge of gclk. gclk idles low, because the gate closes only while clk is low and the DCO stops with its output low. The input and precharge nodes are then driven, and only s0 needs a keeper. sb0 (the inverter on s0) clocks stage 1, and q0 (the inverter on sb0) is both the bit 0 output and the complement clock of stage 1.

Stages 1 to 8 are static master-slave toggles built of transmission gates and clocked inverter pairs. Stage k is clocked by qb(k - 1) with q(k - 1) as its complement, so it toggles when bit k - 1 falls. Its master is open while its clock is low and holds through a clocked feedback inverter while it is high. The slave does the opposite. q(k) drives the output pin directly, and qb(k), the inverter on q(k), feeds the master, clocks the next stage and enters the all-ones gate. The clock pair of each stage comes from two inverters in series, so both latches are open together for about one inverter delay at each clock edge. The loop that could race through them holds three inverters and two transmission gates.

Bits 1 to 8 are combined from qb1 to qb8 by a NOR2 and two NOR3 gates, which settle a cycle before the count reaches 511. A NAND4 of those three terms and s0 gives notsat, so at 511 only bit 0 has to reach the latch. The latch then closes before the next rising edge and the count holds at 511. A count that is still rippling always reads below the true count, so all ones is never seen early.

clear acts through nfets only and is asynchronous and static. It pulls s0 low and pulls each master node low. A stage whose clock is low when clear rises is cleared when the stage below it reaches 0 and its clock rises. clear should be asserted while gate is low.

## Timing

A gate edge that reaches the latch just before a rising clk edge decides whether that edge is counted. The counted window is the gate window delayed by about 0.2 ns at tt (from the mid-supply crossing at the gate pin to the rising clk edge at the clk pin), so the count is within one of the number of rising clk edges inside the window.

The last counted edge ripples through up to nine stages. The testbench reads q 2 ns after the gate pin falls.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | input | DCO output, counted on rising edges (3.0 fF) |
| gate | input | counts while high, asynchronous to clk |
| clear | input | high sets q to 0, asynchronous and static |
| q8 to q0 | output | count, MSB first, each into a sky130_fd_sc_hd__inv_1 |

## Results

Every figure is from the schematic with the wire estimates. Two testbenches are used.

benches/blocks/counter.spice drives clk from a 100 ps edge source through sky130_fd_sc_hd__inv_2, and gate and clear the same way. It opens three windows of 160 ns at random phases to clk at each of 398.7 MHz, 801.9 MHz, 1.2531 GHz and 1.6031 GHz, clears between windows, and compares the count read 2 ns after the gate falls with the rising clk edges between the gate's mid-supply crossings. The frequencies lie off multiples of 6.25 MHz, so a window closes at a different phase from the one at which it opens. A window of 440 ns then saturates the count, which is read 5 ns before and 2 ns after the gate falls, and again after a clear.

`highest_frequency` in benches/blocks/counter.py finds the highest clk frequency at which the counter still works, for the loop model. It runs two copies of the counter side by side, each with its clock through sky130_fd_sc_hd__inv_4 (about the DCO's output stage) with 20 fF for the other pins and the wire on that net, and its outputs into sky130_fd_sc_hd__inv_1. One starts from 240 (set by .ic on the stage nodes) and counts 22 edges across the carry into bit 8, and must read within one of 262 at 2 ns after its gate falls. The other starts from 495, sees 26 edges and must hold 511. A frequency passes when both do. Seven steps of geometric bisection between 0.2 and 4 GHz follow a check at 0.2 GHz, so the answer lies within 2.4% below the true limit, and a corner takes 75 to 90 s of one core.

| Figure | tt, 1.8 V, 27 C | ss, 1.71 V, 125 C | ff, 1.89 V, -40 C |
|---|---|---|---|
| Largest count error, four frequencies (counter.spice) | 1 | 1 | 1 |
| Count after the long window, then after clear | 511 at 1.6031 GHz, then 0 | 511 at 1.2531 GHz, then 0 | 511 at 1.6031 GHz, then 0 |
| Highest frequency, count and saturation (highest_frequency) | 2.24 GHz | 1.62 GHz | 3.03 GHz |
| Power, counting at 801.9 MHz | 88 uW | 82 uW | 94 uW |
| Power, gate low at 801.9 MHz | below 1 uW | below 1 uW | below 1 uW |
| clk pin (charge over a rising edge / vdd) | 3.0 fF | 3.0 fF | 3.0 fF |
| Devices | 198 MOSFETs (104 nfets, 94 pfets), 23 wire estimates | | |

At every corner the saturating copy fails first. Above the limit it reads a wrapped count, because the latch does not close before the edge after 511.

Counts of 341 and 170 held for 3 us at ff and 125 C, at 1.89 V and at 1.71 V, with the clock pin stopped high and stopped low after the gate had closed. Mismatch and an extracted layout were not simulated.

## Crossings

highest_frequency was run once at the crossings of the ranges, with the kit's passive corners swapped into the process corner as the sign-off tool does.

| Crossing | Highest frequency |
|---|---|
| ss, 1.71 V, -40 C, high resistors and capacitors | 1.54 GHz |
| ff, 1.71 V, 125 C, low resistors and capacitors | 2.61 GHz |
| ff, 1.89 V, -40 C, high resistors and capacitors | 3.03 GHz |
| ss, 1.71 V, 125 C, low resistors and capacitors | 1.62 GHz |
