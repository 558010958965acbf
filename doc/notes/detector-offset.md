# Detector offset trim

The first sampling flop had a plain copy of its master data stage in the fb path, loaded only by the next clock inverter. Its offset at tt was 23 ps, so fb had to arrive 23 ps after replica_out to be called late. The master node also carries the keeper inverter, the slave's data gates and the keeper's drains, about 5 fF that the copy lacked, and every femtofarad on the copy moved the offset by about 5 ps.

fb_stage now carries a copy of each of those loads, which left 8 ps at tt and 12 ps at ss. Its four devices were then narrowed from 1 um, first to 0.84 um. When the replica's last inverter became the divider's 1.5/0.75 um fb inverter, the faster edge into sample_in moved the offset to -4 ps at tt and -6 ps at ss, and the devices were widened to 0.95 um. That trim was made on the development testbench, whose fb pin had no wire load.

The sign-off bench puts the 7 fF fb route on the pin, the same estimate that the replica carries on replica_out. With 0.95 um the offset was then -12.1 ps at tt, -14.2 ps at ss and -11.8 ps at ff, so fb was called late up to 14 ps before it reached the pin. The slower fb edge reaches the clock inverters later than the pin crossing suggests. The fb_stage devices were widened again, which moved the offset by about 27 ps per um at tt.

| fb_stage width | tt | ss | ff |
|---|---|---|---|
| 0.95 um | -12.1 ps | -14.2 ps | -11.8 ps |
| 1.2 um | -5.4 ps | | |
| 1.4 um | -1.4 ps | 3.4 ps | -5.1 ps |

The trim depends on the edge rate at fb against that at replica_out. A change of the divider's fb inverter, of the fb route or of the replica's last stage needs the offset measured again.
