# DCO noise: random jitter led by the starving bias

Seen: on the first DCO the model bench estimated 61.6 ps rms (tt), 47.1 ps (ss) and 73.4 ps (ff) from 100 kHz to 25 MHz at 800 MHz, against the specification's 15 ps. Nearly two thirds of the frequency noise that vbp and vbn carried at 1 MHz came from the vbn diode xmn_copy and most of the rest from the current reference (xmn_in, xmn_fix, the bias block and xmp_sum).

Cause: the ring's sources and sinks copy the noise current of small diodes carrying a tenth and a twentieth of their current. A mirror of ratio K adds about K times the output device's own noise, and the vbn diode's noise reaches all three sinks at once. The fixed part and the DAC carry only 57 to 90 uA in all, so their thermal noise is large against their current, and xmp_sum multiplies it by ten. The cascode bias's noise reached vbp through the DAC cascodes above a few MHz, where the loop's 20 dB of peaking weighs most.

Fix: the vbn diode carries a sink's current, the current reference runs at 1.67 times its old unit current, vcas is filtered, and the sources are widened so that the DAC keeps its headroom:

| Device | Before | After |
|---|---|---|
| xmp_copy | 1.25/0.5 um, half the sum | 50/0.5 um, equal to a source |
| xmn_copy | 1.8/0.5 um, 1/20 of a sink | 50.4/1 um, a sink's current |
| xmn_in | 152 units, 132 nA each | 91 units, 220 nA each |
| xmp_sum | 2.5/0.5 um, 1/10 of a source | 9.375/0.5 um, 3/16 of a source |
| xmp_src1 to 3 | 25/0.5 um | 50/0.5 um |
| xmn_cbref | 20 units | 10 units (2.2 uA) |
| xc_vcas | none | 30 x 30 um cap_mim_m3_1 on vcas |
| xmp_dump | 1/0.5 um | 3.75/0.5 um |
| xmn_steer7, xmn_dump7, xmn_dummy7 | 0.42/0.15 um | 0.84/0.15 um, for 34 uA |

The higher unit current leaves the DAC's units with a larger saturation voltage. The wider sources lower vbp's source-gate voltage by about 0.2 V, which the cascodes take up, and bit 7's switches are doubled because at 34 uA the minimum switches pulled its cascode into triode at ss and 125 C. With 2.5 times the unit current the units and bit 7's cascode left saturation at ss even so, and with 5 times the cascodes were in triode at tt.

## Results

Random jitter is the model bench's estimate from .noise and the impulse sensitivity function, on block parameters measured on the schematic at each corner. Power is the supply current of the bias, DCO and output buffer at band 4 fine 110, tt and 27 C, in a development deck with the bench's sources and loads. Of it the DCO alone draws 1.48 mA (2.66 mW) after attempt 3, against 0.83 mA before, because the vbn branch now carries about 0.7 mA against 35 uA.

| Attempt | Change | rj tt | rj ss | rj ff | Supply current at 800 MHz |
|---|---|---|---|---|---|
| 1 | first DCO | 61.6 ps | 47.1 ps | 73.4 ps | 1.29 mA |
| 2 | vbn diode at a sink's current | 42.5 ps (39.5 ps) | | | |
| 2 | and the cap on vcas | 32.7 ps | | 33.0 ps | 1.93 mA |
| 3 | the above, 1.67 times the unit current, wide sources | 29.0 ps | 29.5 ps | 31.6 ps | 1.93 mA |

Attempt 2 was measured with model/blocks.py's phase-noise measurement on the netlist under test and the rest of the first attempt's parameters at the same corner, with 20 uA bias injections (the figure in parentheses, and the vcas rows) or the bench's 1 uA (see "DCO noise: bias gains read from a 1 uA injection"). Attempt 3 is the model bench at each corner, with its 1 uA injections. Rings of the same devices at carriers within 2% of each other gave ring-only estimates from 7.6 to 12.3 ps, so differences of 2 to 3 ps between designs are not resolved.

At tt the remaining starving noise comes mostly from the fixed part's thermal noise, the vbn diode, xmp_sum and xmn_in. The ring alone gives about 9 to 12 ps through the loop, so 15 ps would need the rest cut by a further factor of about three in power. That needs a larger unit current (or more units) in the fixed part and the DAC, with cascodes and switches resized for it, or a filter with less peaking. A vcas cap four times larger (7.2 pF) moved the estimate at tt from 29.0 to 28.0 ps only, too little for its 3600 um2.

The dco bench at tt, ss and ff (-40 and 125 C) meets every row: lowest frequency 190.1 MHz at most (ss, 125 C), highest 907.3 MHz at least (ss, -40 C), least overlap 74.1 MHz, least fine span 3.66 band steps (ss, 125 C). The DAC bench gives a least step of 0.76 to 0.94 LSB over its 20 samples at tt. The fine LSB at 800 MHz and tt is 0.147% (0.131% before), and the band steps of the handover table fell by 2 to 4 LSBs. Cold lock, relock and ramp are unchanged at tt (118 cycles, 54 cycles, 1.28 ns) and the tracking bandwidth is 4.12 to 4.19 MHz over the corners.

## Loop filter

`python3 -m model --rows` reruns the model bench's rows with other taps in the gain register. On the parameters of attempt 3, every set of taps with a corner under 5 MHz keeps at least 18.5 dB of peaking. The best is s(n) + s(n-1) + s(n-3):

| Taps | Corner | rj | Cold lock | Relock | Ramp peak |
|---|---|---|---|---|---|
| s(n) + s(n-1) + s(n-4), reset value | 4.12 to 4.19 MHz | 29.0 to 31.6 ps | 118 | 54 | 1.28 to 1.77 ns |
| s(n) + s(n-1) + s(n-3) | 4.72 to 4.85 MHz | 24.7 to 27.7 ps | 119 | 54 | 1.31 to 1.54 ns |
| all five taps | 4.45 to 4.49 MHz | 25.5 to 28.3 ps | 119 | 54 | 1.78 to 2.07 ns |

The ranges are over tt, ss and ff. The reset value's row is the model bench's own, and the others come from the study, whose runs take one edge more before enable (119 cycles there for the reset value too). No ramp slipped or dropped lock. s(n) + s(n-1) + s(n-2) gives 22.3 ps at tt but a 5.65 MHz corner.

## Restart and code changes

Averaged over 1.2 ns, vbp and vbn now come within 10% of their new level 4.2 ns after a code step from 110 to 127, against 6.9 ns (vbp) and 9.6 ns (vbn) before, well inside a reference cycle. After the 127 to 128 carry at band 4 a period differs from its settled value by at most 8.4 ps, and 21.5 ps of phase gathers over the next 12 ns, against 10.7 ps and 29.5 ps before. The stiffer diodes absorb the restart kick sooner, so the restart residual that the model bench measures (N 16, the first DCO in parentheses) moved as follows:

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | -101 ps (-320) | -377 ps (-403) | 30 ps (-199) |
| 16 | -47 ps (-201) | -57 ps (-140) | 37 ps (-121) |
| 31 | 90 ps (-53) | -29 ps (-170) | 171 ps (-22) |

The spread over the corners at band 0 grew from 204 to 407 ps, and cold lock stays at 118 cycles at every corner.

At 800 MHz (band 4, fine 110, N 16) the detector bench's restart residual at tt is -108 ps, about -1 LSB, against the restart-bias register's reset value of -3.

## The finer DCO (987ac33)

The redesign for the finer fine LSB (see "DCO: a finer fine LSB with even band steps") was also aimed at 4 dB less phase noise at 1 and 10 MHz from 800 MHz. A development script that splits the model bench's own measurement by device named the sources of the cell drawn at 18e9e95. At 10 MHz the leaders were the fixed part's thermal noise (xmn_fix, -119.8 dBc/Hz at tt), xmp_sum (-123.0), xmn_copy (-126.9) and the sinks (about -129 each). At 1 MHz the noise that reaches the ring through ibias led (the bias block's diodes, xmn_in), and after the first changes the small devices of the cascode bias (xmn_casb, xmn_cbref, xmp_cb, xmp_cbcopy, together about -93 dBc/Hz).

| Change | Sources it acts on |
|---|---|
| 1050 fixed units, xmp_sum at 7 fingers | the fixed part's and xmp_sum's thermal noise, against 2.3 times the current |
| xr_ref, about 50 kohm into the array's gates | the bias block and xmn_in, filtered near 35 kHz |
| xr_vcas, about 400 kohm into xc_vcas | the cascode bias, filtered near 200 kHz |
| xmn_copy at l=2 | its flicker noise |
| sinks at half width | their thermal noise, at a higher overdrive |

Free-running L(f) at 800 MHz, dBc/Hz at 1 MHz and 10 MHz, from the model bench's estimate:

| Corner | Cell of 18e9e95 | Cell of 987ac33 | Change |
|---|---|---|---|
| tt | -91.1 / -115.3 | -93.5 / -116.7 | -2.5 / -1.4 dB |
| ss | -92.0 / -115.7 | -94.4 / -116.9 | -2.4 / -1.2 dB |
| ff | -90.2 / -114.9 | -92.0 / -116.2 | -1.8 / -1.3 dB |

The old cell's tt figures are tests/cases/model_tt.json, its ss and ff figures the development script's, which reproduces the model bench's estimate within 0.1 dB at tt. The new cell's are the model bench under `signoff sim` on a5a4416. By source group on the new cell at tt, at 1 and 10 MHz: starving thermal -99.9 / -119.9, starving flicker -98.8 / -128.8, ring thermal -100.6 / -120.6, ring flicker -99.1 / -129.1, bias -123.0 / -152.9.

The 4 dB was not reached. At 1 MHz the estimate understates the old cell (see "Model: the bias path's noise read low at 1 MHz"): with the simulated density of the proxy groups the old cell gave -86.2 dBc/Hz at tt and the drawn cell of 15f971a -94.3, so at that offset the filters took about 8 dB. At 10 MHz the fixed part and the sinks still lead (-122.7 and about -126 each on the cell of 15f971a at tt), and the ring's own noise (-120.6) is not far below. The next steps are a fixed part at a higher overdrive (longer units) and a higher sink overdrive, and beyond that more ring current, which the 7 mW budget allows only in part.
