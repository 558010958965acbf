# Loop bench: phase step inside pull-in

Seen: settle_ns came out 0 at tt. The 500 ps step fell on the first feedback edge after the release, while the loop was still pulling in, and the phase error averaged over 18 cycles never left the 200 ps window because of it.

Cause: a step at a fixed time lands at a different point of the loop's transient in every run, and during pull-in it is lost in the larger error.

Fix: the step is made by the stimulus during the run. Two reference sources 500 ps apart feed the kit inverter through a behavioural mix, and XSPICE flops move the selection once the lock flag is up, the arm level has risen (64 cycles after the release) and the retimed sign has turned from late to early. The selection changes a quarter period after a reference edge, while both sources are high, so the reference keeps clean edges and the next edge is the first one delayed. Settling is measured on the phase error averaged over the limit-cycle period seen in lock before the step (model/measure.py, limit_cycle_span), and the measure is tested on a synthetic step with a known settling time.

The one step later gave way to four, each armed 64 cycles after the one before and taken 5, 0, 10 or 15 cycles after its own late-to-early turn, alternately +500 and -500 ps, because a single step at one place of the limit cycle gave a figure that a fraction of an LSB of DCO law could move by over 100% (see the note on the phase-step agreement). Each step has its own turn flop and a chain of one flop for each cycle of delay, and a parity gate of the chains drives the selection, so the reference moves back and forth between the two sources. The last flop of each chain keeps the quarter-period clock delay of the select flop above. model/settling.py (StepPlan) holds the same rule for the model, and the bench reads the steps back from the toggles of the selection.
