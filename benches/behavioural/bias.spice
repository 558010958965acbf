.subckt bias vdd vss ibias
ireference vdd ibias 20u
.ends bias
