Method notes
============

tide-mark takes each cell from the kit's transistor netlists to NLDM Liberty in three steps, maps the stress of every device and writes aged netlists in two more, and writes aged libraries from an alpha-power fit in a sixth, each step reading the previous step's files under ``build/``. Every number in a written library comes from our own ngspice 45 runs on the kit's SPICE view or on our aged copies of it. The kit's Liberty gives the header, the starting index grids and the arcs to compare with, and never a table value.

Netlist and function
--------------------

The CDL reader takes the cell's ``.SUBCKT``, ``*.PININFO`` and ``M`` lines. The SPICE view is read too, and a cell is used only when both views agree device by device (nets, model, w, l, ng and m, with the element letter dropped from the name). The SPICE view is written again to ``build/netlists/CORNER/CELL.sp``, which our decks include. signoff judges a fresh library on the kit's own SPICE view, since no fresh configuration names our copy. Dropping the ``netlist`` key from the fresh configurations left every ngspice value of both CI configurations unchanged to the last digit (656 items of ``tide-mark.toml`` and 176 of ``tide-mark-extremes.toml``, ``signoff run`` on the CI build of commit 3fcca0d with and without the key).

Devices joined through source and drain, with the rails cut, form channel-connected components. Each component output gets a pull-up and a pull-down expression (``(A1 | A2) & (B1 | B2) & C1``), and a network that is not series-parallel stops the cell. The switch-level evaluator gives 1, 0, Z or X per node.

One ngspice session per cell and corner (``decks/states.sp``) runs every input state at three kinds of operating point:

* tied, with the output tied to VDD/2 through 10 Mohm, which decides the function (within 10% of a rail is driven, within 10% of VDD/2 is released, anything else stops the cell);
* untied, with the tie altered to 1e15 ohm, for leakage;
* held, in released states only, with the output held at each rail through 1 kohm.

The DC table must equal the switch-level table in every state. The Liberty ``function`` is a minimised sum of products in which released states are don't-cares, and ``three_state`` is the condition for release.

Arcs
----

A side state sensitises an input when the output is driven at both input levels and differs between them. States fall into one class when the devices on conducting paths from each switching component output to a rail are the same before and after the edge. The count of a class is the number of side inputs that are high in every one of its states, and a class is kept when its count is at most one above the least count. Kept classes get ``when`` and ``sdf_cond``, and a default arc covers every sensitising state. Three-state arcs are single arcs. For the disable arc the rise tables come from A = 0 (Z goes from 0 to released) and the fall tables from A = 1, following the Liberty convention.

``bin/tidemark arcs --kit`` compares the set of related pin, timing type, sense and ``when`` (as a Boolean function) with the kit's Liberty and prints every mismatch by cell and arc.

Delay and slew tables
---------------------

The header comes from the kit's Liberty of the same corner, renamed, with the corner's own ``nom_*`` values and operating condition.

=====================  =======================================================================
Quantity               Definition
=====================  =======================================================================
input waveform         straight ramp from rail to rail, lasting index_1 / (slew_derate x (upper - lower) / 100)
delay                  input at input_threshold_pct to output at output_threshold_pct
slew                   output time between the slew thresholds, times slew_derate
load                   capacitor from the output to ground of the index_2 value
side inputs            DC sources at the state's levels
input capacitance      charge from the input source over the whole settled edge, divided by VDD, at the fastest slew and lightest load, largest over the side states
leakage                power from VDD and from every input source at the untied point (the mean of the two held points in released states)
area                   SIZE of the cell in the kit's LEF
=====================  =======================================================================

Each arc state runs in several ngspice sessions of ``decks/arc.sp``, split by a rule that does not depend on the number of workers, so the tables come out the same whatever ``TIDEMARK_JOBS`` is. The first session runs the fastest slew at every load, loads rising. Each load runs its slower slews in a load session of its own, slews rising, which starts as soon as the first session has printed both edges of that load, while the first session goes on with the heavier loads. The worker pool hands each line of output to the tables step as it arrives, and the settling time and slew that a load session is handed are read from those lines as they would be read at the end of the session. Every deck is therefore the one it would be if the load sessions waited for the whole first session, and ``sessions-jobs-1`` in ``tests/sessions.test`` checks that with ngspice on a 3 x 3 grid of ``sg13g2_inv_1``, streamed on one and three workers and started at the end of the first session on three. ``sessions-stream-1`` does the same with a stand-in whose values differ at every point, with and without reruns. A load whose point came back unsettled waits for the rerun of that point. A first session that has printed a fault line starts no more load sessions, and those already started run to their end, so the failure reported is still the first in state and session order. A disable has one load and so one load session. Each grid point runs one transient per input edge, each starting from the DC operating point of its initial input level, so a floating stack node carries no charge from an earlier edge. We started with both edges in one transient, and on ``sg13g2_xor2_1`` (A to X, B = 1, 251.7 ps, 1 fF) the second edge read 114.2 ps where signoff's run from a DC point gave 119.2 ps (``signoff run signoff/tide-mark.toml`` on the tables built at commit abccb93).

Every transient uses Gear integration (``.option method=gear``). With the default trapezoidal method, one centre run of ``make grids`` at commit fee93bb (``sg13g2_nand3b_1``, A_N falling with B = C = 1, 57.6 ps and 0.24 pF) reached its stop time and was then aborted by ``Timestep too small`` on a 6e-24 s remainder, which the run check fails. With Gear, ``make grids`` at commit ba664db gave the same grids with no such line, in 749 s of CPU against 1067 s at commit a14b13f, and a rerun of that one point moved its delay by 0.02 ps.

The time after the edge and the largest time step of a point follow the settling time and output slew of the point run before it in its session, so quiet stretches cost few steps while every output edge gets at least fifteen. In the first session that is the lighter load before it, with the settling time scaled by the load ratio. In a load session it is the same load one slew faster, and the session's first point starts from the values at the fastest slew, which are written into its deck as numbers. Every point is thus sized from the same neighbour as in the former single session over the whole grid. Only the first point of the first session has nothing to start from, and it gets 1 ns after the edge and a 0.2 ps step. We first split the other way, with the lightest load of every row first and a session per row. The scaled wait is then paid in every row, and it is long where the second load is far above the first: ``sg13g2_buf_8`` goes from 1 fF to 47.55 fF, and its whole grid took 33.0 s of CPU against 14.4 s in the single session (`bin/bench` at commit 9b96372, on a machine loaded by other runs). The output must be within 1% of its rail at the stop time before any measure runs, so an unsettled edge never prints an ngspice error. It is run again in a session of its own with twice the time after the edge, at most three times, and the cell then fails. A failed run is never given a default.

Each point sets the input ramp and the load with ``alter`` on the PWL source and the load capacitor, and its transient takes its DC point from the source's altered value at time zero. We used ``alterparam`` and ``reset`` before, and each ``reset`` reloads the circuit (0.8 to 1.0 s of CPU for 100 of them in one ``sg13g2_buf_8`` session). An ``alterparam`` without the ``reset`` is not applied, and ``sg13g2_buf_8`` at 0.0186 ns and 0.1 pF then read 44.37 ps, its 1 fF value. ``sessions-compare-1`` in ``tests/sessions.test`` runs ``sg13g2_inv_1`` on a 4 x 4 grid in the split sessions and in the former whole-grid session with ``alterparam`` and ``reset`` (``tests/cases/arc_reset.sp``), and every delay and slew of both edges must agree within 0.5% or 0.1 ps. The largest difference we measured there was 1.49 ps (0.16%), and on the full committed grids of ``sg13g2_buf_8`` and ``sg13g2_xor2_1`` 2.35 ps (0.30%). The lightest load runs the same steps in both and agreed exactly.

The sessions of every state and cell share one worker pool. First sessions start ahead of every load session, because the load sessions wait on them, and waiting load sessions start longest first. The length of a load session is estimated when it is launched, as the number of time steps its transients would take at their largest step with the settling time and slew it is handed (a rerun uses its fixed waits). The output slew sets the largest step, so the lightest load of ``sg13g2_buf_8`` is its longest load session although its edges are the fastest. In the clocked runs of ``make bench`` at commit 623913f its transients took 3.27 s of CPU at 1 fF and 0.84 s at the heaviest load, and the estimate ranked the load sessions in the order of their transient CPU with a rank correlation of 0.93 for ``sg13g2_buf_8`` and 0.80 for ``sg13g2_xor2_1`` (Spearman, computed from that run's folders by a one-off script, not committed).

``make bench`` at commit 623913f (``reports/bench.txt``) ran each flow three times on 8 workers, in turn. With the streamed start and the longest session first, ``sg13g2_xor2_1`` kept 7.0 ngspice processes busy on average and finished in a median of 15.1 s, a speed-up of 8.3 over one worker. Starting the load sessions at the end of the first session, heaviest load first as before, kept 5.7 busy and took 20.0 s. The order of the queue matters less than the start. In launch order the streamed start took 16.9 s, and on ``sg13g2_buf_8`` the two orders were within the spread of the runs (4.4 s and 4.3 s). ``sg13g2_buf_8`` reached a speed-up of 3.9, because its one arc state cannot end before its first session has run its nine loads one after another (3.5 s of CPU in that run, a fifth of the cell's) and the heaviest load's session has run after it. Note that the CPU a transient takes on this machine moved between 65 and 172 ms over the runs of the same bench, and the one-worker run of ``sg13g2_xor2_1`` took 131.9 ms against 120.7 ms on 8 workers, so the busy count is the steadier figure.

The bench also splits the CPU of each session at its transients. A clock call before and after each ``tran`` command reads the CPU that the ngspice process has used so far (``/proc/PID/schedstat``). ngspice's own ``rusage trantime`` is wall-clock time, and in a one-off run (not committed) of one ``sg13g2_inv_1`` session on a core shared with a busy loop it rose from 0.61 s to 1.44 s while the session's CPU went from 0.72 s to 0.84 s. On one worker, 14.2% of the CPU of ``sg13g2_buf_8`` and 8.6% of ``sg13g2_xor2_1`` lay outside the transients, counting model and netlist loading, ``alter``, the measures and the Tcl process. Most of it is loading, which a session of one grid point and a deck that only loads and quits put at 181 ms and 186 ms (means of 20 runs each, standard deviations 28 ms and 21 ms), so the ten sessions of ``sg13g2_buf_8`` spend about 1.8 s of its 17.9 s on it.

The input charge is integrated over the whole settled edge rather than the ramp alone, because the Miller charge of the first stage flows after the ramp ends. Where no internal node floats, the charge over a settled edge is the difference of two DC states and the rise and fall capacitance of one side state come out nearly equal. Both edges are still measured, because a floating stack node makes them differ.

Default arcs take, at each grid point, the greatest delay and the greatest slew over their states.

Each transient is paused by a breakpoint (``stop when time > TSTOP``) just past its stop time, with ngspice's final time set twice as far, and the breakpoint is deleted before the next point. ngspice 45 can end a transient on a last step of a few 1e-24 s just short of its final time and then abort it with ``Timestep too small``. It did so with Gear integration too, in ``make grids`` at commit ac7f972 (``sg13g2_a221oi_1``, B2 falling with A1 = 0, A2 = B1 = 1 and C1 = 0, stop time 12.1312 ns with a 4.8 ps step), although every measure reads data from before the stop time. The paused run completes that point, and the ``sg13g2_buf_8`` tables came out unchanged in every value.

Three-state arcs
----------------

Each three-state arc of ``sg13g2_ebufn_2`` has one arc state per level of A, which runs only the edge of TE_B that enables or releases Z.

* Enable. At the DC point Z is held through 1 kohm (a behavioural source) at the rail opposite its enabled level, which is the settled state of a bus that another driver has held. The hold lets go during the first picosecond, 99 ps before the TE_B ramp starts. The point fails unless Z is still within 1% of VDD of that rail when the ramp starts, so a deck that held Z at the wrong rail never times an edge. Delay and slew are then measured as for any arc.
* Disable. Z is held at VDD/2 by a voltage source, and the delay runs from TE_B at its input threshold to the moment the driver current into that source has fallen to 10% of its value before the edge. The current must be below 1% of that value at the stop time. The load plays no part, so only the lightest load is run and its value is written at every load. The transition tables hold the delay, as the kit's disable tables do. Rise tables come from A = 0 (0 to Z) and fall tables from A = 1 (1 to Z).

We chose the current measure because the candidate before it, a 10% move of Z from its settled level under a 10 kohm pull, goes negative at slow TE_B (16.8 ps at 0.0186 ns and -806 ps at 2.5074 ns in the design review of the changes made while building steps 1 to 3), since P2 is gated by TE_B itself. With the current measure the rise delay grows from 39.2 ps at 0.0186 ns to 227.0 ps at 2.5074 ns, and the fall delay from 25.5 ps to 134.7 ps (``samples/left_out/typ_1p20V_25C.lib``). A disable delay of zero or less fails the cell. The fall delay is not monotonic in slew. In the sample it rises to 31.8 ps at 0.0381 ns, falls to 26.3 ps at 0.0966 ns and then grows with the slew, because P2, gated by TE_B itself, turns off along the ramp. A probe in series with P2's drain (design review, late changes to the three-state work) showed P2's own current following the same bump. The tables step prints every such fall, and the values stay as simulated. A one-off sweep of the same set-up at nine slews, not committed, showed a bump of the same kind at 5%, 20% and 50% of the current, and the 20% and 50% delays went negative at slow slews.

Signoff re-simulates the enable tables and lists ``three_state_disable`` among the entry types it does not simulate, and its reference table leaves the disable tables out. Our own check stands for them. ``threestate-disable-1`` in ``tests/threestate.test`` runs the product's disable at 0.3294 ns and 2.5074 ns for A = 0 and A = 1 against ``tests/cases/disable_ebufn_2.sp``, a deck written apart that holds Z through 100 ohm, reads the current as the drop across that resistor, takes the 50% time of TE_B from its literal ramp and runs with ngspice's default integration. The two must agree within 5% or 2 ps. The rise and fall delays differ by more than 60 ps at both slews, so a swapped edge or a factor of 2 fails.

Signoff's enable deck takes its DC point with TE_B high and Z floating. A behavioural conductance of about 0.5 mS to the rail opposite the enabled level ramps in over 0.13 to 0.18 ns from 1.8 to 2.5 ns, holds Z for 6.1 to 8.6 ns and ramps out again, and TE_B starts to fall 0.27 to 1.61 ns after that (``arcs1-0.sp`` of ``sg13g2_ebufn_2`` at typ_1p20V_25C in the CI run at commit 3fcca0d). Z is at the other rail when TE_B falls, but net2, between P2 and P3, is still draining through P3, so signoff times an output held for a few nanoseconds, while we time one held long enough to settle. Signoff writes no deck at a corner whose library leaves the cell out, so its hold at typ_1p20V_125C has not been read.

``threestate-history-1`` and ``-2`` in ``tests/threestate.test`` start from the same floating DC point with A = 1, hold Z at 0 V through 1 kohm for a time T, let go and start the TE_B ramp 99 ps later, as our own deck does (``tests/cases/enable_release_ebufn_2.sp`` and ``enable_release_ebufn_2_fast.sp``). The delay must rise with T, come closer to our value at every step, and end within 5% or 2 ps of it. Our value comes from the tables step run on the one point in the same test. The enable delays below, in ps for each hold T, are from ``env PDK=ihp-sg13g2 TIDEMARK_JOBS=2 tclsh tests/all.tcl -file threestate.test`` at commit 5e718f0.

===============  =========  =========  ======  =====  =====  =====  ======  =====  =====
Corner           TE_B (ns)  Load (fF)  0.5 ns  2 ns   10 ns  40 ns  200 ns  1 us   Ours
===============  =========  =========  ======  =====  =====  =====  ======  =====  =====
typ_1p20V_125C   0.3294     2.687      51.35   53.34  55.12  56.02  56.18          56.19
fast_1p32V_m40C  0.9519     8.362      12.10   13.51  14.88  15.97  17.14   18.15  18.76
===============  =========  =========  ======  =====  =====  =====  ======  =====  =====

The settled start is therefore the slowest of these held histories. At -40 C net2 drains more slowly, and a hold of 1 us still leaves the delay 0.61 ps short of ours. Signoff read 52.83 ps at the typ_1p20V_125C point, where our table gave 56.17 ps (CI run at commit 792a3ef), and 13.05 ps at the fast_1p32V_m40C point against our 18.66 ps (``make all`` at commit 8e44334). The difference passed signoff's items at typ_1p20V_25C and fast_1p65V_m40C and missed them at typ_1p20V_125C, slow_1p08V_125C, slow_1p35V_125C and fast_1p32V_m40C (``make all`` at commit 8e44334), so the cell is left out of those four libraries and each stands in ``signoff/pending``. It is left out of the other two for its Z index, as given below. We keep the settled start, because it is the slowest held history and does not depend on how long a test bench holds the bus. It is not the slowest of every history. When A changes while the driver is disabled, charge coupled through the driver moves a floating Z beyond its rail, and the enable that follows is later than the tables, which do not cover that case.

Each point of a Z table is simulated with a capacitor of the load outside the pin on Z, and the cell's own junction and overlap capacitance comes with its netlist. OpenSTA looks a driver's table up at the whole load of its net, the load outside the pin plus the driver pin's own ``rise_capacitance`` for a rising output and its ``fall_capacitance`` for a falling one, never its ``capacitance``. The kit's Z tables are indexed the same way: at typ_1p20V_25C the rise index starts at 0.0054993 pF, its smallest load of 0.001 pF plus its Z ``rise_capacitance``, and the fall index at 0.00840361 pF. Our A to Z and enable tables are therefore indexed at the load outside the pin plus Z's ``rise_capacitance`` in ``cell_rise`` and ``rise_transition`` and plus its ``fall_capacitance`` in ``cell_fall`` and ``fall_transition``, each as written in the same library, so an aged library uses its own aged values. The disable tables do not depend on the load and keep the outside load as their index. The load grid keeps the kit's points and starts at the pin's ``min_capacitance`` of 0.001 pF outside the pin, so every legal load lies inside the table. OpenSTA checks ``max_capacitance`` on the same net load, so Z's limit is the largest outside load plus the smaller of its two capacitances, where both driven tables still hold. The fit and the held-out check of an aged library run at outside loads. Bilinear interpolation reads the same values in either index, because the two differ by a constant in each table.

``threestate-zload-1`` in ``tests/threestate.test`` reads ``samples/left_out/typ_1p20V_25C.lib`` with OpenSTA, with ``sg13g2_ebufn_2`` driving a port, and runs our deck at the load outside the pin. It takes A to Z at a grid point (0.3294 ns, 11.2243 fF) and at the centre of the grid cell beyond it, and both enables at the slowest TE_B and lightest load (2.5074 ns, 1 fF) and at the centre of the grid cell below, where the enable rise moves by tens of ps per fF. The load that ``report_dcalc`` gives must equal the outside load plus Z's rise or fall capacitance to six decimal places, and not the outside load plus its ``capacitance``. At a grid point OpenSTA's delay must equal the table there, and at every point its delay and slew must lie within 5% or 2 ps of our deck. The largest difference was 0.94 ps, in A to Z fall at the centre (198.63 ps against 199.57 ps), and the enable rise at the centre read -151.25 ps against -150.57 ps (``env PDK=ihp-sg13g2 tclsh tests/all.tcl -file threestate.test`` at commit 68f7ff0). A rise table indexed with the fall capacitance, or the other way round, fails on the load. The Z capacitance itself is held against an AC analysis in ``threestate-capacitance-1``, given below.

Signoff's decks place a capacitor of exactly the ``index_2`` value on Z (``alter cload_z = 1.61773e-14`` for the fall index point 0.0161773 pF), so they add the pin's capacitance a second time and read our Z tables slower than they are written. At typ_1p20V_25C signoff read A to Z fall at 0.174 ns and 16.18 fF as 153.7 ps where our table gives 142.8 ps (-7.1%), and at fast_1p65V_m40C the enable rise at 0.0966 ns and 11.29 fF as 38.42 ps against 27.44 ps (-28.6%), in one-off runs of its arcs check on these tables built at commit 5d0370a. The cell is therefore left out of those two libraries too, and of their aged libraries, and each stands in ``signoff/pending``. The library step writes every cell that the corner table leaves out, where its tables stand, to a left-out library of its own (``build/lib/left_out/LIBRARY.lib``, named ``tidemark_sg13g2_LIBRARY_left_out``), which signoff never judges. ``threestate-zload-1`` and the short path ``designs/chain_ebufn.v`` of the path step read it and stand in for signoff's items.

Released output capacitance
---------------------------

The capacitance of Z with the driver off is measured in every released state (TE_B = 1, A = 0 and A = 1). A source ramps Z from rail to rail at the fastest slew of the grid, once per edge and each from a DC point, and its charge counts until its current has fallen below 1% of its peak for the last time. The window takes in the internal nodes that follow Z through a conducting device and leaves out their subthreshold creep. With A = 1 net2 keeps moving for tens of nanoseconds (5.26 fF at 2 ns and 5.48 fF at 36 ns in the design review of the changes made while building steps 1 to 3), and the window drops 5 to 6% of the charge that flows within 2 ns. The current 2 ns after the ramp must already be below that level, or the cell fails. ``rise_capacitance`` and ``fall_capacitance`` are each the largest over the released states, and ``capacitance`` is their mean.

The selection is tested on its own with two unequal states in both orders, equal states, a missing edge and a garbled value (``threestate-capacitance-2`` and ``-3``). ``threestate-capacitance-4`` runs the pin deck of each released state alone at typ_1p20V_25C. The values of Z must equal those of the A = 1 state, both as the product returns them and to six digits in the sample, and the A = 0 state must give less on both edges.

Signoff does not compare an output's capacitance. Our second method is a small-signal AC analysis at 1 GHz, averaged over Z biased at 0.1 V to 1.1 V in 0.1 V steps (``tests/cases/pin_capacitance_ebufn_2.sp``), and ``threestate-capacitance-1`` requires the written ``capacitance`` to lie within 15% of the larger of the two states' averages. The AC analysis gives one value per state, so it cannot tell the edges apart. The two edges of Z differ by about 14%, less than that limit, so a swap of rise and fall would pass it. So would the least over the states (a mean of 4.55 fF against the AC mean of 4.99 fF). Both fail ``threestate-capacitance-4``.

The table gives the charge values of each state and the values the product returns, from ``threestate-capacitance-4`` (``env PDK=ihp-sg13g2 TIDEMARK_JOBS=2 tclsh tests/all.tcl -file threestate.test`` at commit 5e718f0), and the AC means from ``threestate-capacitance-1``.

=========  =========  =========  ============
State      Rise (fF)  Fall (fF)  AC mean (fF)
=========  =========  =========  ============
A = 0      4.278      4.824      4.26
A = 1      5.695      4.953      4.99
product    5.695      4.953      5.324 (mean)
=========  =========  =========  ============

Index grids
-----------

``make grids`` starts from the kit cell's own index, simulates the grid and the centre of every grid cell, and adds the slew and load midpoints of every cell whose bilinear interpolation misses the simulated centre by more than 2.5% or 1 ps, whichever is larger. Misses are ranked by their error over the bound. That one order picks the worst table of a grid cell, the midpoints that refinement adds first while an axis has room, and the worst miss that the grid report names. Two such passes run with at most six added points per axis, and the final grid is checked with one more run. A cell that still misses that target but meets 5% or 2 ps at every centre stays in the library, and its worst centre is given in the grid report (``reports/grids_CORNER.txt``).

A cell that still misses 5% or 2 ps at a centre gets further passes. Each adds only midpoints of the grid cells past 5% or 2 ps, worst first, with at most twelve added points per axis, and the passes stop when every centre meets the bound or no point can be added. Such a cell also runs two more grids in each further pass, its grid slews with every load midpoint and every slew midpoint with its grid loads. A grid cell past the bound gets the load midpoint where linear interpolation along load misses either of its two simulated load midpoints by more than 2.5% or 1 ps, the slew midpoint likewise, and both where neither misses, because the miss then lies in curvature that bends both axes at once. After the first two passes of ``make grids`` at commit ac7f972, ``sg13g2_inv_1`` missed by 8.15 ps (5.04%) at 1.5741 ns and 0.0038 pF, where the delay is concave in load between 0.001 and 0.0066 pF, and the enable ``cell_rise`` of ``sg13g2_ebufn_2`` missed by 35.7 ps (19%) at 2.35 ns and 0.0169 pF, where the enable delay at slow TE_B changes from negative to +326 ps within 0.03 pF because P2 conducts before TE_B reaches 50%. Adding both midpoints of every such grid cell filled both axes of ``sg13g2_ebufn_2`` and left it out at 14.7 ps (16.4%, ``make grids`` at commit 9e2eb11), while refining only the axis that bends brought it to a 15 x 19 grid within the bound (``bin/tidemark grids`` on the two cells at commit 7e0d4fa, before the full run of the grid report). A cell that misses 5% or 2 ps at a centre when no point can be added is left out of the library and listed in ``signoff/pending`` with its error. The grids are written to ``config/grids/CELL.tcl`` and every other build, CI included, simulates them.

At the typical corner a last pass refines the first slew interval and the first load interval. A centre of the first row or the first column of grid cells that misses 2.5% or 1 ps adds the midpoint of that first interval, along that axis alone, and the grid is checked once more against 5% or 2 ps. The target is not chased further there. The fastest slews and lightest loads have the smallest values against the 2 ps floor, and an aged table adds the error of its interpolated difference on top of the fresh table's. Without this pass ``sg13g2_mux2_2``'s A1 to X fall slew at 0.0186 ns and 6.725 fF was 1.07 of the bound at typ_1p20V_25C and 10 years, after the fit's denser sub-grid (a one-off run of the library step on the CI build of commit 5d0370a). The pass added 0.0381 ns to five cells and a load to all eight (``make grids`` on the refinement of commit b8d0b21, ``reports/grids_typ_1p20V_25C.txt``), and the earlier passes gave the grids they gave before, point for point.

The grids were refined at typ_1p20V_25C and serve every corner unless that corner's own run says otherwise. ``make grids CORNER=X`` simulates the committed typical grid and every centre at X. A cell whose centres all lie within 5% or 2 ps of bilinear interpolation keeps the typical grid at X, and the grid report says so. Any other cell is refined at X by the same passes, starting from the typical grid and counting the added points from it, and its grid goes to ``config/grids/X/CELL.tcl``, whose first line names the corner that made it. The tables step at X takes that file where it exists. The keep rule is signoff's bound and not the refinement's 2.5% or 1 ps target, which most cells miss somewhere even at the corner where they were refined. signoff's arcs items at every corner, judged in ``make all``, remain the verdict on whether a grid is fine enough.

Stress and threshold shift
--------------------------

The stress map reuses step 1's operating points, and no new simulation is run. A device's gate and source voltages in each input state come from that state's untied point, stack nodes included. The source is the diffusion terminal at the higher potential for a PMOS and at the lower one for an NMOS.

* A PMOS is under NBTI bias when Vs - Vg >= VDD/2.
* An NMOS is under PBTI bias when Vg - Vs >= VDD/2.

A released state of a three-state output uses its two held points instead, each at half the state's weight, because the untied output floats. In ``sg13g2_ebufn_2`` with A = 0 and TE_B = 1, Z and net4 float at 0.631 V at typ_1p20V_25C, which leaves N2 short of the limit, while the point held at 0 stresses it.

Each input is high with probability 0.5 unless ``input_probability`` in ``config/bti.tcl`` or ``--probability PIN=VALUE`` gives another value. Inputs are taken as independent, so a state's weight is the product of its inputs' probabilities. A device's duty is the sum of the weights of the states in which it is stressed, with a held point counted at half. At the default probabilities N2 and P3 of ``sg13g2_ebufn_2`` get exactly 0.375 (``stress-ebufn-1``). ``bin/tidemark stress`` writes ``stress.dict`` per cell and corner and the report ``reports/stress_CORNER.txt``, which lists every device with its stressed states and duty.

Every cell that ``input_probability`` names must be in the cell list of ``config/corners.tcl``, and a pin given twice fails, whether in the file or among the options. So does an option pin that no cell given has. The stress step checks its options and the configuration against the netlists of the cells given before it deletes an earlier stress map, so a bad option or configuration leaves the build as it was. Messages and reports name the configuration file that was actually read, which is the copy that ``TIDEMARK_CONFIG`` names where it is set.

The shift follows the long-term reaction-diffusion form of "Scheduled Voltage Scaling for Increasing Lifetime in the Presence of NBTI", Section III.A, with H2 diffusion (n = 1/6) and Ea = 0.49 eV as stated there::

    dVth = A (C t)^n exp(-R (1 - d) / d),   C = exp(-Ea / kT) / T0

with k = 8.617333262e-5 eV/K, t the age in seconds (a year is 365.25 days) and T the corner's temperature in kelvin. The factor exp(-R (1 - d) / d) for a duty d is our form of the recovery term exp(-J K) in "Reactive Rejuvenation of CMOS Logic Paths Using Self-Activating Voltage Domains", Chapter One, Eq. 3, with K = (1 - d) / d for the duty and J = R. It gives the full static shift at d = 1 and falls to zero as d goes to zero. A duty of 0 and an age of 0 give exactly no shift. A negative age and a temperature at or below -273.15 C fail.

The documents give ages up to 10 years: the lifetime constraints of Tables I and II of "Scheduled Voltage Scaling for Increasing Lifetime in the Presence of NBTI" run from 1 to 10 years, and the delay degradation of Table I of "Applicability of Power-Gating Strategies for Aging Mitigation of CMOS Logic Paths" from 2 to 10 years. We compute an older age and flag it as an extrapolation, as we do a temperature outside -40 to 125 C, and do not refuse it. The form has no saturation, so such a shift only grows with the age. The flag and its reason stand in the shift record, in the header of the aged netlist and in the Vth report.

The kit carries no ageing data, so A, T0 and R in ``config/bti.tcl`` are assumed values, and every report states them.

=========  ==========  ============================================================
Parameter  Value       Basis
=========  ==========  ============================================================
A_nbti     0.00096 V   assumed, a PMOS at d = 1 shifts 49.9 mV in 10 years at 125 C
A_pbti     0.00032 V   assumed, a third of A_nbti
T0         1e-8 s      assumed
R          0.25        assumed, d = 0.5 keeps exp(-0.25) = 0.78 of the static shift
=========  ==========  ============================================================

A missing value, or one that is not a positive number, fails with its key named. The static shifts with these values are given below.

==========  ========  =========  =========  ==========
Device      1 y 25 C  10 y 25 C  1 y 125 C  10 y 125 C
==========  ========  =========  =========  ==========
PMOS (mV)   15.31     22.47      34.02      49.93
NMOS (mV)   5.10      7.49       11.34      16.64
==========  ========  =========  =========  ==========

``bin/tidemark age --years Y`` writes, for each cell, a ``shift`` record and an aged netlist under the variant ``Yy`` (``10y``), so the netlist of ``typ_1p20V_25C`` at 10 years is ``build/netlists/typ_1p20V_25C_10y/CELL.sp``. An age is a plain decimal number of years, and its variant name carries it exactly, with the point written as ``p`` and trailing zeros of the fraction dropped:

=============  =============
``--years``    variant
=============  =============
10 or 10.0     ``10y``
0.5            ``0p5y``
3.0000001      ``3p0000001y``
0              ``0y``
=============  =============

A variant name thus gives back the age it was made from. An age with an exponent (``1e-7``), a sign, a leading zero or no digit before the point fails with ``--years`` named, and two ages that name one variant fail. The age step checks its ages and the configuration before it deletes any earlier shift record or aged netlist. The record holds the age, the temperature, the configuration file read, the parameters, the model constants, the extrapolation flag and its reasons, the input probabilities and each device's type, duty and shift. Each shifted device gets a DC source in series with its gate. The device line's gate net is replaced by ``bti_NAME``, and the source follows on the next line::

    XP3 Z bti_P3 net2 VDD sg13_lv_pmos w=2.24u ...
    VBTI_P3 bti_P3 net1 dc 0.0148154

The value is the magnitude of the shift for a PMOS and its negative for an NMOS, in volts to six significant digits (``%.6g``), so the internal gate sits above the driving net for a PMOS and below it for an NMOS and both lose overdrive. A device with no shift keeps its kit line and gets no source.

Failed runs
-----------

A run fails on any of these, and the message names the run folder and the grid point or DC state that was being simulated, because every deck echoes a marker before each analysis:

* an ngspice line that starts with ``Error`` or ``Fatal``, a measure that prints ``failed!``, ``Warning: singular matrix``, ``Timestep too small`` or ``simulation(s) aborted``;
* a non-zero exit, reported with ngspice's own error lines;
* a point that the deck asked for and did not get back, or a value that is not a plain decimal number;
* a ``.lib`` section that ``cornerMOSlv.lib`` does not hold, which is looked up before the deck runs.

The singular-matrix warning fails a run even when ngspice recovers and exits 0. Output of the function step that cannot be read, such as a missing operating point or a value that is not a number, fails with the run folder, the state and the point, and the message says that ngspice's output could not be read. A failed step exits non-zero and leaves none of its own output for the failed cell.

A step file under ``build/`` ends with the record ``end KIND``, and one without it, such as a file cut short at a line end, fails with its path. A file that lacks a key its kind must hold (the states of a ``states`` file or the devices of a ``stress`` or ``shift`` file) fails with its path and the key. A ``tables`` file must hold the library entry, the transients and the CPU seconds of its cell (``store-library-step-7`` in ``tests/store.test``).

The stress and Vth steps write their reports under ``reports/`` only after every cell has passed, so a failed run leaves the report of the last good one. They write them only for the project's own build store, because a store moved by ``TIDEMARK_BUILD`` is not the build a report would describe, or into the folder that ``TIDEMARK_REPORTS`` names. The tables step first deletes the cells' ``tables.dict`` and writes one for each cell that passed. The library step first deletes the corner's library, then writes it from the listed cells that have a ``tables.dict``, and writes none when no cell has one. ``make test`` empties ``build/`` before its first step, so signoff never judges a library or netlist of an earlier run.

Build files
-----------

Every file a step writes under ``build/`` is keyed by kind, cell, corner and variant, and is read and written through ``tidemark::store::read`` and ``write`` only. The variant is ``fresh`` for the kit's own netlist. An aged or otherwise changed build of the same cell and corner gets a variant name of its own (``10y``) and is placed beside the fresh one. LIBRARY below is the corner for fresh files and CORNER_VARIANT otherwise, so the fresh library paths are the ones signoff reads.

=======================================  ===============================================================
Path under ``build/``                    Contents
=======================================  ===============================================================
``cells/CELL/CORNER/VARIANT/KIND.dict``  step data of kind ``netlist`` (the parsed CDL), ``states``, ``arcs``, ``tables``, ``stress``, ``shift`` or ``fit`` (variant ``fresh``)
``netlists/LIBRARY/CELL.sp``             the SPICE netlist that our decks include
``lib/LIBRARY.lib``                      the library, named ``tidemark_sg13g2_LIBRARY``
``lib/left_out/LIBRARY.lib``             the cells that the corner table leaves out of it, for our own checks only
``runs/STEP/LIBRARY/...``                ngspice run folders of the states, tables, fit and held-out runs
=======================================  ===============================================================

A step file begins with its key record, and a read fails when the record is not the one asked for, naming the file and both sets of keys. A file of another corner or variant is therefore never taken for this one. The netlist carries its keys in its first line, which is a SPICE comment so that any deck can include the file as it is, and is checked whenever our code reads it or hands it to a deck. The library is checked by its name. A missing or garbled file fails with its path. ``tables.dict`` also holds the transients and CPU seconds of its cell and corner. A ``fit`` file holds each state's sub-grid, measured values and fitted parameters, and its failures. ``TIDEMARK_BUILD`` moves the whole store, and signoff's own outputs under ``build/signoff/`` are read as signoff writes them.

``make all`` builds every corner and cell as independent targets (``cell/CORNER/CELL``), each running the netlist, function, arcs and tables steps for its cell, and one library target per corner (``lib/CORNER``) over that corner's cells. The corner list comes from ``bin/tidemark corners``, which reads ``config/corners.tcl``. Two cell targets never write the same file, so any number of them can run at once.

Error against the kit
---------------------

``bin/tidemark histograms`` reports the error of our tables against the kit's per arc class, that is per timing type and table. Most classes come from signoff's reference table of the last run (``build/signoff/tide-mark/models/reference.CORNER.csv``). Signoff does not simulate ``three_state_disable`` and leaves it out of that table, so we measure every class of our library that the table lacks ourselves. Each of our grid points that lies inside the kit table's index is compared with the kit's table of the same cell, arc and table, interpolated bilinearly at that point. Each kit table is read on its own index, because a cell's fall tables can have another load index than its rise tables (``sg13g2_ebufn_2``). Points outside the kit's index are never extrapolated. They are left out and counted in the report. Our library and the kit's must agree in time and load units and in every threshold, and a missing or garbled file fails the step. The cells that the corner table leaves out of the library are compared the same way from the left-out library, in a section of their own, so a cell left out for signoff's sake keeps its histograms.

The report (``reports/reference_CORNER.txt``) lists the two sources apart. ``bin/tidemark plots`` draws one histogram per class with gnuplot, as ``build/plots/CLASS.png`` with the timing type and table joined by an underscore (``combinational_cell_rise.png``), and writes each class's data file and script beside it. gnuplot runs without ``HOME``, because gnuplot 6.0 crashes at start when ``HOME`` is set but empty.

The report ends with the worst items of signoff's arcs check per arc class, read from ``build/signoff/tide-mark/report.json``. Signoff simulates each delay and slew table at one grid point and at one point between grid points, and each item names its cell, arc and edge (``sg13g2_xor2_1/typ_1p20V_25C/delay/A-X@!B/rise/between``). An arc name carries ``@`` and the arc's ``when`` where the pins alone do not tell arcs apart, and ``~`` with the first three letters of the sense where one related pin has arcs of two senses (``TE_B-Z~neg`` of ``sg13g2_ebufn_2``). Each item is matched to exactly one table of the written library by cell, pins, ``when`` (compared as Boolean functions) and sense, and an item that matches none or several fails the step. Disable arcs are never candidates, because signoff does not simulate them. Items at the grid points about a sharp bend (``/bend1``) count as grid items.

For each item we take the slowest ngspice value that signoff gives, because a default arc's tables follow the slowest of its side states and an arc with a ``when`` has one state. The error is given in ps, in percent of that value and as a ratio to signoff's bound, which is 5% of that value or 2 ps, whichever is larger. The worst grid item and the worst between item of each class have the largest ratio.

Below the table the report lists signoff's notes on the arcs check as given, and for each timing type of the library whether every, some or none of its classes have items. A missing or garbled ``report.json``, an arcs check without items and an item with a table value but no ngspice value fail the step.

Vth extraction
--------------

Each shift that the aged netlist applies is confirmed by a constant-current extraction, one ngspice session per cell (``decks/vth.sp``, ``bin/tidemark vth``). For every shifted device the deck takes the device line and its ``VBTI_`` source line from the written aged netlist as they stand and renames only their nodes, and a fresh copy of the same line drives its gate from the net directly. A deck built from the shift record would return the applied shift by construction and pass a wrong sign in the netlist writer, so the record supplies only the applied magnitude.

=================  ==================================================================
Quantity           Setting
=================  ==================================================================
source and bulk    at their rail (NMOS at 0, PMOS at VDD)
drain              50 mV from the source toward the other rail
gate               the driving net, swept over the whole supply in 1 mV steps
criterion          \|Id\| = 100 nA x w x m / l, from the device line
Vth                \|Vgs\| at the criterion, by linear interpolation between sweep points
extracted shift    Vth aged minus Vth fresh, positive when the device weakens
=================  ==================================================================

The kit's ``w`` is the total width over its ``ng`` fingers and ``m`` multiplies the device, so ``ng`` does not enter the criterion. Two fingers of 0.74 um and two devices of 0.74 um give the same fresh threshold to 0.1 uV at typ_1p20V_25C, while one 1.48 um finger sits 8.3 mV lower (``vth-run-3`` in ``tests/vth.test``).

The extracted shift must equal the applied one within 0.5 mV, and must be positive where the applied shift exceeds 1 mV. A device that misses fails its cell, and the message gives the device with both shifts. A current that never crosses the criterion in the sweep, or crosses it more than once, fails too, as does a missing or garbled result line or a shifted device without its ``VBTI_`` line. Note that the 0.5 mV rule already fails any wrong sign above 1 mV, so the sign rule adds a named reason but never fails a device on its own. On ``sg13g2_inv_1`` with 4 mV on N0 and 12 mV on P0 both shifts come back within 1 uV, and a P0 source written with the NMOS sign extracts -12 mV and fails. The fresh thresholds of ``sg13g2_inv_1`` are held within 0.1 mV of ``tests/cases/vth_fresh_inv_1.sp``, a deck written apart that sets the drain bias literally and finds the crossing with ngspice's own measure (``vth-run-4``). A drain on the wrong rail moves a fresh threshold by tens of millivolts while every extracted shift stays as it was, so only the fresh threshold shows it.

A cell whose aged netlist shifts no device, as every cell at an age of 0, has nothing to extract. The step then passes and says so for that cell, and when no cell has a shifted device its report says that nothing was extracted. The report ``reports/vth_CORNER_VARIANT.txt`` gives the assumed parameters and the configuration file of the shift records, and repeats every extrapolation flag they carry.

Aged delay
----------

Every shift at one corner is the cell's pattern scaled by one number, S, the largest shift of any device, because the time and temperature factor is common to all devices. One fit per cell and corner therefore serves every age written there. ``bin/tidemark fit --corner C --years 1 --years 10`` reads the shift records of the ages given, checks that they carry one pattern (each device's shift over S equal within 1e-9, with the same probabilities, parameters and temperature), and fits each arc state and edge at the four scales 0.5, 1.5, 2.0 and 2.5 times the largest S. Each written age must lie at least 0.18 of the largest S from every fit scale and from the fresh point, and the step fails naming the age otherwise (1 year lies at 0.681).

The form fitted at each point is the alpha-power law with a linear term::

    d = K VDD / (VDD - Vth0 - x)^alpha + b x

with x the effective shift of the arc state, which is S times the largest weight of the devices in its switching components. These are the channel-connected components that hold the output pin or a net that swings by more than VDD/2 between the related input's two DC states, both networks included. In ``sg13g2_nand3b_1`` B to Y with A_N low the A_N inverter does not switch and its devices are left out (``fit-switching-1``). Because every device scales with S, the choice of x moves the fitted Vth0, K and b but not the prediction.

The sub-grid takes on each axis the first and last index and the two whose positions lie nearest one third and two thirds along, every index where an axis has four or fewer. At each sub-grid point one ngspice session runs the fresh netlist and the four scales in turn by altering the gate sources of a fit netlist written at the largest age's shifts (``build/netlists/CORNER_fit/CELL.sp``). A disable is run at the lightest load and serves every load. Delays are fitted from the start of the input ramp (the 50% delay plus the fixed time from the ramp's start to the input threshold) and slews as they stand, each table with its own fit.

The fresh point is the session's own fresh run and not the fresh table. Each transient takes the largest time step that the tables step took at that point, and the fit netlist carries a source whose breakpoints, set before each point, place a time point every fortieth of the output slew over the output edge (at most 300). With the table's time grid alone the ``.meas`` interpolation moves by up to 0.1 ps as the edge slides over the grid with S. On ``sg13g2_inv_1`` at 0.6408 ns and 0.0234 pF (one-off runs of its fit deck at eleven scales, before commit 7d8de91) the output fall slew then steps by 0.817, 0.794, 0.765, 0.732, 0.706 and 0.806 ps for equal steps of S, and the step from the fresh table value to the first aged run was about twice the others, which put a pole into most fits. With the breakpoints and the fresh run in the session the same steps run 0.791 to 0.671 ps and fall steadily.

Each fit is least squares over K, Vth0, alpha and b with VDD - Vth0 held between 1.25 times the largest x and 10 V (``lib/tidemark/alpha.tcl``). K and b follow from a linear solve at each (Vth0, alpha), and Levenberg-Marquardt moves the other two, in c = alpha / (VDD - Vth0) and w = 1 / (VDD - Vth0), where the valley of equal fits is nearly straight, from the best point of a scan for each sign of alpha, and the descent of least cost is kept. A descent has converged when no fitted value moves by more than 1e-8 ps, and it fails its arc when it has not converged within 10,000 iterations. Some arcs bend both ways as S grows, which the law cannot follow. The output fall slew of ``sg13g2_inv_1`` at 2.5074 ns and 0.0648 pF (one-off runs of its fit deck at eleven scales, before commit 7d8de91) grows by 3.30, 3.36, 3.40, 3.42, 3.40, 3.39, 3.34, 3.27, 3.21 and 3.10 ps for steps of 0.25 S, and its least squares presses the pole against the near bound. Such a fit is kept and marked ``near`` when its largest residual is within a tenth of the held-out bound at its smallest value (``alpha-fit-14``), and otherwise fails with the pole named (``alpha-fit-8``). Nearly straight data fit as well at the far bound, where the power term tends to an exponential in x, and such a fit is kept and marked ``far`` (``alpha-fit-15``). A failed fit fails its cell with the reason, the fit file keeps the reasons and the measured values, and the cell is left out of every aged library of the corner.

At a library's age each sub-grid point gives its aged-minus-fresh difference in ps, fit(x) - fit(0) at the age's own x. The difference is interpolated over the whole grid bilinearly in slew and load, as the tables themselves are read, and added to the fresh table. Weights in log slew and log load put 286 of 22,204 grid points of seven cells past 5% or 2 ps against direct aged runs of the whole grid at typ_1p20V_125C and 10 years (a one-off run of the tables step on the aged netlists before commit 7d8de91), because at slow inputs the difference grows about in proportion to the slew. Linear weights missed none, and the worst point came to 0.67 of the bound.

``bin/tidemark library --corner C --years Y`` writes the aged library ``tidemark_sg13g2_C_Yy`` from each cell's fit. Per arc state and edge it runs the held-out points directly on the aged netlist at the library's own shifts: the four table corners, two grid points off the sub-grid (nearest the middle and nearest a quarter along the slews and three quarters along the loads, in index position), two off-grid points at geometric midpoints (the last interval of both axes and the middle interval), with further off-grid points where fewer than two grid points lie off the sub-grid, and four points at arithmetic midpoints, where linear interpolation misses a bent table the most: the first load interval at the fastest slew, in the first slew interval and in the last, and the first slew interval at the lightest load. The first intervals hold the smallest values against the 2 ps floor. The aged table, read bilinearly there, must lie within 5% or 2 ps of the direct run. The four corners are sub-grid points, and a denser sub-grid can take in a held-out grid point, but every held-out run is at the library's own scale, which the fit never ran, because each written age lies at least 0.18 S from every fit scale. A state that misses gets the grid indices on either side of each missed point added to its sub-grid, at most twice, is fitted again there and judged on the same points. A cell that still misses is left out of the library with its worst error and stands in ``signoff/pending``. A cell left out of the fresh library at the corner is checked and reported and left out too.

A one-off comparison, not committed, read every table of the fresh libraries of the run at commit 925450b bilinearly at the centre of every grid cell, at the midpoint of the first load interval at every grid slew and at the midpoint of the first slew interval at every grid load, against direct runs on each library's own netlists, a default arc against the slowest of its states. None of the points lay past 5% or 2 ps. It has not been run on aged libraries of the present fit, which the held-out check judges at its first-interval points:

===================  =====  ======  =========================================================================
Library              Cells  Points  Worst, of the bound
===================  =====  ======  =========================================================================
typ_1p20V_25C        7      27,208  0.57, ``sg13g2_xor2_1`` B to X fall slew at 0.0381 ns and 1 fF
typ_1p20V_125C       7      27,208  0.66, ``sg13g2_xor2_1`` B to X fall slew at 0.0381 ns and 1 fF
slow_1p08V_125C      5      8,284   0.54, ``sg13g2_xor2_1`` B to X rise slew at 0.213 ns and 2.4 fF
fast_1p65V_m40C      5      9,604   0.77, ``sg13g2_xor2_1`` B to X rise delay at 1.5741 ns and 9.4 fF
===================  =====  ======  =========================================================================

``config/heldout.tcl`` lists further points, each for one library, cell and arc, where an aged table once missed: the cases of ``sg13g2_mux2_2``, ``sg13g2_nand2_1`` and ``sg13g2_a221oi_1`` in the first load and slew intervals. The library step adds each point to the held-out points of every state of its arc, so each state is judged there and a miss grows its sub-grid, and it also judges the arc's table as a timing tool reads it: the greatest over the arc's states at each grid point, read bilinearly, against the slowest direct run. The held-out report gives each listed point, and a miss leaves the cell out of the library with the point named.

Leakage is measured again with the DC session of step 1 on the aged netlist, and each related pin's capacitance comes from the charge of the held-out runs at the fastest slew and lightest load, as in the tables step. A three-state output's capacitance is measured again with its own decks on the aged netlist. ``fit-leakage-1`` compares the aged leakage of ``sg13g2_inv_1`` with A low (P0 39 mV, N0 13 mV at typ_1p20V_125C) with VDD times the supply current of a deck written apart: 1028.41 pW against 1028.41 pW, where the fresh figure is 1345.20 pW.

An aged library keeps the fresh header, grids and operating conditions under its own library and condition name, and its comment states the model, A, T0 and R as assumed values, the age, the temperature, the input probabilities and the extrapolation flag. The step writes ``reports/heldout_LIBRARY.txt`` with each cell's worst held-out point and fit residual.

``aged-case-2`` checks the product's fit on the aged arc case's one grid point, read at the case's age, against the deck written apart. It is a listed miss (``signoff/pending``), because at the case's test parameters the fit presses its pole with a residual just past its limit and the product refuses the arc.

The library step also writes the derate report ``reports/derate_LIBRARY.txt``, one line per arc state and output edge: the delay at the grid centre (the middle index of each axis, the lower of two) fresh and aged and their ratio, alpha, Vth0 and the bound of the fit of d = K VDD / (VDD - Vth0 - x)^alpha + b x at the sub-grid point nearest the centre, the effective shift at the library's age, the state's worst fit residual over that edge's delay and slew, and its worst held-out point. Alpha and Vth0 are fit parameters, and on a bound of the fit's box they are no device values, which the report says. ``derate-ratio-1`` in ``tests/derate.test`` compares the ratio of ``sg13g2_inv_1`` at the centre of its grid (0.3294 ns and 0.039 pF, typ_1p20V_125C, 10 years) with direct fresh and aged runs: 1.0729 against 1.0676 for the rising output and 1.0214 against 1.0219 for the falling one (the unit step of a CI run at commit 34ac559). The two edges differ by more than three times the test's tolerance of 0.01, so a swapped edge fails.

Any age of a fitted corner is written from the fit alone: ``bin/tidemark age --years 3`` writes its shift records and aged netlists, and ``bin/tidemark library --years 3`` the library, with its own held-out check (``derate-age-1``). An age whose largest shift lies past 2.5 times the largest fitted age's fails, naming the fitted range, and writes no library (``derate-age-2``, 5000 years). A corner without a fit fails the library step of its aged libraries, naming the corner (``derate-fit-1``). A cell whose grid leaves it out of the fresh library has no tables and no fit, and is left out of the corner's aged libraries with the same reason.

``make`` runs the main job at typ_1p20V_25C fresh and at 1 and 10 years: steps 4 and 5, one fit, and both aged libraries with their held-out check and derate report. ``make all`` adds a target ``aged/CORNER`` for every corner after its fresh library, which runs the same steps there, and ``make signoff-all`` judges the fresh libraries with ``signoff/tide-mark-full.toml`` and the aged ones with ``signoff/tide-mark-full-aged.toml``. ``reports/corners.md`` gives a row per aged library with its verdict, worst held-out point, worst arcs items, cells left out and the transients and CPU of its held-out runs and of its corner's fit, which the library step records under ``build/aged/``.

Whole paths
-----------

``designs/chain.v`` is one timed path from ``in`` to ``out`` through ``sg13g2_buf_8`` A to X, ``sg13g2_nand3b_1`` A_N to Y (B and C high), ``sg13g2_xor2_1`` A to X (B low), ``sg13g2_a221oi_1`` C1 to Y (A1, A2, B1 and B2 low), ``sg13g2_mux2_2`` S to X (A0 low, A1 high) and ``sg13g2_ebufn_2`` A to Z (TE_B low), ending on ``sg13g2_inv_1``. Each side input is tied with a Verilog constant, and the side levels of ``sg13g2_a221oi_1`` and ``sg13g2_mux2_2`` are those of an arc with a ``when``, so OpenSTA times the same state that ngspice simulates. With A2 and B2 high instead, ``sg13g2_a221oi_1`` has no ``when`` arc, OpenSTA takes its default arc, the greatest over every side state, and the falling path came out 11.1% above ngspice at typ_1p20V_25C. The stages and their senses are read from the file and the cells' switch networks, and a side level that blocks the path fails with the stage named before anything runs (``paths-chain-1``).

``designs/chain_ebufn.v`` is a short path, ``sg13g2_inv_1``, ``sg13g2_ebufn_2`` A to Z (TE_B low) and ``sg13g2_inv_1``, timed at 0.05 ns and 5 fF. Its ``sg13g2_ebufn_2`` stage is a third of the path and Z drives one inverter, so the pin's own capacitance is most of the net, and a Z table read at the wrong load shows in the path delay. Each chain has its own slew and load in ``lib/tidemark/paths.tcl``.

``bin/tidemark paths --corner C ?--years Y?`` runs on one written library, together with its left-out library where there is one:

* Yosys maps ``designs/small.v`` onto the library with ``abc -liberty`` and its equivalence check, and links each chain (``read_liberty -lib``, ``hierarchy -check -top chain``, ``stat -liberty``), with no warning.
* OpenSTA (``sta/path.tcl``) reads the libraries and the chain, sets the chain's input transition at ``in`` and its load on ``out``, and reports the unconstrained path for a rising and a falling input with each stage's delay and slew. It writes the chain's SDF, reads it back into a fresh design with no error or warning, and every stage delay read back must equal the timed one. One IOPATH entry of each stage with one arc set is compared with ``report_dcalc`` of that stage.
* ngspice (``decks/chain.sp``) simulates the same chain from the library's own netlists, the aged ones for an aged library, with the cells connected by pin name, the same side levels, a straight ramp whose threshold-to-threshold time times the derate is the chain's slew, and its load on ``out``. It measures the path delay and each stage's delay at the library's thresholds.

The OpenSTA path delay must lie within 10% of ngspice's for both input edges, or the step fails. ``reports/paths_LIBRARY.txt`` lists each stage's two delays and their difference. A cell that the corner table leaves out is timed from the left-out library, and the report names it. A library that lacks a cell of the chain otherwise is timed on a copy of the chain without that stage, its output net joined to its input net, and the report says so. That is allowed only where the cell is left out at the corner (by its grid or the aged library step) or was not built in the run (the CI sample's slow and fast corners build five cells, with a NAND for the mapping). Any other missing cell fails, naming it.

OpenSTA carries the worst slew over every arc into a pin, the cross edges of ``sg13g2_xor2_1``'s non-unate arcs included, so the stage after it sees a slower input than the simulated one.

``make test`` runs the step on every library of the CI sample, fresh and aged, ``make`` on typ_1p20V_25C fresh and aged, ``make all`` on every library it writes, and ``make paths`` on every library under ``build/lib/``.
