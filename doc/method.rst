Method notes
============

tide-mark takes each cell from the kit's transistor netlists to NLDM Liberty in three steps, each reading the previous step's files under ``build/``. Every number in a written library comes from our own ngspice 45 runs on the kit's SPICE view. The kit's Liberty gives the header, the starting index grids and the arcs to compare with, and never a table value.

Netlist and function
--------------------

The CDL reader takes the cell's ``.SUBCKT``, ``*.PININFO`` and ``M`` lines. The SPICE view is read too, and a cell is used only when both views agree device by device (nets, model, w, l, ng and m, with the element letter dropped from the name). The SPICE view is written again to ``build/netlists/CORNER/CELL.sp``, and both our decks and signoff include that file.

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

One ngspice session serves one arc state over the whole grid (``decks/arc.sp``). Each grid point runs one transient per input edge, each starting from the DC operating point of its initial input level, so a floating stack node carries no charge from an earlier edge. We started with both edges in one transient, and on ``sg13g2_xor2_1`` (A to X, B = 1, 251.7 ps, 1 fF) the second edge read 114.2 ps where signoff's run from a DC point gave 119.2 ps (``signoff run signoff/tide-mark.toml`` on the tables built at commit abccb93).

Every transient uses Gear integration (``.option method=gear``). With the default trapezoidal method, one centre run of ``make grids`` at commit fee93bb (``sg13g2_nand3b_1``, A_N falling with B = C = 1, 57.6 ps and 0.24 pF) reached its stop time and was then aborted by ``Timestep too small`` on a 6e-24 s remainder, which the run check fails. With Gear, ``make grids`` at commit ba664db gave the same grids with no such line, in 749 s of CPU against 1067 s at commit a14b13f, and a rerun of that one point moved its delay by 0.02 ps.

Points run slew by slew with the load rising. The time after the edge and the largest time step follow the settling time and output slew of the nearest point already run, so quiet stretches cost few steps while every output edge gets at least fifteen. The output must be within 1% of its rail at the stop time before any measure runs, so an unsettled edge never prints an ngspice error. It is run again with twice the time after the edge, at most three times, and the cell then fails. A failed run is never given a default.

The input charge is integrated over the whole settled edge rather than the ramp alone, because the Miller charge of the first stage flows after the ramp ends. Where no internal node floats, the charge over a settled edge is the difference of two DC states and the rise and fall capacitance of one side state come out nearly equal. Both edges are still measured, because a floating stack node makes them differ.

Default arcs take, at each grid point, the greatest delay and the greatest slew over their states.

Index grids
-----------

``make grids`` starts from the kit cell's own index, simulates the grid and the centre of every grid cell, and adds the slew and load midpoints of every cell whose bilinear interpolation misses the simulated centre by more than 2.5% or 1 ps, whichever is larger. Misses are ranked by their error over the bound. That one order picks the worst table of a grid cell, the midpoints that refinement adds first while an axis has room, and the worst miss that the grid report names. It stops after two passes or six added points per axis and checks the final grid with one more run. A cell that still misses that target but meets 5% or 2 ps at every centre stays in the library, and its worst centre is given in the grid report (``reports/grids_CORNER.txt``). A cell that misses 5% or 2 ps at a centre is left out of the library and listed in ``signoff/pending`` with its error. The grids are written to ``config/grids/CELL.tcl`` and every other build, CI included, simulates them.

Failed runs
-----------

A run fails on any of these, and the message names the run folder and the grid point or DC state that was being simulated, because every deck echoes a marker before each analysis:

* an ngspice line that starts with ``Error`` or ``Fatal``, a measure that prints ``failed!``, ``Warning: singular matrix``, ``Timestep too small`` or ``simulation(s) aborted``;
* a non-zero exit, reported with ngspice's own error lines;
* a point that the deck asked for and did not get back, or a value that is not a plain decimal number;
* a ``.lib`` section that ``cornerMOSlv.lib`` does not hold, which is looked up before the deck runs.

The singular-matrix warning fails a run even when ngspice recovers and exits 0. A failed step exits non-zero and leaves none of its own output for the failed cell. The tables step first deletes the corner's library and the cells' ``tables.dict``, then writes the library from the cells that passed, and writes none when no cell passed. ``make test`` empties ``build/`` before its first step, so signoff never judges a library or netlist of an earlier run.

Error against the kit
---------------------

``bin/tidemark histograms`` reports the error of our tables against the kit's per arc class, that is per timing type and table. Most classes come from signoff's reference table of the last run (``build/signoff/tide-mark/models/reference.CORNER.csv``). Signoff does not simulate ``three_state_disable`` and leaves it out of that table, so we measure every class of our library that the table lacks ourselves. Each of our grid points that lies inside the kit table's index is compared with the kit's table of the same cell, arc and table, interpolated bilinearly at that point. Each kit table is read on its own index, because a cell's fall tables can have another load index than its rise tables (``sg13g2_ebufn_2``). Points outside the kit's index are never extrapolated. They are left out and counted in the report. Our library and the kit's must agree in time and load units and in every threshold, and a missing or garbled file fails the step.

The report (``reports/reference_CORNER.txt``) lists the two sources apart. ``bin/tidemark plots`` draws one histogram per class with gnuplot, as ``build/plots/CLASS.png`` with the timing type and table joined by an underscore (``combinational_cell_rise.png``), and writes each class's data file and script beside it. gnuplot runs without ``HOME``, because gnuplot 6.0 crashes at start when ``HOME`` is set but empty.

The report ends with the worst items of signoff's arcs check per arc class, read from ``build/signoff/tide-mark/report.json``. Signoff simulates each delay and slew table at one grid point and at one point between grid points, and each item names its cell, arc and edge (``sg13g2_xor2_1/typ_1p20V_25C/delay/A-X@!B/rise/between``). An arc name carries ``@`` and the arc's ``when`` where the pins alone do not tell arcs apart, and ``~`` with the first three letters of the sense where one related pin has arcs of two senses (``TE_B-Z~neg`` of ``sg13g2_ebufn_2``). Each item is matched to exactly one table of the written library by cell, pins, ``when`` (compared as Boolean functions) and sense, and an item that matches none or several fails the step. Disable arcs are never candidates, because signoff does not simulate them. Items at the grid points about a sharp bend (``/bend1``) count as grid items.

For each item we take the slowest ngspice value that signoff gives, because a default arc's tables follow the slowest of its side states and an arc with a ``when`` has one state. The error is given in ps, in percent of that value and as a ratio to signoff's bound, which is 5% of that value or 2 ps, whichever is larger. The worst grid item and the worst between item of each class have the largest ratio.

Below the table the report lists signoff's notes on the arcs check as given, and for each timing type of the library whether every, some or none of its classes have items. A missing or garbled ``report.json``, an arcs check without items and an item with a table value but no ngspice value fail the step.

Not built yet
-------------

Three-state tables and the Z pin capacitance of ``sg13g2_ebufn_2``, the other six corners, the stress map, threshold shifts, aged libraries and whole paths. Each stands in ``signoff/pending`` with its reason.
