# DCO noise: bias gains read from a 1 uA injection

Seen: with the vbn diode at a sink's current (1:1), model/blocks.py read 3.5e9 Hz/V on vbn and -2.7e8 Hz/V on vbp at tt, against 2.5e9 and -7.1e8 Hz/V from the same deck with 20 uA injections. The ring and its sinks were unchanged, and the first DCO read 2.5e9 and -7.6e8 Hz/V with 1 uA. The random-jitter estimate moved from 39.5 ps (20 uA) to 42.5 ps (1 uA) on the same netlist.

Cause: the injection into each starving net is a fixed 1 uA. The 1:1 diode has about twenty times the transconductance of the old 1/20 diode, so 1 uA moves vbn by only about 0.2 mV and the frequency by about 0.07%, where the two readings already differ by 40%. The gain on vbp is solved from both injections and takes the error with it. The sum that vbp noise sees (kp less the copy's share of kn) stays within 2%, so the error falls mostly on the noise of the vbn diode itself.

Fix: the injection is 20 uA, which moves each net by a few millivolts on the 1:1 diodes and keeps both gains within the window's resolution. The figures in "DCO noise" give both readings where they differ.
