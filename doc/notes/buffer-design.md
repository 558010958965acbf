# Output buffer

The buffer is a chain of four inverters that drives the tile's clock root (150 fF) from the DCO output. It does not invert. Each stage is about 2.5 times the one before it, and every pfet is 2.4 to 2.5 times its nfet, so the rising and falling delays match to a few picoseconds at every corner.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| in | input | DCO output (3.0 fF) |
| out | output | clock root, 150 fF |

## Devices

Every device has L = 0.15 um. A 2 fF wire estimate sits on the last internal node.

| Stage | nfet W (um) | pfet W (um) |
|---|---|---|
| 1 | 0.7 | 1.7 |
| 2 | 2 x 1.2 | 2 x 3 |
| 3 | 2 x 2 | 2 x 5 |
| 4 (out) | 5 x 2 | 5 x 5 |

## Results

Every figure is from the schematic with the wire estimate, measured by the block testbench (benches/blocks/buffer.spice). The input is an 800 MHz square wave from a 100 ps edge source through sky130_fd_sc_hd__inv_2, whose own duty cycle is 48.2%, and out drives 150 fF. Delays are taken between mid-supply crossings, and edge times between 10% and 90% of the supply. Duty-cycle distortion is the falling delay less the rising delay. Power is the buffer's own supply at 800 MHz, load included.

| Figure | tt, 1.8 V, 27 C | ss, 1.71 V, 125 C | ff, 1.89 V, -40 C |
|---|---|---|---|
| Delay, rising / falling | 189 / 193 ps | 247 / 246 ps | 149 / 156 ps |
| Rise / fall time, 10 to 90% | 84 / 69 ps | 101 / 95 ps | 69 / 53 ps |
| Duty-cycle distortion | 4.0 ps | -0.7 ps | 7.6 ps |
| Power | 0.71 mW | 0.66 mW | 0.78 mW |
| Input capacitance | 3.0 fF | 3.0 fF | 3.0 fF |

The load alone accounts for 0.39 mW at 1.8 V. The ss and ff columns come from the same deck with the corner header and temperature changed.

## Crossings

The same deck was run once at the crossings of the ranges, with the kit's passive corners swapped into the process corner as the sign-off tool does.

| Crossing | Delay, rising / falling | Rise / fall time | Duty-cycle distortion | Power |
|---|---|---|---|---|
| ss, 1.71 V, -40 C, high resistors and capacitors | 234 / 238 ps | 106 / 73 ps | 4.5 ps | 0.63 mW |
| ff, 1.71 V, 125 C, low resistors and capacitors | 187 / 191 ps | 81 / 74 ps | 4.0 ps | 0.66 mW |
| ff, 1.89 V, -40 C, high resistors and capacitors | 148 / 156 ps | 69 / 53 ps | 7.6 ps | 0.78 mW |
| ss, 1.71 V, 125 C, low resistors and capacitors | 247 / 246 ps | 101 / 95 ps | -0.8 ps | 0.66 mW |

The buffer holds no resistor or capacitor of the kit, so the passive corners leave it as at the process corner alone.
