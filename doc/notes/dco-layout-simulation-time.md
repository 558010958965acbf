# DCO layout: simulation time of the extracted netlist

Magic extracts every unit of the fine DAC and its mirrors as its own transistor, 1,411 in all against about 130 lines with m= in the schematic. One point of the dco bench then took about 60 s of CPU at tt against about 3.5 s for the schematic, which would have made the dco, model and loop benches hours long. layout/merge.py now folds transistors with the same nets, sizes and junctions into one line with m and mult equal, so the kit still draws mismatch for every unit, and copies every capacitor. The merged netlist has 147 device lines and runs a point in about 3.6 s, as fast as the schematic. The sign-off configurations simulate it through their extracted key, and the tool checks that it matches the schematic and holds Magic's capacitance.
