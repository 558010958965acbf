# Detector restart residual

The replica of the restart path matches the DCO's release at one band and one corner only. The real release runs from 470 ps at band 0 to 690 ps at band 31 at tt, and the replica's NAND copy, starved by a device with its gate at vdd, slows more from tt to ss than the DCO's stage 3, which is starved from the bias block. The replica's run load was a 36 um nfet against the DCO's 40 um run device. The first fine SAR result therefore carried a band and corner dependent bias.

The replica's run load is now the DCO's run device, 40 um in 14 fingers. The NAND copy cannot follow the band without the band code, or the corner without the DCO's bias, and both would need new ports on the block. The residual is therefore measured at each corner, at both ends of the temperature range as well as at the corner's own temperature, and given to the loop model. The controller's restart-bias register takes the value at tt and 27 C.

## Measurement

`restart_residual(header, netlist, workdir, vdd, band, fine, ratio, period, temp_c)` in benches/detector.py runs the bias block, the DCO, the divider and the detector. The reference and dco_run come through sky130_fd_sc_hd__inv_2 as in the top level, and the codes through kit inverters from fixed sources. The DCO output carries two sky130_fd_sc_hd__inv_1 for the counter and buffer inputs and 10 fF of wire. dco_run rises 400 ps after a reference edge, and the restart flop releases the DCO on the next one. The residual is the fourth feedback edge after the release, less the replica_out edge of the reference edge that released the DCO, less 4N DCO periods. The period is the mean over the last N periods before that feedback edge. The residual includes the DCO's short first periods after a restart, which the replica does not copy, and it is negative when fb comes early.

A short first run at 10 ps steps gives the DCO period, so that the second run, at 50 steps a DCO period, stops 1.5 ns plus 10% after the fourth feedback edge. The model bench passes the period from its own DCO table and skips the first run.

The model bench (`measure()` in model/blocks.py) runs six points at each temperature of its DCO table, which are -40 C, 125 C and the corner's own temperature. At bands 0, 16 and 31 it takes the fine code whose frequency in that temperature's table is nearest 800 MHz for N = 16 and nearest 400 MHz for N = 8. A `.temp` card after the corner header sets the temperature of each run, and the run fails unless its log shows that temperature. Each record carries band, fine, ratio, temp_c and seconds.

`RestartResidual` in model/plant.py takes, at each measured temperature and band, the record nearest in ratio and then in fine code, and interpolates linearly in band. Between measured temperatures it interpolates linearly, and below -40 C or above 125 C it holds the value of the nearest end, because no run is made outside that range. A record without temp_c is read at the corner's own temperature, where the bench measured it before temperatures were recorded, and where the loop bench measures its own residual. Parameters without a temp_c of their own then fail, as does a temp_c that is not a number.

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

The residual depends on N as well as on the band, by up to 183 ps (ss, band 16), because the DCO does not reach its steady period in the first cycles after a restart. It runs fast for about ten cycles, and the floating bottom plates of its bank units settle over tens of cycles (note "DCO design"), so the last N periods before the fourth feedback edge differ from the mean of all 4N. The loop model takes, at each temperature and band, the record nearest in N.

At the codes that give 800 MHz at tt (band 4 at fine 110, and band 5 at fine 157, with N = 16) the residual is -289 ps and -283 ps, or -3.0 and -2.95 LSB. The reset value of the restart-bias register is therefore -3. The fine SAR ends 3 LSB below the lock code because fb comes early, and the register is subtracted from its result. At the other corners the first SAR result then keeps the difference from tt, up to 2.5 LSB at ss and band 0, until the register is relearned at lock.

## Temperature

Extracted DCO (`make layout`) with the schematics of the other blocks. The figures come from `signoff sim signoff/dufsarclock.toml model --corner tt --out build/model_tt`, run on the code of commit 8ffb291.

| Band | N | Fine code | -40 C | 27 C | 125 C |
|---|---|---|---|---|---|
| 0 | 16 | 0 | 52 ps | -29 ps | -146 ps |
| 0 | 8 | 0 | 23 ps | -60 ps | -179 ps |
| 16 | 16 | 255 | 119 ps | 63 ps | -14 ps |
| 16 | 8 | 11 at -40 C, else 0 | 286 ps | 180 ps | 46 ps |
| 31 | 16 | 255 | 249 ps | 157 ps | 102 ps |
| 31 | 8 | 255 | 278 ps | 169 ps | 99 ps |

From -40 to 125 C the residual falls by 133 to 240 ps, or 1.4 to 2.5 LSBs, which is as much as it moves over the bands. It is close to linear in temperature at bands 0 and 16, while at band 31 the 27 C value lies up to 37 ps below the straight line from -40 to 125 C. At N = 16 band 16 lies within 4 ps of the line through bands 0 and 31 at 27 and 125 C, but 35 ps below it at -40 C. Where both ratios share a fine code (bands 0 and 31) they differ by up to 33 ps, and at band 16, where the codes differ, by 60 to 167 ps. No point can therefore be left out at the far temperatures without an error of about 30 ps or more, so all six are run at each temperature. A restart run took 16 to 17 s of CPU at N = 8 and 26 to 30 s at N = 16, timed run by run. The 12 runs at -40 and 125 C add about 260 s of CPU at tt, and the tt corner's block measurement took 857 s in all against 542 s on c78366d. The ss and ff corners add six runs each, about 130 s.

The loop model was also run on the saved tt parameters by a short script, which is not kept. The fine search result (the integral when tracking starts) moved by up to 2 LSBs with the new residuals, toward the code that gives the target (at 125 C from 155 to 153 at N = 16, band 6, and from 138 to 136 at N = 8, band 25, against 153.1 and 136.2). Cold lock stayed at 118 reference cycles and relock at 54 at every ratio and temperature, because the lock flag comes a fixed 16 cycles after tracking starts. Shifting every residual by 400 ps either way left both counts unchanged.

The other corners were not run through the model bench. Their residuals at the far temperature come from development runs of `restart_residual` on the code of 8ffb291, with the header, netlist and DCO tables of model bench runs on c78366d, whose own-temperature records fill the other column. The fine codes differ between the columns because each comes from its own temperature's table. Unmarked codes are 0 at band 0 and 255 at bands 16 and 31.

| Band | N | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| 0 | 16 | 214 ps (fine 126) | -116 ps (fine 37) | 56 ps | -116 ps |
| 0 | 8 | 329 ps | -145 ps | 42 ps | -141 ps |
| 16 | 16 | 289 ps | 95 ps | 104 ps | -8 ps |
| 16 | 8 | 302 ps (fine 227) | 135 ps (fine 145) | 225 ps (fine 0) | 26 ps (fine 0) |
| 31 | 16 | 357 ps | 126 ps | 191 ps | 83 ps |
| 31 | 8 | 294 ps | 152 ps | 340 ps (fine 49) | 139 ps (fine 40) |

At ss the residual moves by 142 to 474 ps over the range, or up to 4.9 LSBs. In the loop model on these records the fine search result at ss, N = 16 and -40 C moved from 124 to 129 against a target of 125.9, and cold lock and relock again stayed at 118 and 54 cycles at both corners.

## Starving device

A NAND copy without its starving device was tried with the DCO of the previous revision, at band 16, fine 128 and N = 16. It moved the residual from -178 ps to -32 ps at tt but from -119 ps to 100 ps at ss, so the spread between the two corners grew from 59 ps to 132 ps. The starving device was kept.
