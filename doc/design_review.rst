Design review
=============

Before any design work the architecture went to reviewers who were given only the requirements and the architecture. The first table restates their findings and figures from "Design review of the architecture". The tables keep each fault they showed, with its failing case, severity, the fix, and the test or run that covers it. Where the covering part is not built yet, the row names its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One alpha-power factor per arc cannot follow the table. On buf_8 the falling output slows by 31% at the slow, light corner and by 4.2% at the fast, heavy one.
     - high
     - Fit per point of a 4 x 4 sub-grid on delay, interpolate over the grid, and check the four table corners, two grid points off the sub-grid and two off-grid points.
     - The fit step and the held-out check of every aged library (``lib/tidemark/aged.tcl``, ``reports/heldout_typ_1p20V_125C_10y.txt``), and ``alpha-heldout-1`` to ``-8`` in ``tests/alpha.test``.
   * - 2
     - Leakage read at the tied point carries the 60 nA tie current, about a thousand times the cell's own.
     - high
     - Leakage from the untied point (tie altered to 1e15 ohm). The tied point decides the function only.
     - ``function-leakage-1`` in ``tests/function.test`` (inv_1 with A low, against VDD times the untied supply current) and signoff's ``arcs`` leakage items.
   * - 3
     - The class rule split the enable and disable of ebufn_2 into ``when`` arcs that the kit lacks. The released Z rests near the rail it is about to reach, and after disable Z never moves.
     - high
     - No classes for three-state arcs. Enable from the opposite rail through a switch opened 100 ps before the edge. Disable to a 10% move with a 10 kohm pull and no load capacitor.
     - Arcs: ``bin/tidemark arcs --kit`` agrees on ebufn_2 (``arcs-kit-6`` in ``tests/arcs.test``). Tables: ``threestate-enable-1`` and ``-2`` and ``threestate-disable-1`` in ``tests/threestate.test``, and signoff's ``arcs`` items on the enable tables. The disable measure became the driver current (third review below).
   * - 4
     - typ_1p20V_125C has no kit Liberty, and copying the 25 C header would state 25 C in a library judged at 125 C.
     - medium
     - Header from the 1.2 V typical file with the corner's own ``nom_*`` values and operating condition.
     - ``tables-header-1`` in ``tests/tables.test``, ``corners-header-2`` in ``tests/corners.test``, and signoff's ``liberty`` items on the typ_1p20V_125C library, which CI builds and judges in ``signoff/tide-mark.toml``.
   * - 5
     - One signoff configuration cannot serve both CI and the full build.
     - medium
     - ``tide-mark.toml`` names exactly the CI sample, and ``tide-mark-full.toml`` every corner.
     - ``signoff run`` of ``signoff/tide-mark.toml`` and ``signoff/tide-mark-extremes.toml`` in CI, and of ``signoff/tide-mark-full.toml`` in ``make all`` (``reports/corners.md``). ``corners-ci-1`` and ``corners-ci-2`` in ``tests/corners.test`` check that each names exactly its corners, libraries and cells.
   * - 6
     - The fresh-table budget was about three times low, and CI on two cores would reach 60 minutes.
     - high
     - Refinement outside CI (``make grids``), committed grids, and a CI sample sized by count with its step times printed.
     - ``reports/grids_typ_1p20V_25C.txt`` and the step times that ``.ci/run`` prints (``reports/step3_typ_1p20V_25C.md``).
   * - 7
     - Aged libraries kept the fresh leakage, while a 15 mV gate shift at 125 C moves an off current by more than 1.35.
     - medium
     - Leakage operating points rerun on every aged netlist.
     - The aged library step reruns them. ``fit-leakage-1`` in ``tests/fit.test`` compares one state with a deck written apart, and signoff's leakage items judge every aged library in CI (``signoff/tide-mark-aged.toml``).
   * - 8
     - The CDL names devices ``MN3`` and the SPICE view ``XN3``, so a literal comparison rejected every cell.
     - low
     - Names compared without their leading element letter.
     - ``tests/cdl.test``: all eight cells load with both views agreeing, and a width that differs is rejected.
   * - 9
     - The exponent fault can escape the aged arc case when C.t is near 1.
     - medium
     - The case sets C.t of at least 1e4 and shows in closed form that each fault moves its value by more than three tolerances.
     - ``aged-case-1`` in ``tests/aged.test`` asserts C.t of at least 1e4 on ``tests/cases/aged_arc_nand3b_1.tcl``, and the ``exponent_quarter`` fault entry in ``signoff/tide-mark.toml`` fails that test.

The ``index_2`` loads of the kit's ebufn_2 Z tables include the pin's own capacitance (0.0054993 pF is 0.001 pF plus 0.0044993 pF), and ours follow the same convention (``doc/method.rst``, three-state arcs).

Second review
-------------

A second set of cases came from reading the architecture and the specification. We ran the shortest simulation that shows each one at typ_1p20V_25C, with the committed decks named in the table, and ``tests/review.test`` runs them in CI. Case 1 quotes the case's own arithmetic.

.. list-table::
   :header-rows: 1

   * - #
     - Case and what our run showed
     - Severity
     - Fix
     - Status
   * - 1
     - A multiplicative ageing factor cannot cross zero, so an enable delay that goes from -2 ps to +8 ps has no fit, and interpolating the log of a factor of 11 beside one of 1.24 gives 78 ps where a direct run gives about 31 ps.
     - high
     - Fit the alpha-power law to delay from the start of the input ramp, which stays positive, subtract the fixed time to the input threshold, and interpolate the aged-minus-fresh difference in ps.
     - Holds by arithmetic. The fit takes delay from the ramp's start and the aged table adds a difference in ps (``lib/tidemark/aged.tcl``). The enable and disable states of ``sg13g2_ebufn_2`` are fitted and pass their held-out check at typ_1p20V_125C, although the cell is left out of that corner's libraries.
   * - 2
     - With only the opposing device aged, the mean shift of the conducting devices is zero and the factor is 1. With ``tests/cases/review_opposing_shift.sp`` (inv_1, 2 ns falling ramp, 1 fF), 5 mV on the NMOS only moves the rising delay from 90.59 ps to 87.42 ps, and 16.7 mV moves it to 80.13 ps (11.5%).
     - high
     - Take the pattern's common scale as the arc's shift (the largest shift of any device in its switching components, opposing devices included) and let alpha take either sign.
     - Holds. ``review-opposing-1`` in ``tests/review.test``, and ``fit-switching-1``, ``-2`` and ``fit-effective-1`` in ``tests/fit.test`` for the switching components.
   * - 3
     - The 5 kohm rerun is the same deck as the 10 kohm one, so a swapped edge passes both, and the pull loads the driver before the edge. With ``tests/cases/review_disable_pull.sp``, ebufn_2 driving low sits at 0.117 V (9.7% of VDD) with 10 kohm and at 0.242 V (20%) with 5 kohm, past the 10% threshold before TE_B moves.
     - medium
     - Compare one rise and one fall point with a separately written deck whose A level and TE_B edge are set literally, within a stated limit, and measure the 10% move from the settled level of Z before the edge.
     - Holds. ``review-disable-1`` in ``tests/review.test``. The settled-level measure was dropped (review of changes below), and the driver-current measure is checked at one rise and one fall point, at two slews, by a deck written apart (``threestate-disable-1``).

Changes made while building steps 1 to 3
----------------------------------------

Building and signing off the first three cells changed the architecture in six places. One reviewer, given only the requirements, the architecture and these changes, worked cases through them. The figures in the table below and the sentence after it come from the reviewer's own ngspice runs at mos_tt, 25 C and 1.2 V on the kit's SPICE view, compared with the kit's typ_1p20V_25C Liberty. They are not reproduced by a committed deck.

* Each grid point runs one transient per input edge, each from the DC operating point of its initial input level. On ``sg13g2_xor2_1`` (A to X, B = 1, 251.7 ps, 1 fF) the second edge of a two-edge transient read 114.2 ps against 119.2 ps from signoff's DC start (``signoff run signoff/tide-mark.toml`` on the tables built at commit abccb93). The transient counts of the budget are now per edge, twice the earlier figure, at about the same CPU time.
* Input capacitance is the charge over the whole settled edge. ``sg13g2_buf_8`` A read 7.16 fF over the ramp alone against signoff's 9.69 fF (the first ``signoff run`` of the sample, on the work that became commit bee794d, before this fix).
* Leakage is the power of VDD and of every input source. ``sg13g2_buf_8`` with A high read 483.5 pW from VDD alone against signoff's 561.2 pW from all sources (the same first run).
* After two refinement passes a cell above the 2.5% or 1 ps target but within 5% or 2 ps at every centre stays in the library. After the first refinement all three sample cells were in that band (worst 8.03 ps, 3.19%, from ``bin/tidemark grids`` at commit a7a8b97).
* Step 6 takes the second review's rules for the ageing fit and the effective shift.
* The disable delay is measured to a 10% move from the settled level of Z and checked with a separately written deck.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Disable delay to a 10% move from the settled level, ebufn_2 with A = 1 and a 10 kohm pull. P2 is driven by TE_B itself, and Z drops 0.12 V before TE_B reaches 50%. The delay is 16.8 ps at 0.0186 ns and -806 ps at 2.5074 ns, against the kit's +27.6 to +95.6 ps, and a deck of the same definition passes it.
     - high
     - Not settled. The candidate is the driver current with Z held at VDD/2 (25.6 to 134.6 ps over the same slews), with the check made by a different method.
     - Settled: the driver current with Z held at VDD/2, to 10% of its value before the edge (``doc/method.rst``, three-state arcs), checked by ``threestate-disable-1``.
   * - 2
     - Rise tables of the disable arc from the state that drives Z high put the 1 to Z edge in ``cell_rise``, where OpenSTA and the kit read 0 to Z (about 43% off the kit at 2.5074 ns).
     - high
     - Rise tables from A = 0 (0 to Z) and fall tables from A = 1, as the kit and OpenSTA have it. The check deck states A = 0 for its rise point.
     - Already handled in ``arcs.tcl``, and ``arcs-kit-6`` in ``tests/arcs.test`` checks the ebufn_2 disable states. The check deck sets A = 0 for its rise point (``tests/cases/disable_ebufn_2.sp``).
   * - 3
     - The claim that rise and fall capacitance are equal fails on the ebufn_2 Z pin. net2 floats with A = 1, and the fall charge depends on the stop time (5.26 fF at 2 ns, 5.48 fF at 36 ns). A mid-rail AC check differs by 15 to 22%.
     - medium
     - Drop the claim and measure both edges. For Z, set the fall window by internal-node settling, and make the second method an AC capacitance averaged over the swing (within 4.4% of the charge values).
     - The method notes no longer make the claim, and both edges are measured. The Z pin window ends where the current falls below 1% of its peak, and ``threestate-capacitance-1`` compares it with the AC average.
   * - 4
     - Keeping cells between the refinement target and the bound put three worst-centre rows on the pending list, which refinement outside CI never clears, so no release could be cut.
     - medium
     - Keep a miss of the 2.5% or 1 ps target in the grid report only. A centre that misses 5% or 2 ps leaves its cell out and goes on the pending list.
     - ``reports/grids_typ_1p20V_25C.txt`` gives the worst centre of each cell. No sample cell misses 5% or 2 ps at a centre.

The reviewer found no fault in the per-edge transients, the leakage sources or the step 6 rules. A run on ``sg13g2_buf_8`` with 50 mV on the PMOS and 16.7 mV on the NMOS interpolated the aged-minus-fresh difference off the sub-grid within 3.1 ps (1.05%), and the rising difference changed sign with slew, so alpha must be free to take either sign.

Changes made for the three-state arcs and the full sample
---------------------------------------------------------

Building the three-state tables and the five further cells changed the method in seven places: the disable measure, the enable start, the Z capacitance window and its AC check, the ``index_2`` convention of Z, the pause of each transient past its stop time, further refinement passes for cells past 5% or 2 ps, and a CI sample of all eight cells. One reviewer, given only the issue's requirements and these changes, ran ngspice decks of their own at mos_tt, 25 C and 1.2 V on the written netlists. The figures in the table come from those runs and are not reproduced by a committed deck unless the last column names one.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The enable decks take their DC point with Z held, while signoff's take it with Z floating and pull Z for about 1.5 ns. net2 of ebufn_2 then starts at 0.189 V against 0.428 V, and with A = 1 at 1.263 ns and 0.0055 pF the enable delay is 88.5 ps against 75.1 ps (17.8%), at 2.5074 ns -43.1 ps against -65.6 ps. The reviewer rebuilt signoff's sequence from its description and did not read signoff's deck.
     - high
     - Kept. Our start is the settled bus, reproducible and the slower of the two at every point the reviewer ran. The difference is written in the method notes, and signoff's verdict on the points it re-simulates decides the cell.
     - Signoff's ``arcs`` items on the enable tables, given in ``reports/step3_typ_1p20V_25C.md``, and the release sweeps ``threestate-history-1`` (typ_1p20V_125C) and ``threestate-history-2`` (fast_1p32V_m40C) in ``tests/threestate.test``, in which the delay rises with the time Z is held toward our table value.
   * - 2
     - The AC check of Z gives one value per state and is compared with the mean of rise and fall, so a swap of ``rise_capacitance`` and ``fall_capacitance`` (5.70 and 4.95 fF) passes. The A = 1 rise value is 14% above that state's AC mean, and the 1% window drops 5 to 6% of the charge within 2 ns.
     - medium
     - Not fixed. The two edges differ by less than the architecture's 15% limit, so no check at that limit can tell them apart. The limitation is written in the method notes.
     - ``threestate-capacitance-1`` checks the written mean only. ``threestate-capacitance-2`` checks the choice of the largest state per edge in both orders, and ``threestate-capacitance-4`` checks the written rise and fall values against the pin deck of the A = 1 state alone.
   * - 3
     - With ``index_2`` as the load outside the pin, the kit's first Z load of 0.0054993 pF leaves 0.001 to 0.0055 pF outside the table. Enable with A = 1 at 2.5074 ns and 0.001 pF simulates to -188.6 ps, and extrapolation from the grid gives -100 to -150 ps.
     - medium
     - Grids start at the output pin's ``min_capacitance`` where it lies below the kit's first load.
     - ``tables-kitgrid-1`` and ``-2`` in ``tests/tables.test``.
   * - 4
     - The disable delays quoted at 2.5074 ns (about 200 ps rise, 106 ps fall) did not reproduce. The reviewer got 226.5 ps and 134.6 ps, and the check deck looked at 0.3294 ns only.
     - low
     - The figures came from a probe with a wrong ramp length. The method notes quote the product's values, and the check deck adds 2.5074 ns (227.2 ps and 138.1 ps against the product's 226.6 ps and 134.6 ps).
     - ``threestate-disable-1``.
   * - 5
     - ``delete all``, which clears the pause before each point, also deletes ``save`` lines.
     - low
     - Our decks have no ``save`` line, and the code says so.
     - Not tested.
   * - 6
     - A cell left out after refinement contradicts the issue's eight cells, and the further passes aim at the full 5% or 2 ps bound with no margin.
     - low
     - A cell left out stays on the pending list and the issue stays open. The bound is the specification's, and signoff's own check decides.
     - ``reports/grids_typ_1p20V_25C.txt``.

The reviewer found no fault in four places, each looked at as follows. For the pause of each transient, a deck of its own showed that ``stop when`` works in batch mode and that the measures read the same data as a plain run; it did not reproduce the ``sg13g2_a221oi_1`` abort or recheck the ``sg13g2_buf_8`` tables. The CI sample of eight cells had no fault of its own. The disable conventions (rise from A = 0, enable negative_unate) were checked against the circuit's turn-off paths. Its runs reproduced the refinement figures (161.66 ps for ``sg13g2_inv_1`` at 1.5741 ns and 0.0038 pF, 326.0 ps for the ebufn_2 enable at 0.028 pF, and a miss of about 35 ps at 2.35 ns and 0.0169 pF), but it did not run the refinement itself. While the review ran, the first refinement run of the new grids failed the disable check, whose fall delay is not monotonic in slew, and that check became a printed note rather than a failure (method notes, three-state arcs). The reviewer was given the earlier rule, so that change was not reviewed.

Three late changes went to a second reviewer with the same requirements: the choice of axis in the further refinement passes, the load axis starting at the pin's ``min_capacitance``, and disable tables whose fall with slew is printed rather than failed. The figures come from the reviewer's own runs at mos_tt, 25 C and 1.2 V.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit's Z index is the total net capacitance (rise tables from 0.001 plus 0.0044993 pF, fall tables from 0.001 plus 0.00740361 pF), and OpenSTA adds the driver pin's own capacitance to the net load. With our tables at the load outside the pin, OpenSTA reads a net of 0.001 pF at 0.0055 pF or more. The enable rise with A = 1 at 2.5074 ns is -188.6 ps at 0.001 pF and -43.1 ps at 0.0055 pF, 145.5 ps apart.
     - high
     - Fixed later (section "Z load of a three-state output"). The A to Z and enable tables are indexed at the outside load plus Z's rise or fall capacitance, and the cell is left out of the signed libraries, because signoff's decks place the whole index value outside the pin.
     - ``threestate-zload-1`` in ``tests/threestate.test`` and ``designs/chain_ebufn.v`` in the path step.
   * - 2
     - The reviewer took the converged 15 x 19 grid to start at 0.0055 pF, where the first load cell from 0.001 pF misses its midpoint 0.00325 pF by 8.2 ps (-107.6 ps simulated against -115.8 ps).
     - medium
     - None needed. The run that converged started from 0.001 pF, and its grid holds 0.00212, 0.00325 and 0.00437 pF.
     - ``config/grids/sg13g2_ebufn_2.tcl`` and ``reports/grids_typ_1p20V_25C.txt``.
   * - 3
     - Refining both axes where neither edge misses was reasoned as a twist term, but bilinear interpolation reproduces a pure twist exactly. The miss is curvature in both axes at once (x(1-x)y(1-y) has linear edges and a centre miss of 1/16).
     - low
     - The rule stays and the method notes give the right reason.
     - ``tables-axes-1`` in ``tests/tables.test``.

The reviewer found no fault in the disable tables. A sweep at 14 slews with A = 1 reproduced the bump (25.5 ps at 0.0186 ns, 31.96 ps at 0.04 ns, 26.26 ps at 0.0966 ns, 134.6 ps at 2.5074 ns), unchanged with a 0.02 ps step, and a probe in series with P2's drain showed P2's own current reaching 10% of its value at 15.5, 25.0, 22.3, 16.0, 16.0 and 18.8 ps for slews from 0.0186 to 0.174 ns, so the bump is the circuit's. The reviewer also noted that refinement checks grid-cell centres only, while signoff may pick another point between grid values, and that the worst centre of ``sg13g2_ebufn_2`` (1.92 ps) leaves 4% of the bound. That risk was not shown on a cell and is left to signoff's items.

Review of the corner work
-------------------------

Findings 10 and 11 of "Review of the corner and ageing work" in the project's design review concern the corner issue. Both were fixed in the issue text before the work began, and the table gives the test or run that covers each here.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Splitting an arc state's grid into sessions leaves each session's first point with no earlier point to size its stop time and step from, and the fallback (1 ns allowance, 0.2 ps step) cost ``sg13g2_buf_8`` 6.31 s of CPU at 2.5074 ns and 1 fF against 0.67 s at a 2 ps step. Dropping ``reset`` while keeping ``alterparam`` leaves the load unchanged (44.37 ps at 100 fF, its 1 fF value, where ``alter`` gave 84.27 ps).
     - high
     - The fastest slew of every load runs first in one session, and each load then runs its slower slews in a session of its own, handed the settling time and slew measured at the fastest slew. Load and input source are set with ``alter``, with no ``reset``.
     - ``sessions-compare-1`` in ``tests/sessions.test`` (a whole 4 x 4 grid of ``sg13g2_inv_1`` against the former single session with ``alterparam`` and ``reset``, within 0.5% or 0.1 ps, and the same comparison rejects a grid in which every load reads its lightest load's value), ``sessions-text-2`` (no ``alterparam`` or ``reset`` in a session), and ``make bench`` (``reports/bench.txt``).
   * - 11
     - One signoff configuration judges every cell at every corner, so a sample of all cells at one corner and a subset at others fails on the absent cells, and the sample had dropped typ_1p20V_125C, which the ageing steps need.
     - high
     - One configuration per cell list, each built and run whole: ``signoff/tide-mark.toml`` with all eight cells at typ_1p20V_25C and typ_1p20V_125C, and ``signoff/tide-mark-extremes.toml`` with four cells at slow_1p08V_125C and fast_1p65V_m40C. Both come from the CI sample in ``config/corners.tcl``, sized by transients with the ageing runs estimated in.
     - ``corners-ci-1`` and ``corners-ci-2`` in ``tests/corners.test`` (each configuration names exactly its corners, libraries and cells), CI's two signoff runs, and the step times that ``.ci/run`` prints.

Before the corner work was built, its plan went to one reviewer, given only the requirements, the corner work's own requirements and the plan (the store, the corners and their grids, the session split, the make targets and the CI configurations). The reviewer read ``signoff help`` and ran ngspice on ``sg13g2_buf_8`` at mos_tt, 25 C and 1.2 V. The plan then split each arc state by rows, with the lightest load of every row first.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A split that ignores the worker count cannot keep eight workers busy on one arc state. Counting one unit a point, a first session of R points and then one session per row bound ``sg13g2_buf_8`` to a speed-up of 3.8 on a 7 x 7 grid and 4.9 on 19 x 19, against the aim of 6.
     - high
     - Not fixed. The split stays fixed, so the tables do not depend on the worker count, and we split by load instead of by row (finding 10 above). Long-lived sessions fed with work, as the reviewer proposed, are not built. Each load session now starts as soon as the first session has printed both edges of its load, and the queue takes the longest session first, which gave 3.86 on ``sg13g2_buf_8`` and 8.28 on ``sg13g2_xor2_1`` on 8 workers (``make bench`` at commit 623913f). The speed-up we measured is in ``reports/bench.txt`` and stands in ``signoff/pending`` where it misses the aim.
     - ``make bench``.
   * - 2
     - Each session loads the models and the circuit again (0.11 to 0.19 s of CPU), so R + 1 sessions an arc state put about 8.6% of the CPU outside the transients at seven loads, above the 5% aim.
     - medium
     - Not fixed, for the same reason. The former single session paid a ``reset`` at every point instead (0.8 to 1.0 s of CPU for 100 of them on ``sg13g2_buf_8``). ``bin/bench`` measures the share from each session's own CPU clock, read just before and after every transient, so loading, ``alter``, the measures and the Tcl process all count outside (14.2% on ``sg13g2_buf_8`` and 8.6% on ``sg13g2_xor2_1``, ``make bench`` at commit 623913f).
     - ``make bench``, and ``signoff/pending`` where it misses the aim.
   * - 3
     - A stop time carried from the row before as an absolute time, or counted from the input's 50% crossing, ends before the output of ``sg13g2_buf_8`` reaches 80% at 2.5074 ns and 1 fF.
     - medium
     - No fault in what is built. Each point's wait is twice its own ramp plus three times the neighbour's settling time after the ramp ends, and the split by load keeps the neighbour that the single session used. An unsettled point is rerun with the wait doubled, and the comparison covers the last slew interval.
     - ``sessions-compare-1`` (slews up to 2.5074 ns) and ``runs-settle-2`` in ``tests/runs.test``.
   * - 4
     - A cell whose tables miss signoff's bound at one corner still has a ``tables.dict``, so the library step keeps it, and the only way out would be to drop the whole corner.
     - medium
     - A list by corner, ``left_out`` in ``config/corners.tcl``, names each cell left out of a corner's library with its reason, and the library step leaves those cells out without failing, as it does a cell whose grid leaves it out. ``make all`` needed it: ``sg13g2_ebufn_2`` missed signoff's enable items at four corners (method notes, three-state arcs) and stands in ``signoff/pending`` at each.
     - ``store-library-step-5`` and ``-6`` in ``tests/store.test``, ``cli-tables-3`` in ``tests/cli.test``, and ``reports/corners.md``.
   * - 5
     - At another corner a cell keeps the typical grid with a centre 4.9% off, which leaves 0.1% of signoff's bound, where the typical corner would have refined it toward 2.5% or 1 ps.
     - medium
     - Kept as the issue states it: a corner refines where the typical grid misses signoff's bound. signoff's own between items at every corner in ``make all`` judge the grids, and the worst of each corner is in ``reports/corners.md``.
     - ``tables-leave-1`` and ``-2`` in ``tests/tables.test`` (5% and 2 ps just past and just inside), and ``reports/corners.md``.
   * - 6
     - The CI budget counted only fresh tables, fits, held-out runs and signoff, and a subset sized by cell count can hold anything from 16% to 84% of the work, since ``sg13g2_a221oi_1`` has 22 of the kit's 43 timing groups.
     - medium
     - The subset is sized by transients from the committed grids of each corner, with the ageing runs estimated in, aiming at 80% of 45 minutes on two cores. The CI run at commit 94ad541 gives an estimate of about 40 minutes, within 45 but above that margin, because CPU a transient came out 22% higher than in the run the subset was sized on.
     - ``README.md``, sign-off (CI time on 8 cores and the two-core estimate).
   * - 7
     - The plan left out the tests that the corner work requires (refusal under another key, missing and garbled files, ``nokit``, a missing model section, the header at each corner), the tests of the corner report, findings 10 and 11, and the README times.
     - medium
     - All added.
     - ``tests/store.test``, ``tests/corners.test``, ``tests/summary.test``, this document and ``README.md``.
   * - 8
     - ``make all`` includes ``tide-mark-full.limits.toml`` and CI ``tide-mark.limits.toml``, so a bar tightened in one would not hold in the other.
     - low
     - None possible. Both files are locked and hold the same limits, and the architecture gives each configuration its own.
     - ``signoff run`` compares both with the lock.

The reviewer found no fault in ``alter`` without ``reset`` (an altered PWL slew and load gave the same 50% time as a fresh deck), in one starting grid for every corner (the kit's six Liberty files have identical indices), in the cost of the fallback at the fastest slew (about 0.22 s a transient), or in signoff's support for the layout (corners with ``unlike_kit``, ``{corner}`` in ``netlist``, and the pending keys). It also saw ngspice abort a 6 ns transient at its stop time with ``Timestep too small`` while still printing its measures, which our runs already pause past the stop time and fail on. It did not read the code, the refined grids or the ageing steps, and did not simulate the slow, fast or 125 C corners.

Review of the ageing work
-------------------------

Findings 12, 13 and 14 of "Review of the corner and ageing work" concern the stress map, the threshold shift and the aged netlists. They were fixed in the issue text before the work began, and the table gives the test or run that covers each.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Reading released states from the untied point, where the Z of ``sg13g2_ebufn_2`` floats (0.631 V with A = 0), leaves MN2 31 mV short of the PBTI predicate, for duties of 0.25 (MN2) and 0.5 (MP3) where the held points give 0.375 to both.
     - medium
     - A released state counts its two held operating points at half weight each.
     - ``stress-ebufn-1`` and ``stress-ebufn-2`` in ``tests/stress.test`` (both devices at exactly 0.375, and the untied point leaving N2 unstressed).
   * - 13
     - An inverted predicate escapes a case that skews only side inputs, because MP2 of ``sg13g2_nand3b_1`` (B to Y) is gated by B alone and keeps a duty of 1 - p(B) under both predicates.
     - high
     - The aged arc case skews B's own probability (0.1, with A_N at 0.2 and C at 0.7) and lists each device's duty with and without each fault. P2 goes from 0.9 to 0.1 under the inverted predicate.
     - ``aged-map-1``, ``aged-case-1`` and ``aged-faults-1`` in ``tests/aged.test`` on ``tests/cases/aged_arc_nand3b_1.tcl``, and the ``stress_predicate_inverted`` fault entry.
   * - 14
     - A Vth extraction deck built from the shift record returns the applied shift by construction, so a wrong sign in the aged netlist writer passes it (``sg13g2_buf_8`` MP1 with its gate 50 mV below its net still extracts +50 mV).
     - high
     - The deck copies each shifted device's line and its source line from the written aged netlist and renames only their nodes. The sign is judged only above 1 mV.
     - ``vth-netlist-6`` (the deck's lines are the written ones), ``vth-run-2`` (a PMOS source with the NMOS sign fails its cell) in ``tests/vth.test``, and the ``shift_sign`` fault entry, which the aged arc case catches. A one-off run of the Vth step on a copy with that patch applied also failed ``sg13g2_inv_1`` (both devices extracted with the wrong sign).

Review of step 6, part one
--------------------------

Findings 15, 16 and 17 of "Review of step 6, whole paths and the next release" concern the fit, its cost in CI and the aged configuration. They were fixed in the issue text before the work began.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - ``sg13g2_buf_8``'s rising output at typ_1p20V_25C, 2.5074 ns and 1 fF, first dips and then grows with S (332.03 to 352.98 ps at S = 0 to 2.5), which an alpha-power law alone cannot follow, so its least squares puts a pole just past the largest fitted shift.
     - high
     - A linear term of either sign beside the alpha-power term, four fitted scales plus the fresh point, and a fit whose pole lies in the fitted range fails.
     - ``alpha-fit-5`` in ``tests/alpha.test`` fits the five points within 0.03 ps and predicts S = 1 within 0.02 ps. The held-out check of ``sg13g2_buf_8`` at typ_1p20V_125C passes in CI. How a pole is judged changed with finding 21 below.
   * - 16
     - CI with aged libraries at both typical corners would cost 4,250 to 7,180 s of CPU before signoff's re-simulation.
     - high
     - Only typ_1p20V_125C is aged in CI, with one fit for 1 and 10 years. The typ_1p20V_25C aged libraries are left to ``make`` and ``make all``.
     - The ``tide-mark-aged`` entry of ``ci_sample`` in ``config/corners.tcl`` and the step times that ``.ci/run`` prints. The fit took 6,440 transients and 1,846 s of CPU (251 s wall on 8 workers, CI at commit 0cd2745), about 2.6 times the plan's 700 s, because each point runs the fresh netlist as well and places breakpoints over the output edge (finding 20).
   * - 17
     - CI ran only ``tide-mark.toml``, so an aged configuration would never be judged.
     - high
     - CI runs every configuration of the CI sample whole, the aged one included, and fails when any fails.
     - ``signoff/tide-mark-aged.toml``, run by ``make test`` for each aged entry of ``ci_sample`` (``bin/tidemark corners --aged``). ``corners-ci-1`` in ``tests/corners.test`` checks that it names exactly its libraries and cells.

Changes made while building step 6
----------------------------------

Four parts of step 6 as built differ from the plan. Each was shown by our own runs at typ_1p20V_125C and 10 years on the aged netlists, one-off runs of the fit step and of the tables step on the aged netlists made while building it, before commit 7d8de91, which no committed command repeats, and the method notes (``doc/method.rst``, aged delay) give the rule as built. One reviewer, given the requirements, the plan's step 6 and the method notes' section, then hunted faults in the changed rules with runs of their own decks. The reviewer found three faults, none of them high, and they are listed after the changes.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Change
     - Covered by
   * - 20
     - With the fresh point from the fresh table and the aged points on the table's time grid, ``.meas`` interpolation moves by up to 0.1 ps as the edge slides over the grid. ``sg13g2_inv_1`` at 0.6408 ns and 0.0234 pF then steps its output fall slew by 0.817, 0.794, 0.765, 0.732, 0.706 and 0.806 ps for equal steps of S. With each aged point's largest step sized as the tables step sized that point, 42 of 2,624 fits still put their pole in the fitted range.
     - high
     - Each fit session runs the fresh netlist beside the four scales, on the table's own largest step, with a time point every fortieth of the output slew over the output edge. The same steps then fall steadily from 0.791 to 0.671 ps, and the fits that put their pole in the range fell to 19, which finding 21 explains.
     - ``fit-step-1``, ``fit-breakpoints-1`` and ``-2`` in ``tests/fit.test``, and the fit step in CI, which fits every state of all eight cells.
   * - 21
     - Some arcs bend both ways in S, which the law cannot follow. The output fall slew of ``sg13g2_inv_1`` at 2.5074 ns and 0.0648 pF grows by 3.30, 3.36, 3.40, 3.42, 3.40 and on down to 3.10 ps for steps of 0.25 S, and with a pole allowed up to the largest shift its least squares presses the pole there. 19 of 2,624 fits failed so, spread over seven cells.
     - high
     - VDD - Vth0 is held from 1.25 times the largest fitted shift to 10 V. A fit pressed against the near side is kept when its residuals stay within a tenth of the held-out bound, and otherwise fails on its pole. A fit at 10 V, where nearly straight data fit as well as anywhere, is kept. Both are marked and counted in the step's output and the held-out report.
     - ``alpha-fit-8`` (a pressed fit with 30 ps residual fails on its pole), ``-14`` (the case above is kept), ``-15`` (the far side), ``-16`` and ``-18`` (the residual limit) in ``tests/alpha.test``.
   * - 22
     - Interpolating the difference in log slew and log load misses direct aged runs at 286 of 22,204 grid points of seven cells (typ_1p20V_125C, 10 years), because at slow inputs the difference grows about in proportion to the slew. signoff's arcs check failed ``sg13g2_xor2_1`` B to X with A high at 1.263 ns and 1 fF (168.1 ps against 159.8 ps) and ``sg13g2_nand3b_1``'s A_N to Y rise slew at 0.1353 ns and 6.6 fF (52.75 ps against 48.86 ps).
     - high
     - The difference is interpolated bilinearly in slew and load, as the tables are read. That missed no grid point of the seven cells, with the worst at 0.67 of the bound, and signoff's arcs items of both aged libraries pass.
     - ``alpha-grid-1`` to ``-5`` in ``tests/alpha.test``, the held-out check and ``signoff/tide-mark-aged.toml`` in CI. The whole-grid comparison was a one-off run of the tables step on the aged netlists and is not repeated in CI.
   * - 23
     - A descent judged on its parameters creeps along a valley of equal fits when the data hold little curvature. ``sg13g2_inv_1``'s fall delay at the fastest slew and lightest load, fitted almost exactly, had not converged after 100 iterations.
     - medium
     - A descent has converged when no fitted value moves by more than 1e-8 ps, within 10,000 iterations.
     - ``alpha-fit-1`` to ``-4`` (parameters recovered to 1e-9 V), ``-6`` (the limit) and ``-19`` in ``tests/alpha.test``.

.. list-table:: Faults found by the reviewer
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The residual kept by a pressed fit was read on the fitted value, which for a delay runs from the ramp's start. At a 2.5074 ns input that adds 2089.5 ps, and a tenth of the bound on ``sg13g2_ebufn_2``'s enable at 0.001 pF (-188.58 to -28.06 ps at typ_1p20V_25C) became 9.5 ps instead of 0.2 ps.
     - medium
     - The limit is taken on the table value, the fitted value less the lead to the input threshold, at its least magnitude.
     - ``alpha-fit-18`` in ``tests/alpha.test``.
   * - 25
     - The plan did not name the damping, and the reviewer's descent in VDD - Vth0 and alpha with Marquardt's damping took 78,568 iterations to its stop on ``sg13g2_inv_1``'s output rise slew at 0.6408 ns and 0.0234 pF (228.272 to 237.978 ps), so the iteration limit would fail a good fit.
     - low
     - The method notes name the descent: variable projection for K and b, Levenberg-Marquardt in c = alpha / (VDD - Vth0) and w = 1 / (VDD - Vth0) with Nielsen's update of the damping. It converges on that case within 200 iterations and predicts the 10-year move within 0.05 ps of the reviewer's direct 4.28 ps.
     - ``alpha-fit-19`` in ``tests/alpha.test``.
   * - 26
     - A fit on either bound reports a Vth0 of -8.8 V or an alpha near 0 or above 10, which a reader of the derate report would take for device values.
     - low
     - Fits on a bound are counted per cell in the fit step's output and the held-out report. The derate report marks each fit on a bound (near or far) and says that alpha and Vth0 are fit parameters and not device values.
     - ``reports/heldout_typ_1p20V_125C_10y.txt`` and ``reports/derate_typ_1p20V_125C_10y.txt``.

The reviewer checked linear interpolation of the difference on ``sg13g2_ebufn_2``'s enable rise at 2.5074 ns over 22 loads at 25 C and 125 C, fresh and at 1.0 and 2.5 S, and found it within 2.2 and 4.9 ps of direct runs against bounds of about 109 ps. Twelve data sets of ``sg13g2_inv_1`` and ``sg13g2_buf_8`` fitted with the changed bounds predicted 0.681 S and 1.0 S within 0.23 ps of direct runs. The largest move of an output edge over the fitted scales was 1.95 output slews (``sg13g2_buf_8`` falling at 2.5074 ns and 1 fF), which the breakpoint window covers. The reviewer did not read our code, did not check the held-out point rule, the denser sub-grid rule, aged leakage and capacitance, the disable arc, four of the cells or the other corners, and did not measure the cost of the breakpoints.

Z load of a three-state output
------------------------------

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - OpenSTA reads Z tables at the outside load plus Z's capacitance. inv_1, ebufn_2, inv_1 at 0.05 ns and 5 fF was +15.3% and +20.0% at typ_1p20V_25C.
     - high
     - Index A to Z and enable tables at that net load.
     - ``threestate-zload-1``, ``designs/chain_ebufn.v``.

One reviewer, given the requirements and this change, found with a Liberty of its own that OpenSTA 3.1.0 adds the driver's ``rise_capacitance`` for a rising Z and its ``fall_capacitance`` for a falling one, on A to Z, enable and disable arcs, with ``set_load`` and with SPEF. It showed that a check at one A to Z point could not see a rise table indexed with the fall capacitance (+1.2% there, about 34 ps on the enable rise at 2.5074 ns and 1 fF), that the other Z tables had no direct-run check, and that OpenSTA's ``max_capacitance`` check counts the pin's own capacitance. ``threestate-zload-1`` now takes A to Z and both enables at a grid point and a centre, and Z's ``max_capacitance`` adds the smaller of its two capacitances. Its case of the aged enable at slow TE_B took the aged table for the fresh one times a factor, which ours is not, and the held-out check judges those points. It also took ``sg13g2_inv_1`` for a cell we do not characterise, which we do. The reviewer did not check the enable fall, the disable measure, a whole chain, the fast corners or a bus with two drivers.

First intervals and listed held-out points
------------------------------------------

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Aged tables missed between points in the first load and slew intervals, mux2_2's A1 to X fall slew at 0.0186 ns and 6.725 fF by 1.07 of the bound at 25 C, 10 years (5d0370a build).
     - high
     - First-interval refinement pass, four held-out points there, listed points.
     - ``config/heldout.tcl``, held-out reports.

One reviewer, given the requirements and this change, reproduced the 4.99% of ``sg13g2_mux2_2``'s fall slew at 0.0381 ns and 6.725 fF. With 40 mV on every PMOS and 13 mV on every NMOS, more than our shifts, it showed the aged fall slew at 1.5741 ns and 9.5875 fF at 1.002 of the bound, from the difference interpolated across one sub-grid cell, where no held-out point lies. It showed that the greatest-over-states reading of a listed point can hide a state that misses, that the pass moves a listed point onto the grid (the fresh interpolation it caught is then tested by the first-interval held-out points instead), and that the pass leaves centres above the target (2.74%) though within the bound. Every listed point also joins the held-out points of each of its arc's states, which are judged one by one, so no state is hidden. The reviewer did not check ``sg13g2_nand2_1`` on its own grid, the 1-year ages, shifts weighted by duty, the slow and fast corners or side midpoints beyond the first load column.

The alpha-power law alone
-------------------------

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The law alone lost ``sg13g2_ebufn_2``'s aged tables at typ_1p20V_25C (5.04 of the bound, ``make`` at 925450b) and worsened ``aged-case-2``.
     - high
     - Linear term b restored; the law alone listed unmet.
     - ``tests/built/threestate_aged.test``, ``fitlaw.test`` (listed).
