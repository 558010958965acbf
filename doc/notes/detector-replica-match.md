# Replica against the real restart path

The first replica followed the interface's loads: run_local drove 15 fF plus wire, a single inverter stood for the DCO output buffer, and a short starving device set the NAND copy. Run with spice/dco.spice, spice/divider.spice and spice/bias.spice at band 16, fine 128 and N = 16 at tt, the real restart path was 133 ps longer than the replica.

The DCO's run input is one nfet of 40 um and takes 48 fF, so run_local rose 77 ps later than its copy. The DCO's output buffer has three stages, and its first stage sees the slow fall of the starved ring node, which the single inverter did not copy.

The run_local driver is now 4/2 um, and the replica's run load copies the DCO's run device with a 36 um nfet gate. The replica carries the DCO's three buffer inverters and the divider's reported output stage. The NAND copy's starving nfet sets the release delay. It was first lengthened to 0.8 um and then shortened to 0.45 um when the DCO's ring stage became faster. The replica now ends within 7 ps of the real path at tt, without the DCO's short first periods.

The starving length must be set again whenever the DCO's ring stage or run device changes.

With the DCO of its later revision the replica was 161 ps slower than the real path at band 16, fine 128 and tt, once the DCO's short first periods are counted. Its run load became the DCO's 40 um run device, and the starving length was kept, because the residual is now measured at each corner and band for the loop model (note "Detector restart residual").
