# DCO layout: uneven band steps

The first handover table from the extracted DCO alternated between short and long steps (43, 54, 35, 57, 34 fine LSBs from band 0 up), where the schematic's fell smoothly. The bits of each bank were aligned at the top, so the switched bottom node of a small bit reached its switch through an m3 drop up to 30 um long, and a fixed parasitic of about 3 fF to ground sat in series with its capacitors while the switch was off. A one-unit bit then added 9.0 fF to its node when switched on, against 11.6 fF a unit for the 16-unit bit. The bits now stand on a common bottom row just above the switches, and the spread of the weight per unit fell from 22% to 10%, all in the one-unit bit.
