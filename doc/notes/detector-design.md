# Detector

The detector block holds the reference buffer, the restart flop that drives run_local, a replica of the restart path, the sampling flop and the retiming flop. Every flop is a static master-slave flop of clocked (C2MOS) inverters with clocked keepers, so no node is left dynamic while the DCO is stopped, and none has a reset path. The block is 121 MOSFETs, one MIM capacitor and five wire estimates (spice/detector.spice).

## Ports

| Port | Direction | Load or drive | Function |
|---|---|---|---|
| vdd, vss | supply | | 1.71 to 1.89 V |
| ref | input | 3.8 fF | reference clock from a kit inverter, rising edge is the timing edge |
| fb | input | 2.4 fF | divider output, rising edge is the timing edge |
| run_in | input | about 1.6 fF (gate area) | dco_run from the controller, changes 300 to 600 ps after a reference rising edge |
| bb_late | output | one sky130_fd_sc_hd__inv_1 | 1 when fb was late, changes about 0.2 ns after the reference falling edge |
| run_local | output | about 60 fF | run_in retimed on the buffered reference, drives the DCO and divider run inputs |

The input figures are the charge over a rising edge divided by vdd.

## Reference buffer and restart flop

ref drives one inverter of 2/1 um, and a second inverter of 4/2 um gives ref_buf, the buffered reference. ref_buf and its complement ref_buf_n clock the restart flop, the replica and the retiming flop. The restart flop takes run_in through an inverter into a master that is open while ref_buf is low. Its slave opens on the rising edge of ref_buf, and an inverter of 4/2 um drives run_local. The flop captures run_in 66 to 103 ps before the edge at the ref pin, so a change of run_in 300 ps or more after the edge is taken one edge later with at least 360 ps of margin.

The run_local driver is sized for the loads that exist, not the 10 fF of the interface. The DCO's run input takes 48 fF and the divider's 4 fF (charge over a rising edge at tt), and 10 fF of wire is assumed.

## Replica path

The replica starts from ref_buf, as the restart flop does, and copies each part of the restart path in its release state. Its output replica_out rises once on every rising reference edge.

| Part | Copy |
|---|---|
| restart flop | slave stage with its input tied high, slave keeper with its input tied low, run_local driver |
| run_local load | a 36 um nfet gate for the DCO run device, a small pair for the divider, 10 fF wire estimate |
| DCO stop NAND | ring stage shape (pfets 2 um, nfets 1 um), ring input held as in the stop state, 27 fF MIM load |
| DCO output buffer | the DCO's three inverters (0.84/0.42, 1.68/0.84, 4/2 um) with about 33 fF of clock inputs and wire |
| divider output | the retiming flop's output stage (pfet 0.84 um, hold pfet 0.42 um, nfets 0.64 um in series) and the fb inverter (1.5/0.75 um) |

The block has no bias input, so the NAND copy is starved by an nfet of 1 um by 0.45 um with its gate at vdd. Its length makes the NAND release match the DCO at band 16, fine 128 and tt. The DCO's release follows its starving current and band capacitance, so the copy tracks it at that code only, and less well at ss, where its stacked nfets slow down more than the biased ring.

The table compares the replica with the restart path of the real blocks. Those figures come from a transient of this block with spice/dco.spice, spice/divider.spice and spice/bias.spice at band 16, fine 128 and N = 16 (483 MHz at tt, 379 MHz at ss). Delays are between mid-supply crossings.

| Segment | Replica, tt | Real, tt | Replica, ss | Real, ss |
|---|---|---|---|---|
| ref_buf to run_local | 154 ps | 152 ps | 198 ps | 196 ps |
| run_local to ring node fall | 274 ps | 268 ps | 465 ps | 347 ps |
| ring node to DCO output | 230 ps | 252 ps | 290 ps | 286 ps |
| divider clk to fb | 114 ps | 107 ps | 152 ps | 140 ps |
| ref_buf to replica_out or fb, less the DCO periods | 772 ps | 779 ps | 1104 ps | 969 ps |

In the same runs the DCO's first periods after the release were short, so the 16th rising edge came 181 ps (tt) and 187 ps (ss) before 16 settled periods. The replica does not copy that start-up error, and fb therefore arrived 174 ps (tt) and 322 ps (ss) before replica_out plus 16 periods. At ff the DCO netlist stopped at -40 C on a model parameter check, so the comparison was not made there.

The loop testbench can probe these nets to measure the residual restart latency.

| Net (in the detector instance) | Meaning |
|---|---|
| ref_buf | buffered reference, the start of both paths |
| replica_run | replica of run_local |
| replica_out | replica output, compared with fb by the sampling flop |

## Sampling and retiming flops

replica_out passes two inverters (sample_in, sample_data) to the master's data input. fb passes fb_stage, a copy of the master's data stage with the master node's load, and three inverters to the master's clocks. The master is open while fb is low. Its clocked inverter has sample_data on the bottom nfet and sample_clock_n on the top one, so the flop decides by how far sample_master has fallen when sample_clock_n shuts the stack. That happens about one data-stage delay before the clock edge, and fb_stage delays the clock by the same amount. The fb_stage devices are 0.95 um against the master's 1 um, a trim that sets the systematic offset near zero. The output is 1 when replica_out rose first (fb late).

The retiming flop takes sample_slave_n with its master open while ref_buf is high, so bb_late changes only after the falling reference edge. An fb edge up to about 9.7 ns after the rising reference edge at the pins is still reported in the same period. A later one is reported a period late or lost.

## Results

The offset is the time from the rising edge of replica_out to the rising edge at the fb pin, both at mid-supply, at which bb_late changes. A positive offset means that fb must arrive that much after replica_out to be called late. Each threshold is found by bisection to 1 ps, once after a period reported early and once after a period reported late.

| Figure | tt, 27 C, 1.8 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| offset after an early period | -0.2 ps | 0.9 ps | -3.3 ps |
| offset after a late period | 1.0 ps | 1.5 ps | -2.7 ps |
| offset with mismatch, worst magnitude of 5 seeds | 5.0 ps | 6.6 ps | 6.8 ps |
| ref pin to replica_out | 843 ps | 1198 ps | 606 ps |
| ref pin to run_local | 240 ps | 309 ps | 188 ps |
| run_in capture point before the ref pin edge | 83 ps | 103 ps | 66 ps |
| reference falling edge to bb_late | 197 ps | 256 ps | 154 ps |
| latest fb edge reported in the same period | 9.74 ns | 9.66 ns | 9.80 ns |
| regeneration time constant | 35 ps | 47 ps | 24 ps |
| resolution time 1.4e-19 s from the threshold | 0.84 ns | 1.15 ns | 0.59 ns |
| fb window with more than 1 ns of resolution, extrapolated | 2e-21 s | 7e-18 s | 6e-27 s |
| supply power, 50 MHz reference with fb and a restart | 66 uW | 61 uW | 71 uW |

The resolution time is the time from the fb edge until sample_master leaves the band from 10% to 90% of vdd. It grows by one time constant for each factor of e closer to the threshold, and the window is extrapolated from that fit. No run resolved against its final bb_late. The mismatch runs set MC_MM_SWITCH=1 after the corner header with seeds 1 to 5 and take the threshold after an early period.

The ss offsets, the mismatch runs and the metastability runs were made with a starving length of 0.8 um in the NAND copy. That device sets only the delay of replica_out, and the offset moved by less than 0.6 ps at tt and ff when it was shortened.

## Testbench

benches/blocks/detector.spice drives ref, fb and run_in from 100 ps sources through sky130_fd_sc_hd__inv_2. run_local carries 48 fF, 4 fF and 10 fF for the DCO, divider and wire, and bb_late one sky130_fd_sc_hd__inv_1 and 2 fF. Run on its own it shows one period at tt. `python3 benches/blocks/detector.py --corner tt` runs the measurements above in its own folder under /tmp, one ngspice process at a time, about 15 minutes a corner. `--seed N` turns mismatch on and `--parts` picks offset, late, restart, latest and metastability.

ngspice can stop with "timestep too small" when an fb source breakpoint lands within rounding of another. The driver then moves the fb edge by 1e-18 s and runs once more.

With the ideal 48 fF capacitor of the testbench in place of the DCO's run device, replica_run rises 12 ps before run_local at tt (15 ps at ss, 8 ps at ff). With the real DCO and divider the difference is 2 ps, because the run device's gate charge is not linear in voltage.
