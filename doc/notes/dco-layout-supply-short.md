# DCO layout: vdd shorted to vss at the tap rings

The first extraction of the whole cell named no vdd net, and Magic warned that the ports vdd and vss were shorted. The substrate ring round the steering nfets and the well ring round their inverter pfets were each tied to their supply line by an m3 drop at the same two x positions, and the drops ran through each other. The substrate ring is now tied to vss through the array's top bar and one drop at the left, and the well ring through one drop at its own left corner, so no two supply drops share a column.
