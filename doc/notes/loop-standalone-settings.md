# Loop bench: ring 6% fast outside the sign-off tool

Seen: the standalone loop bench found its preset codes and ran its loop with the ring about 6% faster than the sign-off tool's runs at the same codes.

Cause: the sign-off tool writes a .spiceinit (ng_nomodcheck, ngbehavior=hsa) into its run folder. The standalone bench had none. ngspice reads the file from the folder it starts in, and the bench starts its DCO runs in subfolders, so these missed the settings under the tool as well.

Fix: the bench writes a .spiceinit into every folder in which it starts ngspice, copied from the tool's own where there is one and with the same settings otherwise.
