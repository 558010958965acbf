# DCO fault: no slip in the DCO found that the model catches cleanly

Seen: no slip on the DCO's lines outside its current mirrors turned a passing row of the model bench into a failing one without also making a row refuse its parameters at some corner. The bench exits 1 on a refused row, so such a slip counts as a crash and not as a catch.

Cause: relock is the row that a DCO slip can move, through the drift in fine LSBs over 20 C against the 64-code wake window. On the loop model (tt parameters of tests/cases/model_tt.json, ss and ff parameters of the loop bench's runs) the row only fails once that drift is about 2.2 times the present one, 2.1 times at ss and between 6 and 10 times at ff. Every starving current in the DCO is mirrored from ibias by devices of one kind, so the temperature coefficient and the fine LSB can only be moved by a mirror of mismatched devices or by a squeezed array. Both change the frequency by more than the range margins allow (15% at the top at ss and -40 C, 22% at the bottom at ff and 125 C), and the loop then cannot reach 400 or 800 MHz at some temperature. Cold lock can be moved by a later restart instead. On the model it fails at every corner once each restart is delayed by two thirds of a DCO period, and it refuses rows beyond about 1.2 periods or 3 ns. A slip in the restart path either gives far less or far more than that.

Fix: the circuit fault that moves a model row is a counter slip instead (counter_slip, note "Model fault: a counter slip caught by the headroom row"), which the counter headroom row catches at ss and tt. The band3 patch was removed, because no fault entry used it.

## Slips tried

Schematic runs at tt with the bias block, on the model's table deck, at -40 and 27 C. The drift is the change from -40 to 27 C at band 4 and fine 128, scaled to 20 C, in fine LSBs at 27 C. The unchanged DCO gives 13.6 LSBs, 818 MHz at band 4 and fine 128, and 249 to 1240 MHz.

| Slip | Drift (LSBs) | Band 4, fine 128 (MHz) | Range at 27 C (MHz) | Outcome |
|---|---|---|---|---|
| fixed part on nfet_01v8_lvt | -25.7 (-30.0 at band 16) | 1239 | 438 to 1664 | 400 MHz out of reach |
| reference diode xmn_in on nfet_01v8_lvt | | 308 | 87 to 496 | does not start at -40 C |
| xmn_cbref with mult=20 and no m | 18.6 | 448 | 131 to 677 | 800 MHz out of reach |
| xmn_cbref with 2 units | 16.4 | 585 | 173 to 863 | top 30% down, more than the margin at ss |
| xmn_casb at w=4.2 | 17.7 | 527 | 154 to 809 | 800 MHz out of reach |
| xmn_casb at w=0.84 | | 809 | 245 to 1211 | at ss, band 4 rises 14.3% from -40 to 125 C, against 14.0% |
| xmn_casb or xmn_cbref on nfet_01v8_lvt | 13.4 to 14.6 | 815 to 821 | 247 to 1241 | no catch |
| fixed cascode gate on ibias | 12.5 | 693 | 194 to 1099 | no catch |
| fixed cascode gate on cbp, or on nfet_01v8_lvt | 13.5 to 14.2 | 818 to 820 | 248 to 1247 | no catch |
| one ring or run device on another threshold flavour | 13.0 to 14.2 | 780 to 849 | 241 to 1295 | no catch |

Restart-path slips, residual at the fourth feedback edge from the detector bench's restart_residual at tt (band 16 fine 26 at N 8, band 0 fine 0 at N 16):

| Slip | Residual (ns) | Outcome |
|---|---|---|
| none | -0.174 and -0.320 | |
| xmn_run at l=1.5 | 0.405 and 0.225 | 0.55 to 0.58 ns later, against about 1.5 ns needed |
| xmn_run at l=15 | 10.2 and 9.9 | over half a reference period, refused |
| fixed cascode gate on run | | fewer than four feedback edges in the window, the measurement stops |
| output buffer on n1 | | out is high while stopped, and the first feedback edge comes about two reference periods late (84.5 ns against 42.8 ns), so the measurement stops |

Tapping the buffer from n2 keeps out low while stopped but delays the first edge by only a third of a period. The model with every residual moved by a third of a period still gives 118 to 122 cycles of cold lock.

The slip of the 16-unit switch of the third stage on band3 was run through the model bench at tt. The block measurement stopped after 8 CPU minutes, because the table run of bands 11 to 17 at 27 C found 3 rising edges of band 11 where 4 are needed, so no row was judged.
