# Flow: power with propagated default activity

Seen: the flow's own report after global routing gave 146 mW for the controller at the slow corner, 144 mW of it combinational.

Cause: with no simulated activity, OpenSTA sets 0.1 on the inputs and propagates transition densities through the logic, and the densities add up through the adders and comparators of the lock detector and the handover to many transitions a cycle.

Fix: the typical session sets an activity of 0.1 and a duty of 0.5 on every data pin (`set_power_activity -global`) and propagates only the clock, which gives 3.12 mW at tt. The figure is an estimate at that activity, not from a simulation.
