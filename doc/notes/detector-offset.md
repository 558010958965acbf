# Detector offset trim

The first sampling flop had a plain copy of its master data stage in the fb path, loaded only by the next clock inverter. Its offset at tt was 23 ps, so fb had to arrive 23 ps after replica_out to be called late. The master node also carries the keeper inverter, the slave's data gates and the keeper's drains, about 5 fF that the copy lacked, and every femtofarad on the copy moved the offset by about 5 ps.

fb_stage now carries a copy of each of those loads, which left 8 ps at tt and 12 ps at ss. Its four devices were then narrowed from 1 um, first to 0.84 um. When the replica's last inverter became the divider's 1.5/0.75 um fb inverter, the faster edge into sample_in moved the offset to -4 ps at tt and -6 ps at ss, and the devices were widened to 0.95 um. The offset is now within 1.5 ps of zero at tt and ss and 3.3 ps at ff.

The trim depends on the edge rate of replica_out against that of fb. A change of the divider's fb inverter or of the fb wiring needs the offset measured again.
