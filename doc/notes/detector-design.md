# Detector

The detector block holds the reference buffer, the restart flop that drives run_local, a replica of the restart path, the sampling flop and the retiming flop. Every flop is a static master-slave flop of clocked (C2MOS) inverters with clocked keepers, so no node is left dynamic while the DCO is stopped, and none has a reset path. The block is 115 MOSFETs, one MIM capacitor and five wire estimates (spice/detector.spice).

## Ports

| Port | Direction | Load or drive | Function |
|---|---|---|---|
| vdd, vss | supply | | 1.71 to 1.89 V |
| ref | input | 3.8 fF | reference clock from a kit inverter, rising edge is the timing edge |
| fb | input | about 3.5 fF | divider output, rising edge is the timing edge |
| run_in | input | about 1.6 fF (gate area) | dco_run from the controller, changes 300 to 600 ps after a reference rising edge |
| bb_late | output | one sky130_fd_sc_hd__inv_1 | 1 when fb was late, changes about 0.2 ns after the reference falling edge |
| run_local | output | about 60 fF | run_in retimed on the buffered reference, drives the DCO and divider run inputs |

The ref and run_in figures are the charge over a rising edge divided by vdd. The fb figure is the 2.4 fF measured with 0.95 um fb_stage devices, scaled to their present 1.4 um.

## Reference buffer and restart flop

ref drives one inverter of 2/1 um, and a second inverter of 4/2 um gives ref_buf, the buffered reference. ref_buf and its complement ref_buf_n clock the restart flop, the replica and the retiming flop. The restart flop takes run_in through an inverter into a master that is open while ref_buf is low. Its slave opens on the rising edge of ref_buf, and an inverter of 4/2 um drives run_local. The flop captures run_in 66 to 103 ps before the edge at the ref pin, so a change of run_in 300 ps or more after the edge is taken one edge later with at least 360 ps of margin.

The run_local driver is sized for the loads that exist, not the 10 fF of the interface. The DCO's run input takes 48 fF and the divider's 4 fF (charge over a rising edge at tt), and 10 fF of wire is assumed.

## Replica path

The replica starts from ref_buf, as the restart flop does, and copies each part of the restart path in its release state. Its output replica_out rises once on every rising reference edge, and the sampling flop compares fb with it.

| Part | Copy |
|---|---|
| restart flop | slave pull-down stack with its input tied high, slave keeper pull-up, run_local driver |
| run_local load | the DCO's run nfet (40 um, 14 fingers), a 1/1 um pair for the divider, 10 fF wire estimate |
| DCO stop NAND | ring stage shape (pfets 2 um, nfets 1 um), ring input held as in the stop state, 27 fF MIM load |
| DCO output buffer | the DCO's three inverters (0.84/0.42, 1.68/0.84, 4/2 um) with about 33 fF of clock inputs and wire |
| divider output | the divider's output pfets as one 1.26 um device, its 0.64 um output stack, and the fb inverter (1.5/0.75 um) |

Devices of the restart flop that never conduct in the release state are not copied. Those are the slave's pull-up half, whose input is tied high, and the keeper's pull-down half.

The block has no bias input, so the NAND copy is starved by an nfet of 1 um by 0.45 um with its gate at vdd. The DCO's release follows its starving current and band capacitance, so the copy cannot follow the band, and it follows the corners only roughly. What is left of the restart latency at the fourth feedback edge is measured with the real DCO and divider at each corner and given to the loop model (note "Detector restart residual").

The loop testbench can probe these nets to measure the residual restart latency.

| Net (in the detector instance) | Meaning |
|---|---|
| ref_buf | buffered reference, the start of both paths |
| replica_run | replica of run_local |
| replica_out | replica output, compared with fb by the sampling flop |

## Sampling and retiming flops

replica_out passes two inverters (sample_in, sample_data) to the master's data input. fb passes fb_stage, a copy of the master's data stage with the master node's load, and three inverters to the master's clocks. The master is open while fb is low. Its clocked inverter has sample_data on the bottom nfet and sample_clock_n on the top one, so the flop decides by how far sample_master has fallen when sample_clock_n shuts the stack. That happens about one data-stage delay before the clock edge, and fb_stage delays the clock by the same amount. The fb_stage devices are 1.4 um against the master's 1 um, a trim that sets the systematic offset within 5 ps of zero with the fb route's 7 fF on the pin (note "Detector offset trim"). The output is 1 when replica_out rose first (fb late).

The retiming flop takes sample_slave_n with its master open while ref_buf is high, so bb_late changes only after the falling reference edge. An fb edge up to about 9.7 ns after the rising reference edge at the pins is still reported in the same period. A later one is reported a period late or lost.

## Offset

The offset is the time from the rising edge of replica_out to the rising edge at the fb pin, both at mid-supply, at which bb_late changes. A positive offset means that fb must arrive that much after replica_out to be called late. The specification's limit is 30 ps in magnitude at every sample of a 20-sample mismatch run at each corner, before any trim.

| Figure | tt, 27 C, 1.8 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| offset without mismatch | -1.4 ps | 2.4 ps | -5.1 ps |
| offset of the 20 mismatch samples, signed range | -7.4 to 6.3 ps | -5.4 to 14.2 ps | -9.9 to 0.5 ps |
| standard deviation over the 20 samples | 4.0 ps | 5.5 ps | 2.8 ps |
| worst magnitude, and its sample | 7.4 ps (sample 15) | 14.2 ps (sample 8) | 9.9 ps (sample 15) |
| reference source edge to replica_out, without mismatch | 940 ps | 1296 ps | 702 ps |
| CPU time a sample | 43 s | 49 s | 52 s |

These are schematic figures from the sign-off bench (`signoff sim signoff/dufsarclock.toml detector --corner C --samples 20`). The mismatch samples differ from one another and from the run without mismatch, and a rerun of a sample gives the same figure.

The same bench without mismatch was run once at the crossings of the ranges.

| Crossing | Offset |
|---|---|
| ss, -40 C, 1.71 V, high R and C | 0.5 ps |
| ff, 125 C, 1.71 V, low R and C | -5.3 ps |
| ff, -40 C, 1.89 V, high R and C | -5.1 ps |
| ss, 125 C, 1.71 V, low R and C | 2.5 ps |

## Metastability

`static_offset` goes on with the bisection for 24 halvings past the offset's bracket, and takes from each of those runs the resolution time of sample_master, from the fb pin edge until the node leaves the band from 10% to 90% of vdd for good. A fit of that time against the logarithm of the distance to the threshold gives the regeneration time constant. The metastable window is the span of fb skew whose resolution time would exceed a quarter of the half reference period (2.5 ns), extrapolated by the fit.

| Figure | tt, 27 C, 1.8 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| regeneration time constant | 25.2 ps | 41.6 ps | 20.1 ps |
| slowest resolution simulated, at its distance from the threshold | 0.75 ns at 3e-20 s | 1.19 ns at 3e-20 s | 0.63 ns at 3e-20 s |
| metastable window, extrapolated | 1.8e-49 s | 8.8e-34 s | 2e-61 s |

The window is far below any skew that the loop can hold, so the loop model can take every decision away from the offset as settled.

## Earlier figures

The figures below come from the development testbench on the revision before the fb_stage retrim and the replica cuts (0.95 um fb_stage, 36 um run load). The changes do not touch the restart flop or the retiming flop.

| Figure | tt, 27 C, 1.8 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| ref pin to run_local | 240 ps | 309 ps | 188 ps |
| run_in capture point before the ref pin edge | 83 ps | 103 ps | 66 ps |
| reference falling edge to bb_late | 197 ps | 256 ps | 154 ps |
| latest fb edge reported in the same period | 9.74 ns | 9.66 ns | 9.80 ns |
| supply power, 50 MHz reference with fb and a restart | 66 uW | 61 uW | 71 uW |

## Testbenches

benches/detector.py is the sign-off bench. It drives ref and fb from 100 ps sources through sky130_fd_sc_hd__inv_2, puts the 7 fF fb route on the fb pin, holds run_in high through a kit inverter, and loads run_local with copies of the DCO's and divider's run input devices and 11 fF of wire, and bb_late with one sky130_fd_sc_hd__inv_1 and 2 fF. Each trial is one ngspice run of 24 ns with a time step of at most 10 ps. A warm-up reference pulse comes first, and fb rises once before it, which leaves the sampling flop with an early decision. fb then rises near the replica edge of the next reference edge, and bb_late is read 1.5 ns after that edge's falling edge. A probe run places replica_out, two runs at plus and minus 500 ps of skew must decide differently, and ten halvings leave a bracket of about 1 ps whose middle is the offset. Where the 500 ps bracket holds no change, a 2.5 ns one is tried and halved eight times, to about 20 ps, which is enough for an offset that far out. Every run of a sample must put replica_out within 1 ps of the probe run, which catches a run whose mismatch draw differs.

The same file gives the loop model its detector figures. `static_offset(header, netlist, workdir, vdd)` returns the offset and the metastable window, and `restart_residual(header, netlist, workdir, vdd, band, fine, ratio)` the residual restart latency. `python3 benches/detector.py --corner tt` runs the bench outside the sign-off tool, and `--static`, `--residual` and `--seed N` select the other runs.

benches/blocks/detector.spice is the development testbench, with 48 fF, 4 fF and 10 fF on run_local in place of the run input devices and no wire on fb. `python3 benches/blocks/detector.py --corner tt` runs its measurements, about 15 minutes a corner, and `--parts` picks offset, late, restart, latest and metastability. ngspice can stop with "timestep too small" when an fb source breakpoint lands within rounding of another, and the driver then moves the fb edge by 1e-18 s and runs once more.
