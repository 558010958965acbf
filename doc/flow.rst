Controller flow
===============

The controller (top ``dufsarclock_ctrl``, sources ``rtl/*.sv`` and
``rtl/*.svh``) is taken from RTL to a routed block on sky130hd by the stock
OpenROAD flow scripts, used where they are installed (``$FLOW_HOME``).
``flow/flow.py`` runs the flow from synthesis (Yosys with ``read_slang``)
through floorplan, placement, clock tree synthesis and detailed routing, and
then times the routed block in one OpenROAD session a corner
(``flow/corner.tcl``). ``flow/reports.py`` reads the sessions' reports and the
router's, and the script prints the figures of the flow bench.

============================ ==========================================================
File                         Contents
============================ ==========================================================
``flow/config.mk``           design, sources, corners, utilisation and repair margins
``flow/constraint.sdc``      clock, derate, drive, load and port delays
``flow/flow.py``             flow run and timing sessions, the bench command
``flow/corner.tcl``          one corner's session on the routed block
``flow/reports.py``          figures from the reports, failing on a missing or garbled one
============================ ==========================================================

Every run starts from synthesis in its own folder (``$SIGNOFF_DIR``, or
``build/flow`` outside the sign-off tool). Yosys runs with ``TMPDIR=/tmp``,
because its abc hangs under a long temporary path. OpenROAD takes one thread
unless ``--threads`` says otherwise, and the bench gives it eight, because the
flow starts after most other benches of a sign-off run and ends it alone.

Corners
-------

The flow reads both corners in every step (``CORNERS = slow fast``) and repairs
setup and hold at both with 0.1 ns of margin. The cell libraries are the kit's.
The library set has no slow corner at 1.71 V and 125 C, so the slow corner is
taken at 1.60 V and 100 C, 0.11 V below the specified supply range. The fast
corner is at 1.95 V and -40 C.

======== ================================== =================================
Corner   Library                            Use
======== ================================== =================================
slow     sky130_fd_sc_hd__ss_100C_1v60      setup and hold figures
fast     sky130_fd_sc_hd__ff_n40C_1v95      setup and hold figures
typical  sky130_fd_sc_hd__tt_025C_1v80      synthesis, area and power
======== ================================== =================================

The constraint file sets a derate of 5 % on every cell and net delay, early
and late, so it applies in the flow and in every timing session. Each session
loads the routed database (``6_final.odb``), one corner's library alone, the
constraint file and the parasitics that the flow extracted with OpenRCX
(``6_final.spef``), and propagates the clock. The reader refuses a session
that loaded another library or more than one, and one with a net whose
parasitics are partly missing.

Constraints
-----------

The clock is the 50 MHz reference on ``clk_ref`` (20 ns). The detector and the
counter take the reference from the same source as the controller and not
from its clock tree, so every port delay counts from the edge at the
``clk_ref`` pin. Every input is driven by ``sky130_fd_sc_hd__inv_2``, and every
output is loaded with 15 fF, a kit inverter and its wire.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 46

   * - Ports
     - Edge
     - Max
     - Min
     - Basis
   * - ``bb_late`` (in)
     - falling
     - 1.0 ns
     - 0.1 ns
     - retiming flop on the falling reference edge, 0.2 ns at tt and 0.26 ns at ss
   * - ``count`` (in)
     - rising
     - 10.0 ns
     - 0 ns
     - counter settled within 2 ns of its gate closing at ss, and driven at the falling edge by the logic bench
   * - ``enable``, ``standby``, ``n_ratio``, ``reg_addr``, ``reg_wdata``, ``reg_write`` (in)
     - rising
     - 5.0 ns
     - 0 ns
     - the tile's logic on the same reference edge
   * - ``band``, ``fine`` (out)
     - rising
     - 0 ns
     - -1.0 ns
     - next codes, taken by the retiming flops beside the DCO on the rising edge at the ``ref`` pin, so they settle before that edge and hold for 1.0 ns after it
   * - ``n_div``, ``dco_run``, ``count_gate``, ``count_clear`` (out)
     - rising
     - 15.0 ns
     - 0 ns
     - settled within 5 ns of the edge, so the divider and the counter's gate settle before the next edge
   * - ``lock``, ``error``, ``reg_rdata`` (out)
     - rising
     - 5.0 ns
     - 0 ns
     - ``reg_rdata`` follows ``reg_addr`` without a register, so the read shares the period with the tile's logic
   * - ``rst_n`` (in)
     -
     -
     -
     - false path, released through the two-flop synchroniser

An output delay is the time that the taking block needs before the next
rising edge, so an output delay of 15 ns leaves 5 ns for the controller. A
minimum output delay of zero lets every output change as soon as the edge has
passed. The detector's restart flop samples ``dco_run`` about 0.1 ns before
the edge at its ``ref`` pin, so such a change is taken at the next edge.

Band and fine are the D side of the controller's code registers, and the
retiming cell (``spice/retime.spice``) is the register that drives the DCO.
The minimum output delay of -1.0 ns holds them for 1.0 ns after the edge, which
covers the cell's clock delay and hold time at every corner (see the retiming
flops' manual). A first constraint had the cell take the controller's
registered codes 2.0 ns after the edge, and the routed controller missed it by
1.92 ns at the slow corner, mostly clock insertion and the set flops' clock to
output (see the note on the retiming constraint at the slow corner).

Results
-------

The figures below come from one run of the flow script on the RTL of commit
fa565e9, with the ratio and time-out errors (``python3 flow/flow.py
--threads 3 --out build/runs/flow``, 24.7 CPU minutes and 10.9 minutes of wall
time), on a machine shared with other runs. The slack and violation rows are
the specification's (routed with no violation, and no negative slack at slow
and fast corners with a 5 % derate).

=============================== ============= ===========
Figure                          Result        Limit
=============================== ============= ===========
setup_slack_slow_ns             0.3815        at least 0
hold_slack_slow_ns              0.3364        at least 0
setup_slack_fast_ns             3.6145        at least 0
hold_slack_fast_ns              0.1583        at least 0
route_violations                0             0
antenna_violations              0             0
cell_area_um2                   63,742
area_um2 (die)                  139,360
cells                           6,689
power_mw (tt, 50 MHz)           3.67
=============================== ============= ===========

The worst setup path at the slow corner runs from ``count`` through the coarse
decision and the sequencer's next state to ``band[4]``, which settles 19.62 ns
after the edge. The repair after global routing resized 137 cells and added
20 buffers. It left 49 endpoints short of its 0.1 ns margin on the global
route's parasitics, and the timing sessions on the extracted parasitics give
the slacks above.

On the RTL of commit 3b26afa, before the error rules, the flow bench (eight
threads) gave 0.5353 ns of setup slack and 0.2371 ns of hold slack at the slow
corner, 3.649 and 0.1072 ns at the fast one, 62,888 um2 of cells (6,600 cells)
and 3.59 mW. Its worst setup path ended at ``band[3]``, which settled 19.47 ns
after the edge. A timing session of that routed database put the earliest
change of any code bit 3.19 ns after the edge at the slow corner, 1.76 ns at the
typical one and 1.17 ns at the fast one (hold slack 0.17 ns). On the RTL of
commit 3eacacb, before the codes left as next codes, the flow gave 0.3341 ns of
setup slack at the slow corner and 62,760 um2 of cells.

The first run, on the RTL before commit d946392, failed setup at the slow
corner by 35.35 ns on 349 endpoints. Its paths were single-cycle paths from
the integral code through the position into the lock detector's and the band
handover's sixteen-cycle sums and the handover's serial divider, and from
``bb_late`` through the loop filter's adders (21.1 ns against 10.1 ns). The RTL
now keeps those sums registered beside the history, starts the divider from
registered operands, and forms the next state for both signs ahead of
``bb_late`` (see the note on the slow-corner setup slack).

Before the code outputs, the worst setup path at the slow corner ran from the
position through the lock detector's sums into the learned restart bias. On the RTL of commit
950fad2 the same flow gave 0.4225 ns of setup slack at the slow corner, 58,415
um2 of cells (6,297 cells) and 3.12 mW. The scale learning over whole
limit-cycle periods (commits a50f87c and 3eacacb, see the note on the logic
bench's first-handover learning) added 4,345 um2. Its registers keep at least
3.7 ns of setup slack at the slow corner, apart from the learned-scale strobe,
which takes the band load from the sequencer as before (0.86 ns).

Area is the area of the logic cells (buffers, inverters, flip-flops and gates,
without fill and tap cells), and ``area_um2`` is the die. ``cells`` counts the
same logic cells. Power is from the typical session with the clock at 50 MHz
and every data pin given an activity of 0.1 and a duty of 0.5, because no
simulated activity is read. It is an estimate at that activity.

Tests
-----

``tests/test_flow_reports.py`` checks the reader on report excerpts in
``tests/cases/flow/``: the slacks of each corner, a report of the other corner
or library, setup and hold kept apart, area, cell count and power (a factor of
ten in the total fails), antenna nets and pins added, route report and metrics
that must agree, and every missing or garbled line. A bench run without the
flow scripts must fail and print no figure.

Running
-------

::

   signoff sim signoff/dufsarclock.toml flow --out build/sim/flow
   python3 flow/flow.py --out build/flow --threads 2
