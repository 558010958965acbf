# Model: the bias path's noise read low at 1 MHz

Seen: a development script that splits the model bench's phase-noise measurement by device (model/blocks.py `phase_noise`, unchanged, with each device's density kept) gave -91.04 and -115.26 dBc/Hz at 1 and 10 MHz on the cell of 18e9e95 at tt, as the model bench does (-91.06 and -115.28, tests/cases/model_tt.json). With the proxy groups' simulated densities in place of their fits the same run gave -86.2 dBc/Hz at 1 MHz (-88.8 at ss, -84.0 at ff) and the same figure at 10 MHz.

Cause: the model fits each proxy group, the starving devices and the bias block, with a white and a 1/f term weighted on relative error from 100 kHz to 25 MHz. The noise that reaches the ring through ibias (the bias block, the diode xmn_in and the cascode bias) was low-passed near 0.5 MHz by the unit array's gate capacitance, so its density is flat 1/f up to that corner and then falls about 20 dB a decade faster. The fit reads that group 15 to 19 dB low at 1 MHz and right at 10 MHz. The starving group, which holds xmn_in and the cascode bias, read 0.5 to 2.7 dB low.

Fix: not yet in the measurement, which keeps its two-term fit because the model's injected noise is a white frequency noise and a seeded 1/f generator. The DCO of 987ac33 filters the reference (xr_ref into the array's gates, near 35 kHz) and the cascode bias (xr_vcas into xc_vcas), so the paths that the fit misread lie at least 15 dB under the total at 1 MHz on the drawn cell of 15f971a at tt, and there the fitted and the simulated totals agree within 0.2 dB (-94.15 against -94.29 dBc/Hz at 1 MHz). The key model_noise_fit in signoff/pending keeps the measurement's limit open.
