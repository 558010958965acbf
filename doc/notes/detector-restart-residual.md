# Detector restart residual

The replica of the restart path matches the DCO's release at one band and one corner only. The real release runs from 470 ps at band 0 to 690 ps at band 31 at tt, and the replica's NAND copy, starved by a device with its gate at vdd, slows more from tt to ss than the DCO's stage 3, which is starved from the bias block. The replica's run load was a 36 um nfet against the DCO's 40 um run device. The first fine SAR result therefore carried a band and corner dependent bias.

The replica's run load is now the DCO's run device, 40 um in 14 fingers. The NAND copy cannot follow the band without the band code, or the corner without the DCO's bias, and both would need new ports on the block. The residual is therefore measured at each corner and given to the loop model, and the controller's restart-bias register takes the value at tt.

## Measurement

`restart_residual(header, netlist, workdir, vdd, band, fine, ratio)` in benches/detector.py runs the bias block, the DCO, the divider and the detector. The reference and dco_run come through sky130_fd_sc_hd__inv_2 as in the top level, and the codes through kit inverters from fixed sources. The DCO output carries two sky130_fd_sc_hd__inv_1 for the counter and buffer inputs and 10 fF of wire. dco_run rises 400 ps after a reference edge, and the restart flop releases the DCO on the next one. The residual is the fourth feedback edge after the release, less the replica_out edge of the reference edge that released the DCO, less 4N DCO periods. The period is the mean over the last N periods before that feedback edge. The residual includes the DCO's short first periods after a restart, which the replica does not copy, and it is negative when fb comes early.

A short first run at 10 ps steps gives the DCO period, so that the second run, at 50 steps a DCO period, stops 1.5 ns plus 10% after the fourth feedback edge. One residual takes about a minute of one core.

## Results

Schematic, fine code 128, without mismatch. The LSB column divides by 96 ps, the phase that one fine LSB (about 0.12% of frequency) gathers over four reference periods at N = 16.

| Band | N | tt, 27 C, 1.8 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|---|
| 0 | 16 | -325 ps (-3.4 LSB) | -528 ps (-5.5 LSB) | -216 ps (-2.3 LSB) |
| 0 | 8 | -374 ps | -448 ps | -251 ps |
| 16 | 16 | -161 ps (-1.7 LSB) | -331 ps (-3.5 LSB) | -95 ps (-1.0 LSB) |
| 16 | 8 | -207 ps | -148 ps | -122 ps |
| 31 | 16 | -28 ps (-0.3 LSB) | -108 ps (-1.1 LSB) | -26 ps (-0.3 LSB) |
| 31 | 8 | -7 ps | -145 ps | 20 ps |

The residual depends on N as well as on the band, by up to 183 ps (ss, band 16), because the DCO does not reach its steady period in the first cycles after a restart. It runs fast for about ten cycles, and the floating bottom plates of its bank units settle over tens of cycles (note "DCO design"), so the last N periods before the fourth feedback edge differ from the mean of all 4N. The loop model takes, at each band, the record nearest in N.

At the codes that give 800 MHz at tt (band 4 at fine 110, and band 5 at fine 157, with N = 16) the residual is -289 ps and -283 ps, or -3.0 and -2.95 LSB. The reset value of the restart-bias register is therefore -3. The fine SAR ends 3 LSB below the lock code because fb comes early, and the register is subtracted from its result. At the other corners the first SAR result then keeps the difference from tt, up to 2.5 LSB at ss and band 0, until the register is relearned at lock.

## Starving device

A NAND copy without its starving device was tried with the DCO of the previous revision, at band 16, fine 128 and N = 16. It moved the residual from -178 ps to -32 ps at tt but from -119 ps to 100 ps at ss, so the spread between the two corners grew from 59 ps to 132 ps. The starving device was kept.
