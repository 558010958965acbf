# Controller: a retarget hidden in a one-cycle mode change

Seen: locked at N of 12, a single cycle of `enable` low or of `standby` with
`n_ratio` moving to 13 ended in lock at N of 12 (599.6 MHz against 650) in 29
of 300 random toggle trials.

Cause: `n_div` loads only after two low `dco_run` edges, the exits from idle
and standby raised `dco_run` at once, and the one-cycle ratio-change pulse was
spent while the state was leaving. Nothing was left to show that `n_div` was
stale.

Fix: a ratio that differs from `n_div` is a pending retarget. Every exit to a
running DCO passes through stop while one is pending, a running state or error
starts a full acquisition for it, and codes-valid is cleared while it lasts, so
lock cannot be found at the old ratio. The smoke test has three one-cycle cases
that locked at N of 12 before the fix and lock at 13 after it.
