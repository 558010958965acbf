# Controller: reset release

Seen: every flop took the raw `rst_n`. Released close to a reference edge with
`enable` high, some flops could leave reset a cycle before others and the state
could move while `n_div` was still held.

Fix: a two-flop synchroniser asserts reset at once and releases it at the
second rising edge of `clk_ref` after `rst_n` rises. Register writes must come
from the third rising edge after the release of `rst_n`.
