# Bias

The bias block is a beta-multiplier current reference built from two nfets of different threshold voltage. It sources ibias into the DCO's diode-connected input nfet.

Since the DCO was drawn, the core is set so that its current falls with temperature against the ring's own rise: xn_degen is one lvt device of 5/2 (W/L 2.5) and xr_core is 96.6 um long (11.4 kohm). It then gives 20.0, 21.7 and 23.9 uA at 27 C at ss, tt and ff, falling 8.3 to 9.0% from -40 to 125 C, and starts in under 2 us (bias temperature study, schematic). The rest of this note describes the first, flat core (W/L 10, l=150), and its tables were not run again for the new one.

## Circuit

xn_diode (nfet_01v8, W/L 2/2) is diode-connected and fed by xp_mirror. xn_degen (nfet_01v8_lvt, four fingers of 5/2, so W/L 10) shares its gate and returns its current through xr_core to vss. The pfet mirror xp_diode and xp_mirror forces the two branch currents to be equal, so the drop on xr_core is the difference of the two gate-source voltages. xp_out is a third copy of the mirror and drives ibias 1:1.

That difference has two parts with opposite temperature coefficients. The overdrive difference grows with temperature as mobility falls, as in any beta multiplier. The threshold difference shrinks, because the threshold of the regular nfet falls faster with temperature than that of the lvt nfet, whose source sits about 0.35 V above vss. At tt the two parts are:

| Temperature | Threshold difference | Overdrive difference | Drop on xr_core |
|---|---|---|---|
| -40 C | 50 mV | 266 mV | 316 mV |
| 27 C | 30 mV | 323 mV | 353 mV |
| 125 C | 3 mV | 396 mV | 399 mV |

The drop grows by 26% from -40 to 125 C, the same as the rise of res_generic_nd (+0.14% per degree), so the current stays flat. The width ratio of 10 sets the balance, and the length of xr_core (w 1 um, l 150 um, 17.7 kohm at 27 C) sets the level.

The pfets are pfet_01v8_lvt with L = 8 um (eight fingers of 10/8). The lvt type is needed for headroom at 1.71 V, and the length keeps the supply and output sensitivities near 1%.

## Start-up

The start-up branch is a latch that holds kick_n low from power-up. While kick_n is low, xp_kick sources a few uA into ngate. xp_sense is a half copy of the mirror and pulls kick_n up against xn_hold (2 to 6 uA) once the core runs. The inverter xp_inv and xn_inv then turns xn_hold off, and kick_n rises to vdd. In that state every start-up device has zero bias current and only leaks. xc_hold (a 10 x 10 um MIM) keeps kick_n low while a fast supply edge couples it through the drain of xp_sense.

The core also has no stable zero-current state, because near zero current the wide lvt device conducts far more than xn_diode at the same gate voltage. With xp_kick removed it still starts from leakage, in up to 12 us after a 1 us ramp (ss, -40 C). The latch shortens that to under 2 us and does not re-arm until the supply has been at 0 V. A dip that stops the core while the latch is released is therefore recovered by the core alone.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | |
| ibias | output | 20 uA sourced into a diode-connected nfet, compliance 0.3 to 1.1 V |

## Results

All figures are schematic simulations with a diode-connected nfet_01v8 of W/L 4/1 on ibias. The corner rows come from the block testbench (benches/blocks/bias.spice) with its header set to each corner. The fs and sf rows used headers built from the kit's fs and sf files in the same way.

| Corner, supply | ibias at -40 C | at 27 C | at 125 C | spread over -40 to 125 C |
|---|---|---|---|---|
| tt, 1.8 V | 19.72 uA | 20.01 uA | 19.78 uA | 1.45% |
| ss, 1.71 V | 18.18 uA | 18.44 uA | 18.19 uA | 1.43% |
| ff, 1.89 V | 21.62 uA | 21.97 uA | 21.82 uA | 1.61% |
| fs, 1.8 V | 19.99 uA | 20.30 uA | 20.14 uA | 1.50% |
| sf, 1.8 V | 19.44 uA | 19.73 uA | 19.49 uA | 1.48% |

The spread is the range over 12 temperatures in steps of 15 C, divided by the 27 C value. The steepest local slope is 0.041% per degree. The process and resistor corners move the current by -8% (ss) and +10% (ff), and the DCO's range must absorb that.

| Figure | Value | Condition |
|---|---|---|
| Supply sensitivity | 0.84 to 1.06% | ibias change from 1.71 to 1.89 V, tt, ss and ff at -40, 27 and 125 C |
| Output compliance | 0.70 to 1.17% | ibias change from 0.3 to 1.1 V on ibias, corner supply, -40 to 125 C |
| Power | 108 uW | tt, 1.8 V, 27 C, 20 uA delivered included |
| Power, largest | 124 uW | ff, 1.89 V, 27 C |
| Voltage on ibias | 0.72 to 0.83 V | with the 4/1 load, every corner and temperature |
| Voltage on ibias | 0.50 to 0.66 V | with 160 fingers of 0.5/1 (the DCO's input at the time of writing), current 0.2% higher |

## Start-up results

The testbench ramps vdd from 0 V with every node at 0 V (transient with uic), at -40, 27 and 125 C, with a 1 us ramp and a 100 us ramp. It checks that ibias settles within 0.5% of the operating point, that kick_n ends at vdd and that the start-up devices draw less than 100 nA. Every case passes.

| Corner | 95% of final, 1 us ramp | 95% of final, 100 us ramp | Start-up branch current when running |
|---|---|---|---|
| tt | 1.38 to 1.61 us | 70.2 to 72.4 us | at most 0.32 nA |
| ss | 1.52 to 1.72 us | 74.8 to 75.5 us | at most 0.05 nA |
| ff | 1.29 to 1.52 us | 66.0 to 70.4 us | at most 2.1 nA (125 C, leakage) |

Times are from the start of the ramp. With the 100 us ramp ibias follows vdd, so the 95% point falls when vdd passes about 1.2 V. A wider run of 45 cases (tt, ss, ff, fs and sf, at -40, 27 and 125 C, with ramps of 10 ns, 1 us and 100 us) also passed.

## Adjusting the temperature coefficient

The DCO's frequency at fixed codes also depends on temperature through its own devices. If the loop needs a tilted bias current, the two knobs below were simulated at tt with xr_core retrimmed to 20 uA at 27 C.

| Change | ibias change from -40 to 125 C |
|---|---|
| xn_degen m = 2, xr_core l = 129.8 um | -2.9% |
| xn_degen m = 3, xr_core l = 142.3 um | -0.7% |
| xn_degen m = 4, xr_core l = 150 um (as built) | +0.3% |
| xn_degen m = 6, xr_core l = 159.6 um | +1.4% |
| m = 4, xr_core l = 100.3 um in series with res_high_po w 1 um, l 16.9 um | +8.2% |
| m = 4, xr_core l = 75.6 um in series with res_high_po w 1 um, l 25.9 um | +12.0% |

## Crossings

The block testbench was run once at the crossings of the ranges, with the kit's passive corners swapped into the process corner as the sign-off tool does. It sweeps -40, 27 and 125 C itself, so each row covers both temperature ends, and start-up passed in every row (95% of the final current within 1.30 to 1.72 us of a 1 us ramp and 63 to 83 us of a 100 us ramp).

| Devices, passives, supply | ibias at -40 C | at 27 C | at 125 C | spread over -40 to 125 C |
|---|---|---|---|---|
| ss, high, 1.71 V | 18.16 uA | 18.44 uA | 18.21 uA | 1.5% |
| ff, low, 1.71 V | 21.43 uA | 21.78 uA | 21.61 uA | 1.6% |
| ff, high, 1.89 V | 16.15 uA | 16.14 uA | 15.64 uA | 3.2% |
| ss, low, 1.71 V | 24.66 uA | 25.52 uA | 25.97 uA | 5.1% |

Where the resistor corner runs against the transistor corner, the current at 27 C moves by -19% and +28% from its value at tt, and the balance between the threshold and overdrive terms shifts, so the current leans with temperature. The DCO with this block (the committed dco and bias netlists, band 0 and band 31 at fine 128) then moves by 0.004 to 0.077% per degree from -40 to 125 C, against 0.063 to 0.081% per degree at ss with high passives and 0.021 to 0.030% at ff with low ones. The steepest part, from -40 to 27 C, is at most 0.099% per degree at the crossings and 0.107% at ss with high passives, so the crossings stay inside the DCO's budget of 0.15% per degree.

## Mismatch and what was not simulated

A mismatch run of 40 samples (the kit's mismatch switch on, tt, seeds 1 to 40) gave 19.96 uA mean at 27 C with a spread of 2.0% (one sigma), mostly from the threshold of xn_diode (1.9 mV one sigma). The change from -40 to 125 C stayed between -0.3% and +1.0% in every sample. Supply rejection above DC and the noise of ibias were not simulated.
