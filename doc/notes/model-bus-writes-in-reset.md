# Bus writes lost in the two edges after reset

Seen: on the RTL with the reset synchroniser, a loop released from reset at 1.5 T with OVERRIDE written at edge 2 and CONTROL at edge 3 ignored both writes. On enable it ran a full acquisition from band 16 instead of preset tracking.

Cause: the synchroniser holds the logic in reset for two edges after `rst_n` rises, and the register block is reset through it, so a write at either edge is dropped.

Fix: `Loop` clocks three edges after the release before its first step, and `preset()` writes from there on. A testbench must likewise leave two edges between the release of `rst_n` and its first bus write.
