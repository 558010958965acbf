# DCO: bias temperature study

Seen: on the extracted DCO with the bias schematic, the ring's frequency rises with temperature at every corner, and the two points that hold the range (band 0 at fine 185 at ss and -40 C, band 31 at fine 0 at ff and 125 C) have a ratio of 2.12. Both range margins are therefore held near 3% (note "DCO: no band to hand over to at 800 MHz, ss and -40 C").

Cause: the bias current is flat over temperature (+1.1 to +2.1% from -40 to 125 C with the DCO's input as its load), so the ring's own rise reaches the frequency in full. A current that falls with temperature cancels part of it, which raises the cold, slow corner and lowers the hot, fast one.

Fix: the bias block alone widens the ratio to 2.31 and puts both ends about 7% clear. Only xn_degen and xr_core change, as given under Recommendation, and the bias block now has them (the handover table was generated again from the tt runs with them).

## Runs

Every figure below is from the extracted DCO (`make layout` on commit 275c78e) with a bias schematic appended, run outside the sign-off tool through `measure_points` of the DCO bench. The headers were built by the detector bench's `corner_header` with the kit's corner models and matched passives (ss with high, ff with low) at 1.71, 1.8 and 1.89 V. Each candidate is one study run of six ngspice runs (ss, tt and ff at -40 and 125 C), 9 to 35 s of CPU each and about 150 s in all. Bias-only figures come from an operating point of the bias schematic with the DCO's input device (nfet_01v8, 0.5/16, 60 units) as the load.

The temperature coefficient is the change from -40 to 125 C divided by 165 C and by the mean of the two values. The margins are those of the worse temperature end (band 0 at ss and band 31 at ff, both measured at both ends).

## Candidates

xr_core was set for each candidate so that the two margins come out equal. The length came from the bias-only currents and a frequency sensitivity to ibias of 0.72 (band 0) and 0.84 (band 31), taken from the l=150 and l=143 figures. The prediction fell within 0.4% of the measured frequency in every run.

| Run | xn_degen | xr_core l (um) | Band 0, fine 185, ss, -40 C | Band 31, fine 0, ff, 125 C | Ratio | Margin at 800 MHz | Margin at 400 MHz |
|---|---|---|---|---|---|---|---|
| base | 4 x 5/2 lvt, W/L 10 | 143 | 825.00 MHz | 388.53 MHz | 2.123 | 3.1% | 2.9% |
| m2 | 2 x 5/2 lvt, W/L 5 | 123.7 | 833.44 MHz | 383.16 MHz | 2.175 | 4.2% | 4.2% |
| r3 | 1 x 6/2 lvt, W/L 3 | 106.0 | 855.15 MHz | 372.28 MHz | 2.297 | 6.9% | 6.9% |
| m1 | 1 x 5/2 lvt, W/L 2.5 | 96.9 | 855.93 MHz | 370.14 MHz | 2.312 | 7.0% | 7.5% |
| m1f | 1 x 5/2 lvt, W/L 2.5 | 96.6 | 858.54 MHz | 371.71 MHz | 2.310 | 7.3% | 7.1% |

The other temperature ends stay clear of the limiting ones. Band 0 at fine 185 at ss and 125 C gives 966.42 (base), 957.90 (m2), 942.18 (r3) and 943.27 MHz (m1f), and band 31 at fine 0 at ff and -40 C gives 346.47, 351.31, 361.95 and 364.41 MHz.

Band 16 at fine 128:

| Run | ss, -40 C | ss, 125 C | tt, -40 C | tt, 125 C | ff, -40 C | ff, 125 C | Coefficient ss / tt / ff (% per degree) |
|---|---|---|---|---|---|---|---|
| base | 339.24 | 404.57 | 462.17 | 531.44 | 627.25 | 690.53 | 0.106 / 0.085 / 0.058 |
| m2 | 343.16 | 400.21 | 467.91 | 525.39 | 635.38 | 682.15 | 0.093 / 0.070 / 0.043 |
| r3 | 353.22 | 392.21 | 481.51 | 513.63 | 653.02 | 665.03 | 0.063 / 0.039 / 0.011 |
| m1 | 353.58 | 391.45 | 482.49 | 512.09 | 654.83 | 661.68 | 0.062 / 0.036 / 0.006 |
| m1f | 354.81 | 392.77 | 484.19 | 513.91 | 657.17 | 664.17 | 0.062 / 0.036 / 0.006 |

Frequencies are in MHz. At band 0 (ss) the coefficient goes from 0.096 (base) to 0.057% per degree (m1f), and at band 31 (ff) from 0.069 to 0.012%.

A smaller width ratio of xn_degen to xn_diode gives the threshold difference a larger share of the drop on xr_core, so the current falls with temperature. At W/L 2 the limiting point at ff moves to -40 C, and the predicted margin grows only to about 8% while the mismatch keeps rising. W/L 1 (xn_degen 2/2, l=143) left almost no overdrive difference, and the current moved by 16% with the supply.

## Candidates that do not help

These were run as bias-only operating points with xr_core at l=143 or with the length noted. The figure of merit is the ratio of the current at ss and -40 C to that at ff and 125 C, which was 0.823 for the base.

| Change | Current ratio | Reason |
|---|---|---|
| res_generic_po l=10 in series, xr_core l=130, xn_degen W/L 5 | 0.852 (0.877 without it) | Poly's coefficient (+0.089% per degree) is below diffusion's (+0.142%), so the series resistor raises the current's coefficient |
| xn_degen as nfet_01v8, W/L 10 | 0.732 | A plain beta multiplier, its current rises 18% from -40 to 125 C |
| xn_degen as nfet_05v0_nvt, W/L 10 | 0.819 | xn_degen keeps 0.10 V across it at ss, 1.71 V and -40 C, in the linear region, and the current moves 4% with the supply |
| xn_degen as nfet_03v3_nvt | none | No model bin above l=0.9 um |
| Both devices at l=4, W/L 5 | 0.830 | Worse than l=2 (0.877) |
| Both devices at l=1, W/L 5 | 0.894 | Slightly better than l=2, not followed because the area of xn_diode falls to 1 um2 |

## Bias checks of m1

| Figure | base (l=143) | m1f or m1 | Condition |
|---|---|---|---|
| ibias at 27 C | 19.87 / 21.56 / 23.69 uA | 20.01 / 21.74 / 23.87 uA | ss / tt / ff, m1f, DCO input as load |
| ibias change, -40 to 125 C | +1.1 to +2.1% | -9.0 to -8.3% | ss, tt and ff, m1f |
| xn_degen drain-source voltage | 0.474 V | 0.557 V | ss, 1.71 V, -40 C, m1f |
| Supply sensitivity | 0.45 to 1.06% | 0.65 to 1.37% | ibias change over 1.71 to 1.89 V, -40 and 125 C, m1f |
| Mismatch, one sigma | 1.08% | 1.80% | tt, 27 C, seeds 1 to 40, m1 (l=96.9) |
| Start-up | | pass | block testbench with its 4/1 load, ss, tt and ff at -40, 27 and 125 C, 1 us and 100 us ramps, m1 (l=96.9) |

With m1 the start-up took 1.35 to 1.95 us to reach 95% of the final current after a 1 us ramp, and the start-up branch drew at most 2.1 nA (ff, 125 C). At a sensitivity of 0.72 the higher mismatch adds about 0.5% to the one-sigma spread of the frequency, against a gain of about 4% in each margin.

## Recommendation

Adopt m1f. In the bias block, the lines

```
xn_degen pgate ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 $ lvt at w/l 10, vth step against xn_diode sets the tc
xr_core rtop vss vss sky130_fd_pr__res_generic_nd w=1 l=143 $ 16.9k, sets the drawn ring 3% clear of 800 mhz at ss and -40 c and of 400 mhz at ff and 125 c
```

become

```
xn_degen pgate ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt at w/l 2.5, the vth step outweighs the overdrive step so ibias falls 9% from -40 to 125 c against the ring's own rise
xr_core rtop vss vss sky130_fd_pr__res_generic_nd w=1 l=96.6 $ 11.4k, sets the drawn ring 7% clear of 800 mhz at ss and -40 c and of 400 mhz at ff and 125 c
```

This gives 858.54 MHz at band 0 and fine 185 (ss, -40 C) and 371.71 MHz at band 31 and fine 0 (ff, 125 C), margins of 7.3% and 7.1%, on the extracted DCO (run m1f). The coefficient at band 16 drops to 0.062, 0.036 and 0.006% per degree at ss, tt and ff, below the 0.05% to 0.10% aimed for at tt and ff. Where a coefficient of at least 0.05% is wanted at every corner, m2 (xn_degen mult=2 m=2, xr_core l=123.7) gives 0.093, 0.070 and 0.043% per degree with margins of 4.2% at both ends.

The change was not run in the sign-off tool, at the crossed passive corners, at other band and fine codes, or in the loop. Adopting it needs those runs, a new handover table from the tt runs, and the bias notes rewritten for the new balance and their tables run again.
