Design review
=============

The plan was reviewed twice before design work: once for ordinary operation, limits, errors and
budgets, and once more for the cases below the first table. Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. A row whose part is
not built yet names its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A three-state pad after ``c2p_en`` falls is held only by leakage, so a 50%-to-50% disable
       delay does not exist, and the kit's disable tables follow another definition.
     - high
     - Disable arcs get their own definition with its reason, enable arcs start at the opposite
       rail, and the kit median leaves disable arcs out.
     - The disable delay runs to the driver's current falling to 10% with the pad held by a source
       (``doc/method.rst``, Three-state arcs). Benches ``untimed_*`` run it between grid points on the
       six three-state pads (spec rows ``untimed_arcs_*``, 5% or 2 ps).
   * - signoff never simulates the pad-to-p2c arc or the driver-off pad capacitance, because a
       bidirectional pad pin has a function.
     - high
     - Our own direct-run benches judge both.
     - Benches ``untimed_inout*`` run pad to p2c between grid points, and benches ``pad_capacitance_*``
       hold the driver-off capacitance to a small-signal second simulation (spec rows, 5%).
   * - With pull-up and pull-down geometry exchanged, the binding EM rate does not change, so
       Liberty and playback cannot see it.
     - high
     - The segment-map test traces each segment to its device kind in the GDS through
       ``segments.branch_segments``, every toggle run checks the sense of each segment's charge,
       and the per-segment report is under ``[[rebuilt]]``.
     - ``tests/test_segments.py::test_segment_map_matches_the_gds`` on the three Out pads, fault
       ``branches_exchanged``.
   * - The Joule bound took the oxide below a layer as the isolators alone.
     - high
     - The column is the whole dielectric down to the silicon, plus the trench over field.
     - ``tests/test_layers.py::test_column_matches_kit_stack`` (TopMetal2 10.83 um, within 1%).
   * - The plan said the kit's ``.spi`` has no driver transistors.
     - low
     - We simulate the ``.spi``, one device a finger, and the CDL is a cross-check. The antenna
       stall is reproduced on the ``.spi`` (Out16mA, tt, 3.8 ns).
     - ``tests/test_netlist.py``: stall tests, and ``.spi`` against CDL delays (0.27% rising,
       1.24% falling, within 3%).
   * - At ff the Joule bound took the sheet resistance of cold metal.
     - medium
     - Current limits take the wire at the hotter of 105 C and the corner's temperature.
     - ``tests/test_wires.py::test_joule_limit_uses_maximum_resistance_at_105_c``.
   * - A fixed load grid lets a strong pad pass every load, so ``max_capacitance`` would be the
       grid's end.
     - medium
     - The toggle-rate index extends until the rated rate fails, ``max_capacitance`` comes from
       secant steps with direct runs rounded down by 2%, or the ceiling with its reason.
     - Playback benches ``playback_out4ma``, ``playback_out16ma`` and ``playback_out30ma``: the run at
       ``max_capacitance`` passes and 5% above fails, on all nine pads at every corner of the release
       run. Its build found 14.46, 29.03 and 22.30 pF for the Out pads at tt and 10.73, 22.45 and
       21.37 pF at ff.
   * - The kit-median bench has no kit table at sf and fs.
     - medium
     - The ``kit_median`` row of a configuration names only its corners with kit tables, with that
       reason, and the bench prints no figure at sf and fs. A corner whose kit table is missing, and
       a corner name that the table lacks, fail.
     - ``tests/test_reference.py``, and the row of ``signoff/icpads_corners.toml``.
   * - An EM limit falls as 1/(C + C_pad), so a linear chord over the kit's coarse index
       overestimates it by up to 9.5%.
     - medium
     - The toggle-rate index is geometric with a ratio of 1.4, and playback samples interval
       midpoints.
     - Spec rows ``playback_error_out4ma``, ``_out16ma`` and ``_out30ma`` (worst 5%). The release run
       gave 2.42%, 2.08% and 1.14% at tt, and at most 2.55% over all nine pads at all eight corners.
   * - At light loads the 30 mA PMOS returns gate overlap charge through its strap, so a measured
       direction would call the strap bidirectional.
     - medium
     - Direction comes from topology, EM uses the net average, and a reverse share above 10%
       fails the run.
     - ``tests/test_currents.py`` (reverse share just under and over 10%), and the measure stage of
       every build. In the release run's build the largest reverse share at the lightest load, 1 pF,
       was 1.76% on Out30mA at ss and 1.94% on TriOut30mA and InOut30mA at ss, all at the via of
       the first pull-down source strap.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Load indexes disagree on whether the pad's own capacitance is included, so an output pad
       would get EM limits read at the wrong load.
     - high
     - Every written load index and ``max_capacitance`` is the external load plus the capacitance
       written on the pad pin. An output pad writes ``capacitance : 0``, so its indexes are the
       external load on which its tables were made.
     - ``tests/test_liberty.py`` shows the load that OpenSTA looks up for an Out pad (5 pF) and an
       InOut pad (5 pF and its pin capacitance). signoff's arcs check loads a three-state pad with
       the index value itself, so on those pads the ``untimed_*`` benches run the c2p and enable arcs at
       the index less the pin capacitance, and the misses that signoff reports stand in
       ``signoff/pending`` with a reason that starts with 'tool:'.
   * - ``max_capacitance`` can lie far above the last load of the timing tables.
     - medium
     - The timing load index reaches at least the written ``max_capacitance``, and the kit's
       points stay for the median.
     - ``tests/test_limits.py`` (the written loads run to the first point at or above
       ``max_capacitance``), and signoff's arcs check on the written tables. Out16mA at tt runs to
       33.75 pF above its 28.95 pF in the eight-core ``.ci/run``.
   * - The CI fallback of three corners lets five corners ship without sign-off.
     - high
     - The release run builds all eight corners and runs signoff over them with every bench and
       fault, and blocks the release unless it prints SIGNOFF PASS.
     - Not built yet: ``icpadlimits:release:full_signoff``.
   * - The Joule bound at the fast corners took the specification's minimum sheet resistance.
     - medium
     - The Joule bound takes the maximum sheet resistance at every corner, and the simulated wires
       keep the corner's own.
     - ``tests/test_wires.py::test_joule_limit_uses_maximum_resistance_at_105_c``.

Review of the electromigration tables
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Holding ``max_capacitance`` to the crossing of the settled-edge tables (Out16mA 28.40 pF at tt),
       rounded down by 2%, puts the run 5% above it at 29.22 pF, where a direct run passes, so the
       "5% above fails" check would fail.
     - high
     - ``max_capacitance`` keeps its bisection with direct runs and its 2% round-down. Table entries
       where the pad does not come within 1% of its rail within half a period come from direct
       square-wave runs, and the write stage fails unless every table gives at least the rated rate
       at the written ``max_capacitance``.
     - ``tests/test_limits.py::test_agreement_at_max_capacitance`` (crossing 1% below fails, 1% above
       passes), ``tests/test_liberty.py::test_tables_below_the_rated_rate_at_max_capacitance_fail``,
       and the ``max_capacitance`` pair of the nine playback benches.
   * - The rms table's hand figure, the Joule bound squared over the integral of i squared of one rise
       and one fall, is the square-wave frequency, half the toggle rate (Out4mA ``n_c0_pad_m2``: 32
       per us against 64).
     - medium
     - The hand figure is twice that.
     - ``tests/test_toggle_tables.py::test_rms_table_against_the_integral_of_the_square_in_the_raw_file``
       (within 10% at 14.76 pF, from its own ngspice run).

Review of the flow
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A build folder reused after an input changed kept toggle runs of the old inputs, and the
       measure stage read every ``toggle_*`` folder it found, so the library mixed two temperatures.
     - high
     - Every run folder records its inputs by content and is reused only where they are equal, and
       the measure stage reads only folders whose record matches.
     - ``tests/test_flow.py::test_reused_interrupted_and_changed_build_folders`` (a hotter corner into
       the same folder equals a clean build; nothing changed runs no ngspice).
   * - A run killed during a toggle chunk left a folder that every later run tripped over.
     - medium
     - The record is written last, so such a folder is incomplete and runs again.
     - The same test, with one chunk's record removed and its raw file cut short.
   * - A garbled corner table, specification or default run gave a traceback, and a text value such
       as ``vdd = "1.2V"`` reached the decks.
     - medium
     - The three files are checked as they are read, with one line naming the file and the key.
     - ``tests/test_config.py``, ``tests/test_flow.py::test_garbled_corner_table_is_refused``.
   * - A cell named twice ran for minutes and left a library holding it twice; an unknown stage or a
       write on an empty build gave a traceback.
     - medium
     - Cells, corners and stages are checked before any run, and a missing stage output is refused
       with one line. The write stage renames its outputs only once all are written.
     - ``tests/test_flow.py::test_bad_requests_are_refused_before_any_run`` and
       ``test_write_on_an_empty_build_is_refused``.

Review of the corners
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A sample of 20 cell-corners would take about 63 minutes of CI on 2 cores.
     - high
     - The levers of the budget are measured, and the sample of 18 cell-corners, which took 67
       minutes on two cores with them, shrinks to 10: one pad of each kind at tt and InOut4mA at the
       seven other corners. The cell-corners left out stay in the release run, and signoff's rebuilt
       check holds the files that CI builds to the release's copies of the sample.
     - The two-core runs of ``.ci/run`` in ``reports/runtime.md``, the ``[[rebuilt]]`` entries of CI's
       configurations.
   * - One sample configuration with four cells at seven corners would judge 17 cell-corners that CI
       never builds.
     - high
     - Each configuration holds only cells that it judges at every corner of it, and ``make sample``
       builds exactly the cells and corners that the configurations name, read from them.
     - ``tests/test_flow.py::test_the_sample_configurations_ask_for_distinct_cells_and_corners``,
       ``tests/test_signoff_configs.py``, and every CI run, whose signoff fails on a missing library.
   * - At ss and ss_1p35 (125 C) a DC current limit rated at 105 C is not on the safe side, and the
       process specification gives no activation energy or current exponent to derate it.
     - high
     - Black's equation is built with its parameters as inputs in ``layers.toml``. With none given,
       those corners carry no average-current limit: no ``current_type : average`` table, and
       ``max_capacitance`` from the Joule bound and settling alone, which the library header and
       the limit report state.
     - ``tests/test_derating.py`` (the factor worked out at 125 C, the hot corner's tables, library
       and report). Unmet in ``signoff/pending``: ``icpadlimits:derating:ss`` and
       ``icpadlimits:derating:ss_1p35``.
   * - A rebuild of some corners removed the accuracy report's sections of the others.
     - medium
     - The write stage writes the accuracy report from every library of the build.
     - ``tests/test_flow.py::test_reused_interrupted_changed_and_other_corner_build_folders``, which
       also holds every run and output of fs unchanged while sf is rebuilt.
   * - With every corner in one run, a corner at a time leaves the pool's tail to one search or one
       table of each corner.
     - medium
     - Each stage takes every cell at every corner at once, the simulate stage hands out the longest
       runs first, and the timing tables above the kit's index run in the pool after the searches,
       not inside them.
     - ``reports/runtime.md``.

Review of the timed paths
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The path gate cannot run at sf and fs, where the kit ships no stdcell Liberty, nor through
       cells that a sample library does not hold, and a board load of 20 pF lies above Out4mA's
       ``max_capacitance`` of 14.46 pF at tt.
     - medium
     - The path rows name the six corners with stdcell Liberty, with that reason, and sf and fs
       wait for our own Liberty of the stdcell clock drivers. Each configuration times the paths of
       its own library's cells. The loads are 5 pF and 0.9 times the pad's ``max_capacitance``, and
       a case load above ``max_capacitance`` is refused.
     - The ``timed_paths`` bench and its rows. ``tests/test_paths.py``. Pending:
       ``icpadlimits:paths:sf_fs``.

Review of the folders, levers and antenna cards
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The simulated netlist strips both ``nbv`` and ``tt`` from the antenna diodes, which removes
       their reverse tail. Out30mA draws 0.0034 nA from iovdd at tt with the pad high against 0.9075 nA
       with the kit's cards, and 0.3834 against 4.6383 nA at ss, so every leakage figure would be
       wrong, and signoff, which simulates the same netlist, would agree with it.
     - high
     - Copies without ``tt`` alone, run in the release at commit 338d76c, kept the 35 pA step at which
       ngspice starts the breakdown branch of ``darea`` and ``dperim``, stalled a playback run of Out4mA
       at ff and failed signoff's operating points of four three-state pads at tt_1p5 and ss_1p35. The
       copies now drop ``tt`` and move ``darea``'s soft breakdown into a behavioural source that
       follows the card from zero without a step. The other cards keep theirs, since their steps lie
       below 1 pA.
     - ``tests/test_netlist.py::test_pad_dc_iovdd_current_equals_the_kit_cards`` (2%),
       ``test_breakdown_source_follows_the_kit_card``,
       ``test_copies_that_keep_the_kit_breakdown_stall_a_toggle_run_at_ff``, signoff's logic and arcs
       checks of the release run.
   * - The run-cost levers were taken to halve the release's ngspice time, while the c2p and
       pad-to-p2c tables gain little from them, and CI had 161 s left of its 45 minutes on two
       cores.
     - medium
     - Each lever is measured on a fixed sample against the decks before it and kept only where
       every figure stays within 0.5%. Stopping the tables after their last edge is not taken.
     - ``tools/lever_study.py`` and its section of ``reports/runtime.md``, the release run's time in
       ``reports/release.md``, and the two-core ``.ci/run`` in ``reports/runtime.md``.
   * - A folder order cannot hold in the flat package. The netlist builder imports the wire models,
       the bench runner imports the Liberty writer's list of left-out cells, and the pad capacitance
       stage holds its bench's entry point, so the benches, the Liberty writer and the pad
       capacitance stage import each other in a circle.
     - low
     - The wired netlist builder is in ``wire``, the left-out list is read by ``config.py``, and the
       pad capacitance bench is in ``benches``.
     - ``tests/test_layout.py``, which fails on an import against the order and on any circle.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A secant search that closed on a use within 2% of 1 left ``max_capacitance`` of the 4 mA pads
       at ff and ff_1p65 so far below the limit that a run 5% above it passed: use rises with load but
       is far from proportional to it (Out4mA at ff, 0.98 at 10.54 pF, limit near 11.0 pF).
     - high
     - The search closes on the load: a failing run within 2% above a passing one, as the bisection
       did, with the secant choosing where to run.
     - The release run's first sign-off (playback benches ``above_max_capacitance_fails`` at ff and
       ff_1p65 on Out4mA, TriOut4mA and InOut4mA), and
       ``tests/test_limits.py::test_secant_load_closes_the_load_where_use_is_far_from_proportional``.
   * - The kit's ``rppd`` resistor bodies float on a local ``sub!`` node, and at tt_1p5 the first
       operating point of InOut4mA's c2p table failed.
     - high
     - The netlist stage ties ``sub!`` to ground, where the substrate lies. The first points of two
       InOut4mA tables at tt moved by 0.18% at most.
     - ``tests/test_netlist.py::test_floating_resistor_bodies_fail_the_first_point_at_tt_1p5``, and
       every table of the release run.
   * - A strap taken to carry its finger's whole current along its length bound the 16 mA pad at
       7.7 pF through its 0.21 um source straps, while contacts and vias were not checked at all.
     - high
     - Contacts and vias are segments with their per-cut limits, and a strap between two rows of
       cuts carries one cut's share along it. The Metal2 pad columns now bind.
     - ``tests/test_segments.py`` (cut counts against the GDS), playback benches.
   * - With only ``nbv`` removed from the antenna diodes, signoff's run of sg13g2_IOPadInOut4mA at tt
       failed its first operating point.
     - high
     - The copies dropped ``tt`` as well. Since ``sub!`` is tied to ground, the copies drop ``tt``
       alone, as the review of the folders, levers and antenna cards below gives.
     - signoff's logic and arcs checks on the nine pads, ``tests/test_netlist.py``.
   * - Near the pad's settling the table fails the rated toggle rate at a load where a direct run
       still passes, so the bisection's bracket did not hold.
     - medium
     - The bracket comes from direct runs at the index loads, and the toggle runs go further up the
       index where direct runs still pass.
     - Playback benches, the ``max_capacitance`` pair.
   * - Chains of milliohm segments stalled ngspice with "timestep too small".
     - medium
     - Segments in series with no junction form one chain with one sensor.
     - ``tests/test_wired.py``, every toggle run.
   * - signoff's logic check pulls a disabled pad through a conductance sized for a standard cell's
       output, so a pad with 0.11 to 0.24 pF of its own ends 10% to 30% short of the rail.
     - low
     - None in the design: the pad does follow a pull. The items stand in ``signoff/pending`` with a
       'tool:' reason.
     - ``tests/test_three_state.py`` (100 kOhm, within 10% of each rail in 300 ns, six pads, both levels
       of c2p).
   * - Above the settling rate the driver no longer follows the input and its current falls, so a
       secant search for the rate at which a segment reaches its limit does not close (Out16mA at
       1 pF in tt uses at most about half of its limit at any rate).
     - medium
     - Direct runs search no higher than the settling rate. Where the limit lies above it, the
       settled-edge rate stands as a bound below the limit, the report says so, and playback judges
       such an interval only for a use above 1.
     - ``tools/pattern_study.py`` and ``reports/pattern_study.md``,
       ``tests/test_limits.py::test_secant_that_meets_the_limit_at_its_ceiling_gives_none``, playback
       benches.
   * - With only the default ``gmin`` the first time point of an InOut4mA table at 12.4 pF failed.
     - medium
     - The transient decks set ``gmin`` to 1e-11 S.
     - Every table of the nine pads, and the ``untimed_*`` benches.
   * - The plain output pads' out path at ss arrives 13.70% (Out16mA) and 13.55% (Out30mA) later in
       ngspice than in OpenSTA, rising. Their ``c2p`` drives the level shifter's high-voltage NMOS
       directly, which at 1.08 V switches near the top of the input's RC tail, where a ramp-driven
       table does not look.
     - high
     - The arc, enable and disable decks drive ``c2p`` and ``c2p_en`` with the driver waveform of
       sg13g2_buf_4 through 1 mm of Metal2 at each corner and edge, and the Liberty names it on both
       pins. Both cells are back in the ss library. The out and enable cases gain a 2 pF board load.
     - ``tests/test_measure.py::test_the_c2p_source_is_the_committed_waveform_scaled_to_the_slew``,
       ``tests/test_liberty.py::test_driver_waveforms_are_the_committed_edges_at_each_slew``, and the
       timed paths of each pad before and after in ``reports/accuracy.md``, from the release run that
       ``reports/release.md`` names.
   * - The timed-path deck drove the stdcell input with 0.1 ns between 20% and 80%, while OpenSTA
       takes ``set_input_transition`` in the thresholds of the first library it reads, ours, and
       looks up 0.075 ns in the stdcell's 20% and 80%.
     - low
     - The start ramp spans the pad library's thresholds on every kind of path.
     - ``tests/test_paths.py::test_opensta_takes_the_input_transition_in_the_first_library_thresholds``.
   * - OpenSTA keeps one slew a pin, the largest of every arc into it, even from an arc that case
       analysis disables. On a three-state pad that is the disable arc's load-independent
       transition, so the pad's fall slew at 5 pF reads 1.40 ns on InOut30mA at tt where ngspice
       gives 0.78 to 1.16 ns. The kit's own disable tables hold 1.9 ns and do the same.
     - medium
     - None in this change. Slews at the path's end are printed and not bounded, and the arrival,
       which is bounded, is not touched.
     - The ``timed_paths`` bench's printed slews. Pending: ``icpadlimits:case:three_state_pad_slew``.
   * - The ss library of CI's sample, which never asks for the cells left out at ss, had another header
       than the release's, and the cell-by-cell check of CI failed on it.
     - low
     - The header names every cell left out at its corner, whatever cells the run asked for.
     - ``tests/test_left_out.py::test_the_committed_library_has_the_header_that_a_sample_writes``, and
       signoff's rebuilt check of the sample's ss library in CI.
   * - OpenSTA gives an output port's slew in the thresholds of the first library it read, so an
       in path ending at a stdcell showed a slew 33% above ngspice's.
     - low
     - The bench takes the slew of the pin that drives the port, in its own library's thresholds.
     - ``tests/test_paths.py::test_the_report_gives_arrival_and_the_driving_pin_slew``.
   * - On a pad edge slower than about 0.6 ns a rising ``p2c`` crosses 50% before the pad does, and
       the in path's arrival nears zero (-0.03 ns at 1 ns on InOut4mA at tt), where a relative
       error means nothing.
     - low
     - The in path drives the pad with 0.12 ns, the first point of the index, and the bench refuses
       an arrival at or below zero.
     - ``tests/test_paths.py::test_an_arrival_at_or_below_zero_is_refused``.
   * - With a tenfold wire resistance the ``c2p`` slew of the first out path lies past the table's
       last slew, where the SDF check cannot look the table up.
     - low
     - The bench prints no SDF figure there, so its row fails, and still prints the path figures.
     - ``tests/test_paths.py::test_the_bench_times_out4ma_within_the_bound_and_a_tenfold_wire_resistance_shows``.
   * - Stopping a table's transient after its last edge with ngspice's ``stop when time > T`` sets a
       breakpoint at T. Where T fell on the c2p source's corner, InOut16mA's c2p table at tt stopped
       with "timestep too small". With T at the input's 50% point the runs passed, but the extra
       breakpoint moved a pad-to-p2c fall transition by 0.486%, near the 0.5% that a lever may move.
     - medium
     - The lever is not taken, and the table runs go to their stop.
     - The lever study run at commit 0916da2, whose figure ``reports/runtime.md`` gives.
   * - Direct runs over two periods, a lever that the study's sample of 16 mA pads passed within
       0.07%, left TriOut4mA's rise at ss unsettled at 12.29 pF, where three and four periods use
       0.9972 of the half period. The release run at commit 338d76c therefore put its
       ``max_capacitance`` 1.9% below the last release's.
     - high
     - Direct runs keep three periods and take only the larger step, and the study's sample takes
       TriOut4mA.
     - ``tests/test_toggle.py::test_a_direct_run_at_the_settling_limit_settles_over_three_periods_and_not_over_two``,
       the lever study in ``reports/runtime.md``, and the release report's change against the last
       release.
   * - The lever study keyed each figure by its name alone, so the figures of one cell and corner hid
       those of the others, and its first runs compared only the sample's last cell and corner.
     - medium
     - Each name is led by its cell and corner, and the comparison refuses a name that stands twice in
       one build.
     - ``tests/test_lever_study.py``, and the study's run after the fix in ``reports/runtime.md``.
   * - The write stage read figures and limits without knowing what made them. After tt's
       temperature went from 85 C back to 25 C, ``--stages write`` wrote a 25 C library with the
       85 C ``max_capacitance`` and ``max_transition``, and after a kit change that failed the
       simulate stage it wrote the old figures with exit 0.
     - high
     - Each figures and limits file records its corner, data tables and run records, and a stage that
       reads one builds the present decks and refuses it where they differ. A run without the
       netlist stage checks the build's netlists first.
     - ``tests/test_records.py``.
   * - A run record took a quoted include path only up to its first space, so with a build folder
       ``x y`` and a file ``x`` beside it the record named ``x``, and a sheet-resistance change then
       reran nothing.
     - high
     - A quoted name is read whole, and decks name the build's netlists relative to the run folder.
     - ``tests/test_records.py::test_a_changed_netlist_under_a_path_with_a_space_reruns``.
   * - A run log cut inside its last number read 4.002e-0 for 4.002e-03, so ``drive_tt.md`` gave
       4002 mA, and a raw file cut short was refused on every rerun without running again.
     - high
     - The record holds the size of the log and of each written file after a check of each raw
       file's headers and sizes, and a folder whose outputs differ runs again.
     - ``tests/test_records.py::test_a_cut_output_makes_the_folder_run_again``.
   * - Two flows in one build folder ran the same jobs in the same folders, and killing the main
       process left the workers and their ngspice writing into the build for minutes.
     - medium
     - A flow holds an OS lock on the build folder and a second one is refused in one line. ngspice
       runs in a process group of its own and dies with its worker, the workers die with the flow,
       and an interrupt ends in one line.
     - ``tests/test_runs.py``, ``tests/test_interrupts.py``.
   * - A run of one cell replaced the corner's nine-cell library with a one-cell library.
     - medium
     - A corner's library holds every cell whose figures and limits in the build are current, and
       the run names those it adds and those it leaves out.
     - ``tests/test_records.py::test_a_run_of_one_cell_keeps_the_other_current_cells``.
   * - Decks and records held absolute paths, so a build folder that was moved reran every job.
     - low
     - Paths inside a build are relative to the run folder.
     - ``tests/test_records.py::test_a_moved_build_reruns_nothing``.
   * - A garbled specification, a kit finger line missing a node, a read-only build folder and a
       full disk ended in tracebacks, a kit table that names no file was caught only in the write
       stage, and ``loads_pf = []`` dropped a timed path without a word.
     - low
     - Each is refused in one line that names the file and the key, and the kit tables are checked
       before the netlist stage.
     - ``tests/test_specification.py``, ``tests/test_wired.py``, ``tests/test_runs.py``,
       ``tests/test_reference.py``, ``tests/test_paths.py``.
   * - ``lifetime_years`` in the wire table was read but never used, and the source of the area
       capacitance that a report names was never read.
     - low
     - ``lifetime_years`` is removed, since converting the document's limits to another lifetime
       needs a current exponent that no document gives. The report names the source of the column
       that the corner takes.
     - ``tests/test_layers.py``.
   * - The limit reports headed tables of toggle rates "frequency against load", while a square
       wave of frequency f toggles at 2f, and gave no unit in the headers.
     - medium
     - Reports, plots and docs say toggle rate, in toggles per us, and every table header carries
       its unit. The Liberty keeps toggles per ns and says so in its header.
     - ``tests/test_reports.py::test_the_limit_report_speaks_of_toggle_rates_with_units``.
   * - The limit reports named binding segments and a use without defining either, did not say
       that a bound is the safe side, and reported cells that the ss library leaves out without a word.
     - medium
     - Each limit report opens with its terms, and a left-out cell's section says why it is in no
       library.
     - ``tests/test_reports.py::test_every_segment_name_reads_as_the_terms_define_it``,
       ``test_a_left_out_cell_says_so_and_a_kept_one_does_not``.
   * - The accuracy report gave only an unsigned median, so a user could not tell whether our
       tables are faster or slower than the kit's, nor where the worst entry lies.
     - low
     - Each row and corner gives the signed median and the worst entry with its table, slew and load.
     - ``tests/test_reference.py::test_the_report_gives_the_sign_and_the_worst_entry``,
       ``test_the_worst_entry_is_the_largest_unsigned_error_in_either_order``.
   * - At Out4mA's ``max_capacitance`` the unequal data pattern leaves the pad short of 90% of its
       rail, which the pattern study did not say.
     - low
     - The study names each pattern that does not take the pad to within 10% of both rails.
     - ``tests/test_pattern_study.py``, ``reports/pattern_study.md``.
   * - The three-state lines of the toggle-rate plots hid under the bidirectional ones, and the
       rated toggle rate was not drawn.
     - low
     - Cells with equal limits share one line named after all of them, every other line has a
       style of its own, and each rated rate is drawn.
     - ``tests/test_plots.py``.
   * - The interrupt test hung when the test runner itself ran as a background job without job
       control, because the flow then inherited SIGINT ignored and Python installed no handler.
     - low
     - The test starts the flow with SIGINT's default action. The product keeps an inherited
       disposition, so a flow started with SIGINT ignored goes on ignoring it.
     - ``tests/test_interrupts.py``, run beside a second copy of itself with both runners so started.
   * - Pad-to-p2c tables on the kit's slews missed direct runs between 0.6 and 2.4 ns by up to 3.1
       times the bound, unseen by the untimed bench.
     - medium
     - Four slews added, and the bench runs every slew interval.
     - Rows ``untimed_p2c_slews_*``, ``reports/p2c_slew_study.md``.
   * - The specification did not say that the tables come from the schematic netlist without layout
       parasitics, so a reader could take them for the drawn pads.
     - low
     - The specification's Design section says so.
     - ``doc/specification.rst``, Design.
