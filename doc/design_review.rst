Design review
=============

The plan went through a design review before any design work started.
Reviewers who had no part in the plan were given the specification and the
plan, and they worked concrete cases through it at tt (3.3 V, 27 °C) and at
the corners, against the kit's netlist and shipped tables. A finding is
entered only with a case that fails. Rows R1 to R12 are the findings of that
review, and their fixes are in the plan. Rows C1 to C4 are cases found later
by reading, and each is entered here once its case held for the plan.
Rows R13 to R17 come from a second review of the changed plan (typ, min
and max IBIS columns, two peer parsers, VDDIO moved by ``alter``, a new CI
sample and budget), each checked against the plan or the peers' source
before it was entered. Their
fixes are written as rules in "Measurement method", section "Rules for parts
not built yet". Rows R18 to R22 come from a third review, of the move of
every published view to the extracted netlist, each checked against the
plan, the kit's Liberty and the measured costs. Rows R23 to R25 come from
the work on the IBIS min and max columns, each worked from the cost count,
a run or the signoff configuration. Rows R26 to R33 come from a fourth
review, of the extracted netlist's transients (the current tolerance, the
start of every transient, the V-T step inside the edge, set-up by the
README's commands), each checked against the plan and a probe run. Rows
R34 to R38 come from a fifth review, of the reduced extracted netlist,
KLU for the transients, the input buffer's start state, the charge runs'
step and what the Liberty's readers do, each checked against the plan.
This table names no people or meetings.

What is built
-------------

``osib ibis`` writes the IBIS 3.2 file of sky130_fd_io__top_gpiov2 (strong,
strong_slow, opendrain, input) and of sky130_fd_io__top_xres4v2 (input) with
typ, min and max columns, from the kit's layout extracted with capacitance. ``osib bench`` runs the
same benches for one configuration, and ``osib kit`` compares a few arcs
with the kit's shipped Liberty. Built so far:

* the session runner, with chunks of at most 24 points run longest first,
  one ngspice process per worker folder, identical decks run once
* the cache, keyed by the SHA-256 of the deck with included files outside
  the kit replaced by hashes of their content, together with the ngspice
  version
* the I-V sweep, with the clamp current split by range, and pulldown and
  pullup less both clamps, and the summed-table check
* C_comp from an AC sweep, with charge checks from a 0.2 V step and from
  a full swing each way
* the typ, min and max columns (tt, ss at 100 °C and ff at -40 °C, VDDIO by
  the nominal), on one I-V axis whose every row is a swept point of each
  column
* V-T waveforms with their steady-level checks, into 50 Ω to GND and to
  VDDIO for 3-state models and into 50 Ω and 500 Ω to VDDIO for
  Open_drain, resampled to at most 100 rows per table
* [Ramp], checked against ngspice ``.meas`` of the same edge
* Vinl and Vinh from a slow triangle ramp on PAD
* the IBIS 3.2 writer, the own syntax rules and the two peer parsers
* the DC bench that confirms each configuration
* the prepared schematic that matches the kit's layout, the extraction by
  ``signoff extract``, the stand-ins by model and out-of-bin size, and
  rshunt and the 100 pA abstol written into the extracted netlist, with
  1 pA set again by the iv and thresholds benches and the abstol of every
  point read back
* the refusal of any run whose operating point fell back to a transient
  start, the status of every run read from its log on a cache hit too, and
  the pad's history effect reported at one point
* the extracted netlist reduced by exact steps (parallel transistors merged
  by m, metal resistors shorted, parallel capacitors summed, the shunts of
  the lost nodes given back), and KLU for every transient but the
  thresholds ramp and for every AC run of it
* the start state of the input buffer in every transient, held on the
  Schmitt trigger's own node through the operating point and read back
  before the input edge, and the other state's move reported at one point
* breakpoints on the PAD ramps of the charge and swing runs, and their
  charges held against a run at a step ten times smaller
* cost rates per netlist, the chunk cap by estimated core-seconds, and a
  worker count that respects memory
* the kit comparison of OUT to PAD and PAD to IN against the shipped tt
  Liberty, at equal external load

Everything else in the tables below is not built yet. Each such part
stands by name on the pending list (signoff/pending) until it is built and
covered.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 31 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - An enable timed to a 10% departure of PAD is early. At 15.58 pF the
       shipped OE_N to PAD enable (DM 110, SLOW 0) is 4.97 ns with a 2.04 ns
       slew, and the 10% point comes 1.36 ns sooner than the 50% point (27%
       short, and 84% short at 551 pF). All enable tables would fail the
       arcs check and the kit median.
     - high
     - The enable is timed from OE_N at 50% to PAD at 50%, with PAD starting
       at the opposite rail through the header's pull resistor.
     - Not built yet. On the pending list.
   * - R2
     - A transient window sized by the load ends before the edge. PAD to IN
       at the 1500 ns input slew needs a 2.5 µs ramp, and the xres4v2 filter
       holds PAD to XRES_H_N near 180 ns at all loads.
     - high
     - The window is sized per point and edge from the input ramp, the
       expected delay and five settling constants, with at most 500 steps
       per window. Crossings at 20, 50 and 80% and the settling are checked,
       and a short point is run once more at twice the window. This is built
       for the V-T bench, seeded from stated values in pads/gpiov2.tcl in
       place of the kit's table. The slowest PAD to IN point and the xres4v2
       point are not built yet.
     - tests/measure.test (crossing, settling), tests/bench.test (a
       complete point, a short window, twice the window) and the four V-T
       waveforms of
       the bench run in CI. The kit-table seed and the two slow points are
       not built yet and are on the pending list.
   * - R3
     - Two clamp tables taken from one high-Z sweep count the current twice.
       At -1 V the ground diode current sits in [GND_clamp] and again in
       [POWER_clamp], and the driven tables carry the high-Z current once
       more. The V-T levels and a 50 Ω replay stay inside the rails and do
       not show it. A split by returning rail fails as well, because at 1.7 V
       the enabled input buffer draws 1.5 mA from VDDIO to ground while the
       pad carries 0.2 nA.
     - high
     - One high-Z sweep is split by range at VDDIO, so that the two clamp
       tables add back to the sweep. Pulldown and pullup are taken less both
       clamps. The summed tables are checked against the transistor sweep at
       -VDDIO, 0, VDDIO and 2·VDDIO in the high-Z, low and high states,
       within 5% or 1 µA.
     - tests/measure.test (summed check, double-count case) and the spec row
       iv_sum of the bench run in CI under ``signoff run
       signoff/gpiov2.toml``.
   * - R4
     - In open-drain (DM 100) into 50 Ω to GND, PAD sits at 0 V in both
       states. The waveform pair has no swing, [Ramp] has no 20% point, the
       Ku and Kd system has a zero column and the replay divides by zero.
     - high
     - Open_drain waveforms are taken with the fixture at VDDIO (50 Ω and a
       second stated value), Kd is solved alone and the replay uses a stated
       pull-up. Zero-swing levels get an absolute bound, and a singular solve
       stops the command.
     - The waveforms are built: 50 Ω and 500 Ω to VDDIO, with the steady
       levels worked by hand in tests/ibis.test and the opendrain rows in
       CI. The Kd solve and the replay are not built yet and stand on the
       pending list. The DC bench that confirms DM 100 (low at OUT 0,
       floating at OUT 1) is covered by tests/modes.test.
   * - R5
     - Yosys ``abc -liberty`` on a pad-only Liberty stops with "Library with
       only 0 cell classes", and a mapping check against the written Liberty
       fails on each landing. OpenSTA warns on the header line
       ``default_fanout_load : 0.0``.
     - medium
     - The pad Liberty is read with ``read_liberty -lib``, the core logic is
       mapped to sky130_fd_sc_hd and the pad instances are checked. The
       warning line is not carried over.
     - Not built yet (no Liberty is written). On the pending list.
   * - R6
     - ``reset`` after ``alterparam`` discards ``option temp`` and every
       ``alter``. In a scale run each temperature column would run at 27 °C,
       the temperature factor would fit near zero, no inversion would show
       and the sign-flip fault could not fail.
     - high
     - Per point the order is ``alterparam``, ``reset``, then ``option
       temp`` and the alters, then the analysis. The temperature of each
       analysis is read from the log and compared with the point. osib
       issues ``reset`` only where a point changes a parameter, because one
       reset costs about 25 s on the gpiov2 netlist, while ``option temp``
       and ``alter`` take effect without it (shown with ngspice 45 on a
       resistor with tc1).
     - tests/deck.test (control order), tests/session.test (the reset
       probe) and tests/ngspice.test (analysis temperature).
   * - R7
     - A disable timed to a 10% voltage departure adds R·C·ln(1/0.9), which
       is 58 ns at 1 kΩ and 551 pF, where the kit's disable tables are flat
       near 2.3 ns.
     - medium
     - The disable is timed by the current that the pad delivers into PAD
       falling to 10% of its value before the edge, with the definition
       written beside the table (see also C2).
     - Not built yet. On the pending list.
   * - R8
     - An IBIS 3.2 file with V-T tables of up to 1000 rows. IBIS 3.2 allows
       100 rows per waveform table, and the 1000-row limit came with IBIS
       4.0. A 42 ns edge at 100 ps gives 420 rows, which the syntax rules
       would have passed.
     - medium
     - 100 rows at IBIS 3.2, the rows placed where the voltage moves, with
       the row limit taken from [IBIS Ver]. The written table is held to the
       simulated edge within 1% of the swing.
     - tests/resample.test (100 rows accepted and 101 refused at IBIS 3.2),
       tests/ibischeck.test (a 101-row waveform table refused) and the
       vt_resample and vt_rows rows of each model in CI.
   * - R9
     - One session per pad and corner gives CI two sessions at tt for eight
       workers, and the gpiov2 arc session alone holds 476 transients, 119
       minutes on one core.
     - high
     - Chunks of one pad, corner, configuration and bench with at most 24
       points, run longest first. Built. The CI sample today is the bench
       only, in five chunks.
     - tests/session.test (chunker sizes and order).
   * - R10
     - The CI sample at the kit's full grids costs 150 to 200 core-minutes
       before signoff, 75 to 100 minutes on 2 cores.
     - high
     - A CI grid of 3 slews by 4 loads, the cost of a chunk list counted
       before it runs with a test that fails past 2 cores for 40 minutes,
       the full grid outside CI, and planted patches kept out of deck
       writing so that fault copies run from the cache. The cost count is
       built. The CI sample today is the bench only (estimated at 410
       core-s).
     - tests/session.test (cost budget) and the stage times that the CI
       script prints.
   * - R11
     - The full corner sets, 21 gpiov2 corners at the full grid, take about
       312 minutes on 8 cores, more than five hours for one rebuild.
     - medium
     - The release corners are named (tt_tt_025C_1v80_3v30,
       ss_ss_100C_1v60_1v65, ff_ff_n40C_1v95_5v50), and the rest are listed
       by name as not run.
     - Not built yet (only tt runs). The other corners are on the pending
       list.
   * - R12
     - The mixed pad corners (ff_ss, ss_ff) have no single ``.lib`` section
       in sky130.lib.spice, and one section per process corner cannot model
       them.
     - low
     - Same-process corners only. The mixed corners are listed by name as
       not modelled, with the reason.
     - Not built yet. On the pending list.
   * - C1
     - CI replays only the strong IBIS model, so the strong_slow, opendrain,
       input and xres4v2 models would ship without a playback. An opendrain
       release waveform with a wrong time scale passes all other rows.
     - high
     - Each IBIS model written in CI is replayed. Input models are driven
       through a source resistance and the PAD waveform is compared. These
       runs are included in the cost count.
     - Not built yet (no replay is built). Rule in "Measurement method".
       On the pending list.
   * - C2
     - A three-state disable timed by the pad current falling to 10% includes
       the discharge of the pad capacitance at light loads. With 5 pF of
       pad, 15 pF of load and 1 kΩ, the pad capacitance still delivers 5/20 =
       25% of the earlier current once the driver is off, and that share
       falls to 10% only after 20 ns (1 kΩ × 20 pF) × ln 2.5 = 18.3 ns. The
       table is not flat in load.
     - medium
     - The displacement current of the pad (driver-off capacitance times
       dV/dt at PAD) is subtracted before the 10% point is found, and the
       delays at the lightest and the heaviest load are compared.
     - Not built yet. Rule in "Measurement method". On the pending
       list.
   * - C3
     - In open-drain (DM 100), OUT rising releases the pulldown and PAD goes
       from 0 to Z. That is a disable, not an enable. Timed as an enable it
       records the external RC, ln 2 × 1 kΩ × 551 pF = 382 ns.
     - high
     - OUT rise is a three_state_disable by the current criterion. OUT fall
       is a three_state_enable from VDDIO through the pull-up. Verilog and
       SDF use the same senses.
     - Not built yet. Rule in "Measurement method". On the pending
       list.
   * - C4
     - The published Liberty k-factors (one slope around the nominal point)
       have no gate. For a delay proportional to V/(V-0.8)^1.3, the slope at
       3.3 V (-0.217 of the nominal delay per volt) predicts 1.36 times the
       nominal delay at 1.65 V, where the true ratio is 2.03 (33% low). A
       sign error in k_temp passes, because the interval prediction does not
       use the k-factors.
     - high
     - The unseen points are predicted from the k-factors as written and
       held to 5% or 2 ps. The k-factors are published only over the range
       where they pass.
     - Not built yet. Rule in "Measurement method". On the pending
       list.
   * - R13
     - The peers cannot check what the plan asks. pyibis-ami skips [Rising
       Waveform] and [Falling Waveform] (marked not implemented in its
       parser), so the first and last row of a V-T table have nothing to be
       compared against. The review also read pyibis-ami 9.1.0 as failing
       on NA min and max columns in an Input model. A file of that form
       parsed cleanly with 10.1.0.
     - high
     - Each peer is compared on what it reads, the V-T tables through
       eda-ibis-parser alone, with each peer's coverage in the report. A
       peer that fails on a valid file is a listed miss, never a pass.
     - tests/peers.test (coverage of each peer, the Input model with NA
       min and max read by both), and the peer rows of both signoff
       configurations in CI.
   * - R14
     - The shared I-V axis needs pad voltages that the sweep never runs. At
       3.3 V nominal the axis is -3.6 to 7.2 V, but the typ sweep covers
       -3.3 to 6.6 V and the min sweep -3.0 to 6.0 V. The VDDIO-referred
       tables of the min column fall half a step off every simulated point.
     - high
     - Each column sweeps from VDDIO(column) - 2·VDDIO(max) to 2·VDDIO(max)
       on a step that divides every column's VDDIO offset (0.15 V and 73
       rows at 3.3 V).
     - tests/measure.test (measure-12 to measure-15: the steps and rows at
       1.8, 3.3 and 5.0 V, a made-up pair that a step divides and one that
       none does, every written row of every column against its own swept
       point), tests/bench.test (bench-9f, the sweep of each column), and
       the summed-table check at every column.
   * - R15
     - IBIS at typ for every model, strong at min and max, replay, scale,
       the arc grid and signoff's runs of the same benches come to about
       150 CPU-minutes, some 77 minutes on 2 cores.
     - high
     - Each deck is simulated once in CI. The signoff benches run ``osib
       ibis`` with signoff's header and are the build, and identical decks
       in one run are run once. The cost of our runs and signoff's together
       is held by a test.
     - tests/session.test (the CI sample within 2 cores for 50 minutes,
       row R23) and the stage times that the CI script prints.
   * - R16
     - With VDDIO set by ``alter`` but a bench still saying ``alterparam
       vddio``, nothing in the netlist reads the parameter. Every point
       runs at 3.3 V, the voltage factor fits to zero and the unseen points
       agree exactly.
     - high
     - VDDIO by ``alter`` of every VDDIO-domain source, each point printing
       its VDDIO rail, and osib stopping on a mismatch.
     - Not built yet (it comes with osib scale). On the pending list.
   * - R17
     - Replay of every written model includes the two Input models, which
       have no driver tables and no waveforms, so the Ku and Kd solve has no
       equations.
     - medium
     - Input models are replayed through a 50 Ω source resistance driven by
       the same pulse, and the PAD waveforms are compared.
     - Not built yet (it comes with osib replay). On the pending list.
   * - R18
     - The kit's load index is total net capacitance (1.12721 = 1.117215 +
       0.01 pF). With our extracted PAD at about 2 pF the first three
       external loads would fall below zero, and reading the index as the
       external load adds our PAD capacitance everywhere, +12 to +19% at
       the first point of the kit's strong table.
     - high
     - Our Liberty index is our own driver-off PAD capacitance at the
       corner plus the kit's external loads. The kit comparison is made at
       equal external load.
     - tests/kitcompare.test (the external load from the kit's index, and
       an index below the kit's pin capacitance refused) and the light-load
       points of samples/kit_compare_gpiov2_tt.md. The Liberty index is not
       built yet (it comes with osib sheet). On the pending list.
   * - R19
     - At 327 s a transient, 2 cores for 50 minutes buy about 18 extracted
       transients with signoff's runs. A 23-point scale chunk would run 125
       minutes on one core, and a cost count at the schematic's rates
       under-reads the extracted netlist several times.
     - high
     - Rates per netlist, calibrated on each. Chunks capped by estimated
       core-seconds as well as by points. rshunt written into the netlist
       file, so that signoff's runs get it. A small, named extracted CI
       sample.
     - tests/session.test (rates per netlist, the cap just inside and just
       past, the CI sample within 2 cores for 50 minutes) and the stage
       times that the CI script prints.
   * - R20
     - A Liberty from the schematic netlist, given to signoff, would either
       fail its 5% arcs check against the extracted netlist or sit at the
       plain 25% median, which the schematic barely meets.
     - high
     - The schematic serves only signoff configurations with
       ``no_liberty``. Every Liberty comes from the extracted netlist.
     - The signoff configurations: none runs on the schematic netlist now,
       and each has ``no_liberty``.
   * - R21
     - The plan's own kit-median gate said 25%, while figures from the
       extracted netlist are held to 10%. A light-load shift of 12 to 19%
       would pass.
     - high
     - 10% for extracted figures and 25% only for plain ones, chosen by the
       netlist that each figure names, with a case just past 10% that must
       fail.
     - Not built yet (it comes with osib sheet). On the pending list.
       samples/kit_compare_gpiov2_tt.md shows where the extracted netlist
       stands, ungated.
   * - R22
     - The extraction is flat and draws the esd_nfet at W=5.57 um, so a
       stand-in keyed by the schematic's instance name and W=5.4 matches
       nothing and every extracted run stops on "could not find a valid
       modelname". Matching on the model alone would also replace the
       devices of 40.31 and 50.99 um, which are in range.
     - medium
     - Match by model and out-of-bin size, require the count that the
       schematic's hierarchy places (2 in gpiov2, 4 in xres4v2), and list
       each replaced device by its extracted name.
     - tests/netlist.test (netlist-10 and netlist-15 with an in-range
       device of the same model, netlist-16 with one device too few).
   * - R23
     - The CI sample of every configuration at typ and strong at typ, min
       and max, with gpiov2 strong at typ on the extracted netlist and the
       rest on the schematic one, counts 7551 core-s against the 6000 that
       2 cores buy in 50 minutes, with the DC sweeps of R24 (9441 before).
       The extracted gpiov2 strong configuration at one column counts
       3671 core-s, 1338 of them its V-T retry at twice the window.
     - high
     - The CI sample took gpiov2 input at typ on the extracted netlist, the
       drivers on the schematic netlist and xres4v2 at all three columns on
       the extracted one. Since the 100 pA abstol of R26 the extracted V-T
       step costs 0.125 core-s instead of 0.33, and the CI sample takes
       gpiov2 strong, opendrain and input at typ and xres4v2 at all three
       columns, all on the extracted netlist (5118 core-s). strong_slow and
       the driver columns at min and max stand on the pending list.
     - tests/session.test (session-5, session-5b)
   * - R24
     - In the kit's HSPICE mode (ngbehavior=hsa) ngspice runs a whole
       operating point at every point of a ``.dc`` sweep. A 75-point sweep
       of the three states then took 13,070 Newton iterations on the
       schematic netlist and 23,770 on the extracted one at tt, and the ff
       column at -40 °C of strong's I-V chunk ran about 30 minutes on the
       schematic netlist. Three columns of every configuration would not fit
       CI.
     - high
     - The iv deck sets ngbehavior back to plain ngspice once the netlist is
       read, so that each point starts from the one before: 1,991 and 2,123
       iterations at tt and 7,515 at ff on the schematic netlist, with every
       current within 0.1% or 10 pA of the sweep from scratch (run P of
       "Measurement method").
     - tests/bench.test (bench-9g), run P
   * - R25
     - signoff runs a bench command once per corner with a header that
       loads that corner's models. Given that header for every column, the
       min and max columns would run the tt models at ss and ff voltages and
       temperatures, and their tables would pass every check.
     - high
     - The header given with ``-header`` serves the typ column only. The
       min and max columns load the kit's ss and ff sections of
       sky130.lib.spice by osib's own ``.lib`` line, and [Source] names
       them.
     - tests/bench.test (bench-9b)
   * - R26
     - The 100 pA tolerance was to go into osib's transient decks only.
       signoff runs the same netlist under its own header at 1 pA, and its
       three-state enable holds PAD high into a pull resistor, the state in
       which the strong fall into 50 Ω to VDDIO took 734 s and the
       opendrain release did not end in 15 minutes. A single rate per
       netlist cannot count both.
     - high
     - ``.option abstol=1e-10`` is written into CELL.extracted.sp beside
       rshunt (kit/extracted.tcl), and the iv bench, which reads picoampere
       currents, and the thresholds bench, whose trip points moved by up
       to 8.3 mV at 100 pA, set 1 pA in their control script at every
       point.
     - tests/netlist.test (netlist-22), tests/bench.test (bench-abstol-1 to
       bench-abstol-3), run AB of "Measurement method" and the CI stage
       times
   * - R27
     - ``reset`` reloads the deck's options and drops an ``option`` given
       in the control script, so a tolerance set once per session holds up
       to the first reset only, and nothing reads it back.
     - medium
     - The bench's own options follow ``reset`` and ``option temp`` at every
       point, and every point lists the options in force after its
       analysis. osib compares the listed abstol with the point's, as it
       compares the analysis temperature.
     - tests/session.test (session-8 with the option set ahead of reset,
       session-9), tests/ngspice.test (ngspice-12, ngspice-13),
       tests/deck.test (deck-6b)
   * - R28
     - "Settled within 1% of the rail" cannot hold for an edge that ends
       against its fixture. A driver of more than 0.505 Ω into 50 Ω to
       VDDIO never comes within 1% of ground, so a V-T run would miss twice
       and stop.
     - medium
     - Crossings and settling are judged against the edge's own first and
       last levels (osib::bench::vt_complete and osib::measure::settled),
       never against a rail.
     - tests/bench.test (bench-5b, a fall into 50 Ω to VDDIO that settles
       at 0.73 V, and bench-5c, the same still moving)
   * - R29
     - Two permitted starts (pre-roll or converged operating point) put the
       strong fall's 20% point 36 to 95 ps apart, more than the 0.5% step
       rule, so two cases could differ by the start alone.
     - medium
     - Every transistor transient starts from the converged DC operating
       point. A log that shows a transient start ("Transient op started")
       voids the run with its deck named. The shift of a pre-roll start is
       reported at one point as the pad's history effect and never written.
     - tests/ngspice.test (ngspice-15, a real log), tests/session.test
       (cache-7), the history figures of the strong model's report
   * - R30
     - The fine-step region is placed from the kit's seeds, and nothing
       checks that the edge fell inside it. At the kit's 1500 ns PAD to IN
       slew each millivolt of trip point moves the IN edge by 0.76 ns.
     - medium
     - The region is placed on the edge found, and the 20% and 80%
       crossings must lie inside it, else one counted retry.
     - Built for the V-T bench: each wave is located at a coarse step,
       and its fine region runs from the input edge to the found 80%
       crossing plus two 20 to 80% times. A miss runs once more with the
       region on the edge found, a second miss stops (tests/bench.test,
       bench-region-3 to 5). The arc bench places its region from the
       trip point when it comes, and the kit comparison's arcs stand on
       the pending list.
   * - R31
     - A cache hit runs no ngspice, so it cannot report an operating-point
       fallback or the tolerance that the first run had.
     - low
     - The stored log is read again on a hit, so a hit reports the status
       of its run (stepping and abstol per point), and the IBIS report
       lists it per run.
     - tests/session.test (cache-8)
   * - R32
     - A venv created only when missing keeps stale pins after a pin change,
       while the report states the pinned version.
     - low
     - The installed versions are compared with the pins at start and
       reported, and a mismatch rebuilds the venv.
     - Built. osib ibis and the test command compare the venv with the pins
       at start (osib::peers::setup), make it again on a mismatch and report
       the versions, and .ci/run calls the same set-up (tests/setup.test).
   * - R33
     - The plan called moving the supply capacitors to ground exact and
       adopted, against the measurement, and R19 listed them in the netlist
       file.
     - low
     - Both texts corrected. "Measurement method" lists the grounded supply
       capacitors as tried and not adopted.
     - none needed
   * - R34
     - The Liberty's load index is the pad's own driver-off capacitance
       plus the external load (R18), which OpenSTA reads correctly because
       it adds the driving bidirect pin's capacitance into the load. If
       signoff's arcs check places the index value outside the pad, its
       first point simulates 2.04 pF outside instead of 0.01 pF, and the
       kit's strong table says that moves cell_rise from 3.091 to 3.649 ns
       (+18%), past the 5% arcs bound.
     - high
     - The convention is kept. One signoff run on a light-load entry shows
       where signoff places the load. If outside the pad, those items stand
       under a 'tool:' row saying what was seen, and an own direct run at an
       external load equal to the index less the PAD capacitance stands in
       at signoff's points.
     - Not built yet. The Liberty view (osib sheet) carries it, on the
       pending list.
   * - R35
     - OpenSTA 3.1.0 merges the slew of disabled ``when`` arcs into PAD
       even under ``set_case_analysis`` (a toy cell gave 2.00:125.00 ns).
       With strong_slow in the library, a strong path reads strong_slow's
       slew, PAD to IN at the receiver comes out 4.13 against 1.64 ns, and
       the whole path is 38 to 45% long, failing the 10% timed-path gate.
     - high
     - The whole-path check runs on a copy of the Liberty cut to the
       configuration under test and reports the full-Liberty path beside
       it. A test shows the merge, and the README tells integrators.
     - Not built yet. The Liberty view (osib sheet) carries it, on the
       pending list.
   * - R36
     - With the bench halved to 2,375 core-s, the Liberty on a 3 by 4 grid
       (42 transients), scale (23 points), replay and the charge step
       checks come to 2,440 to 2,580 core-s before signoff's own Liberty
       checks, which run outside our cache and add an estimated 1,260 to
       2,340 core-s, so CI would take 59 to 69 minutes on 2 cores.
     - high
     - Each command measures its CI part with signoff's runs and adds it to
       the cost test as a stated rate. Scale in CI may run on the schematic
       in a ``no_liberty`` configuration with no k-factors written, and the
       Liberty's CI grid is cut until the count fits.
     - The IBIS part: the rates of the reduced netlist under KLU and the
       CI sample with its charge step checks, held by tests/session.test
       (session-5). Replay, scale and the Liberty each add theirs when
       they are built.
   * - R37
     - signoff's arcs check lists disable groups as not simulated, so
       nothing checks strong's OE_N to PAD disable or the open-drain OUT to
       PAD rise, and the flatness check compares a measure with itself, so
       a doubled disable delay passes every gate.
     - medium
     - An own bench row re-times one disable point off the grid by an
       independent measure (PAD voltage departure at a small load less
       R·C·ln(1/0.9)) within a bound that a factor of 2 breaks.
     - Not built yet. The Liberty view (osib sheet) carries it, on the
       pending list.
   * - R38
     - ``.ic`` without ``uic`` holds a node through the operating point and
       releases it at time zero, so a read-back at time zero always shows
       the forced value (a toy latch read 1.800000 V at zero and 1.5e-5 V at
       1 ns), and forcing IN or IN_H leaves the Schmitt trigger's state
       untouched.
     - medium
     - The Schmitt trigger's own state node is held through the operating
       point and let go over 10 ps after zero, and IN and IN_H (XRES_H_N
       on xres4v2) are read at 0.9 of the time to the input edge and
       checked against the state as the temperature is checked.
     - Built (lib/osib/start.tcl). A log in which the state flips after
       the release is refused (tests/start.test with
       tests/fixtures/ngspice/vt_state_flips.log.txt), and the other
       state's move is reported at one point of the main job.
   * - R39
     - A tail fit out to a long window's end read the end level's drift,
       so strong_slow's max tail was stated 45% long.
     - low
     - The span ends within 1% of the swing of the end level.
     - Built (tests/measure.test).
