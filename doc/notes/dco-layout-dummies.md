# DCO layout: dummy units seen as extra devices

LVS first failed with one more nfet in the layout than in the schematic. The dummy units at the array's edges had drain and source on vss but their gates on the shared ibias strip, and the match drops a dummy only when all its terminals are on one net. Each row's gate strip is now split: the active units of a row take ibias from one m2 column between the two halves, and the dummies at both ends of the row, and the top and bottom dummy rows, have their gate strip strapped down to the vss pad beside it. The spare units inside a row half are sorted to the outer end of the half, so that they join the dummies' strip.
