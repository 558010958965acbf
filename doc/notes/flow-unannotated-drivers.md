# Flow: unannotated drivers after extraction

Seen: every corner session reported 143 unannotated drivers after reading the flow's SPEF, and the report reader failed on it.

Cause: the drivers are outputs with no net, such as unused sum and carry pins of the adders, the clock tree's dummy load cells and an unused tie output. They have nothing to extract.

Fix: the reader requires no partially unannotated driver (a net with some loads left out) and leaves the count of fully unannotated ones as printed.
