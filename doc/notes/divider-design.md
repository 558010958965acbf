# Divider

The feedback divider is a synchronous five-bit down count in true single-phase clock (TSPC) flops with static next-state gates. Every flop except the retiming flop runs on clk_core, the clk pin after a two-inverter buffer. The retiming flop takes clk straight from the pin and drives fb through one inverter, so the delay from a clk edge to fb depends on neither N nor the count.

## Circuit

The count loads N and counts down to 1. A NAND4 of count4_n, count1, count0_n and the NOR of count2 and count3 (which the borrow into bit 4 also uses) decodes count = 2, and two flops with the same input capture it, so both are high while the count is 1. load reloads the count on the next edge. Because count - 1 is 0 in that state, the reload is an OR: each bit's next state is (count - 1) OR (load AND n). The borrow for bits 2 to 4 comes from NOR gates on the lower bits, and each bit's toggle and reload are merged into one AOI222 (AOI21 for bit 0).

fire drives the fb path. stretch is fire delayed by one edge, and the retiming flop takes fire OR stretch, so fb stays high for two clk periods. N = 32 loads 0, and the count wraps to 31 on the next edge, so n5 is not connected inside the block.

Each flop is the nine-transistor positive-edge TSPC flop, whose output is the complement of its input. The output node dips at each clk edge while it holds a 1. The flop's evaluate stack is made stronger than its output stack to keep that dip small, and the retiming flop keeps a light output stage for the same reason. The dip on fb is given in the results.

## Restart

While clk is low, the first two stages of every flop are driven, and only the output node is dynamic. run therefore forces each flop output through one minimum device (a pfet on run or an nfet on run_n). The hold state is count 1, load high, fire, stretch and fb low. It is static and holds for as long as the DCO is stopped.

The first rising clk edge after run rises is edge 0. It reloads N without firing fb, because fire is held low. fb rises after clk edges N, 2N, 3N and so on, and falls after edges N + 2, 2N + 2 and so on. If run falls while clk still runs, the flops and the hold devices contend until clk stays low, and the hold state is then reached. fb is low by then and does not rise again until edge N after the next release.

run must cross mid-supply at least 40 ps before edge 0. With N = 8 the count was still exact with a lead of 7 ps at tt and 13 ps at ss. A release at the same time as a clk edge can count that edge or not.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | input | DCO output, counted on rising edges, low while the DCO is stopped |
| run | input | high counts, low holds the load state (about 4.5 fF) |
| n5 to n0 | input | ratio N from 8 to 32, changed only while run is low (n5 not connected) |
| fb | output | rises after clk edges N, 2N, 3N and so on, high for two clk periods |

## Output stage

The retiming flop and the output inverter are the stage that the detector's replica copies. Every device has L = 0.15 um.

| Stage | Device | W (um) | Gate |
|---|---|---|---|
| input | pfet, two in series | 0.84, 0.84 | retime_d, clk |
| input | nfet | 0.42 | retime_d |
| precharge | pfet | 0.64 | clk |
| evaluate | nfet, two in series | 0.84, 0.84 | input node, clk |
| output (retime_n) | pfet | 0.84 | precharged node |
| output (retime_n) | nfet, two in series | 0.64, 0.64 | precharged node, clk |
| inverter (fb) | pfet, nfet | 1.5, 0.75 | retime_n |

A pfet of 0.42 um on run pulls retime_n high while run is low.

## Results

Every figure is from the schematic with the wire estimates. The block testbench (benches/blocks/divider.py on benches/blocks/divider.spice) drives clk from a 100 ps edge source through sky130_fd_sc_hd__inv_2 and 5 fF of wire, and fb drives 10 fF plus 5 fF of wire. Each run releases run, counts two fb periods, stops the clock low for about 5 ns with run low, releases run again and counts three more. A frequency passes when every N of 8, 9, 12, 13, 16, 17 and 32 fires on exactly the right edges in both parts.

`highest_frequency` in the same file finds the highest clk frequency for the loop model. It runs one copy of the divider for N = 16 and one for N = 8 from the same source, each through its own sky130_fd_sc_hd__inv_4 (about the DCO's output stage) with 16 fF for the other pins and the wire on that net, with n through sky130_fd_sc_hd__inv_1 and fb into 15 fF. run is released 0.3 ns before edge 0, and each copy must fire on edges N and 2N only, two edges wide. N = 16 is the slowest ratio up to 16, because bit 4 borrows on the edge after the load (at 1.88 GHz at ss it was the only one of 8 to 16 to fail). Six steps of geometric bisection between 0.8 and 4 GHz follow a check at 0.8 GHz, so the answer lies within 2.5% below the true limit, and a corner takes 100 to 115 s of one core.

| Figure | tt, 1.8 V, 27 C | ss, 1.71 V, 125 C | ff, 1.89 V, -40 C |
|---|---|---|---|
| Highest frequency, N = 16 and 8 (highest_frequency) | 2.42 GHz | 1.83 GHz | 3.11 GHz |
| Every N correct, with stop and restart | at 2.14 GHz (N = 32 fails at 2.25 GHz) | at 1.60 GHz | at 1.60 GHz |
| clk to fb at 800 MHz, mid-supply crossings | 133 ps | 171 ps | 107 ps |
| fb rise time, 10 to 90%, 800 MHz | 139 ps | 164 ps | 124 ps |
| fb while low, highest | 5 mV | 9 mV | 5 mV |
| fb while high, largest dip | 29 mV | 43 mV | 12 mV |
| Power, 800 MHz, N = 16 | 0.28 mW | 0.26 mW | 0.31 mW |
| clk pin (charge over a rising clk edge / vdd) | 7.1 fF | 7.1 fF | 7.2 fF |
| Devices | 200 MOSFETs (105 nfets, 95 pfets) | | |

The fb levels are taken more than 150 ps from an fb edge. The clk to fb delay moved by less than 0.1 ps with N at any one frequency. The lead figures for run come from the same deck with its lead parameter reduced, for N = 8 only. A stop of 2 us (hold_time raised, N = 9, 300 MHz) restarted exactly at ss and 125 C and at ff, 1.71 V and 125 C. These three checks were made on the 204-device netlist, whose only difference is the count = 2 decode. Mismatch, an extracted layout and a change of n while run is high were not simulated.

## Crossings

highest_frequency was run once at the crossings of the ranges, with the kit's passive corners swapped into the process corner as the sign-off tool does.

| Crossing | Highest frequency |
|---|---|
| ss, 1.71 V, -40 C, high resistors and capacitors | 1.74 GHz |
| ff, 1.71 V, 125 C, low resistors and capacitors | 2.68 GHz |
| ff, 1.89 V, -40 C, high resistors and capacitors | 3.11 GHz |
| ss, 1.71 V, 125 C, low resistors and capacitors | 1.83 GHz |
