# osib

osib characterises the sky130 IO pads from the kit's transistor netlist with ngspice and writes the views that a pad integrator needs. It is a Tcl 8.6 program. Every figure comes from an ngspice run that osib writes and runs itself, and runs are cached by a hash of the deck, so a rerun with nothing changed starts no simulator.

This release writes the IBIS file of sky130_fd_io__top_gpiov2 (strong, strong_slow, opendrain and input) and of sky130_fd_io__top_xres4v2 (input) with typ, min and max columns (tt, ss at 100 C and ff at -40 C), by the method of the reference article "IBIS Modeling: Why and How to Create Your Own IBIS Model", and compares a few timing arcs of gpiov2 with the kit's shipped Liberty at tt and at ss_ss_100C_1v60_3v00, the corner of the min column. Every view is taken from the kit's layout extracted with capacitance (see Netlists). The other commands of the specification (replay, scale, sheet) are not built yet, and signoff/pending lists each of them with every other part that is not met or not built.

## Commands

The main job writes gen/ibis/gpiov2.ibs and gen/ibis/xres4v2.ibs with their reports:

    bin/osib ibis gpiov2 && bin/osib ibis xres4v2

The tests:

    tclsh8.6 tests/all.tcl

The two commands need nothing run before them. Each checks its peer parser venv (build/peers/venv) against the pins of peers/requirements.txt at start, and where the venv is missing or holds other versions it makes it again with `python3 -m venv` and pip from PyPI, prints one line while it does and reports the versions it holds (design review R32). Where PyPI cannot serve a pin, the command stops with pip's words before any netlist is written or any simulation runs. The machine must have Debian's tcl8.6, tcllib, python3 and python3-venv, ngspice, signoff, and the kit in $PDK_ROOT.

`.ci/run` installs the Debian packages where they are missing, makes the venv in the same way, runs the tests, extracts both pads, then runs `signoff run` on signoff/gpiov2.toml and signoff/xres4v2.toml and prints signoff/pending. The signoff benches run `osib ibis` with signoff's own model header, so in CI they are the build and every deck is simulated once.

| command | does |
|---|---|
| `osib ibis PAD [-modes M1,M2] [-columns typ,min,max] [-out DIR] [-package NAME] [-vddio V] [-corner C]` | runs the benches of each configuration, writes DIR/PAD.ibs and DIR/PAD.ibis_report.md, checks the file with the own syntax rules and both peer parsers, prints the figures |
| `osib bench PAD [-mode M] [-corner C] [-vddio V] [-temp T]` | runs the benches of one configuration and prints the report and figures |
| `osib kit PAD [-corner C] [-netlist N] [-out DIR]` | simulates the kit comparison arcs of kit/arcs.tcl at a corner for which the kit ships a Liberty and writes DIR/kit_compare_PAD_CORNER.md (default samples/) |
| `osib netlist PAD [-netlist N]` | writes the netlist (by default the extracted one, which runs `signoff extract` where needed) and prints its path |

`-modes` defaults to every configuration of the pad, `-columns` to all three, `-out` to gen/ibis and `-vddio` to the corner's VDDIO. The min and max columns take their VDDIO from kit/corners.tcl by the nominal VDDIO of typ (3.00 and 3.60 V at 3.3 V, 1.65 and 1.95 V at 1.8 V, 4.50 and 5.50 V at 5.0 V), and any other nominal is refused unless `-columns typ` is given. A min or max column that misses one of its checks is left out (NA) and the file says why. `-package NAME` reads packages/NAME.tcl (R_pkg, L_pkg and C_pkg with typ, min and max, each a number of at least 0, and the source of the values). No package file is shipped, because none has been measured. Without one, [Package] holds zeros and the file and the report say so. `-netlist` is `extracted` (the default) or `schematic`. `-jobs N` sets the number of ngspice processes. By default it is one per core, or fewer where the available memory holds fewer ngspice processes of the netlist (up to 2.6 GB each on the extracted one, the largest ngspice process of the main job). `-header FILE -netlist FILE` replace the model section and the netlist, as signoff does, and the netlist is then named by the file it includes.

## Input checks

Every option and input file is checked before a netlist is written or a simulator starts, and a refusal names the option or the file and key and says what was wrong.

| input | refused |
|---|---|
| -vddio, and the VDDIO and VCCD of every corner and column | outside the rated range of kit/corners.tcl (VDDIO 1.65 to 5.50 V, VCCD 1.35 to 1.95 V, the span of the kit's Liberty corners of both pads) |
| -temp, and the temperature of every corner and column | outside -55 to 150 C, a house limit, because the kit's model files state no range |
| any number | not a plain decimal, or beyond the range of a double (1e999) |
| -out | a file, or a folder that cannot be made or written |
| -modes, -columns | a name given twice, or not known |
| -header, -netlist FILE | empty, without a model section or the pad's subcircuit, or loading a file that does not exist |
| the kit's models file | missing |
| pads/, kit/ and package files | any command other than `set NAME VALUE`, a substitution in an unbraced value, an open brace, a key set twice, more than 500 commands or 1 MB |
| pad files | an unknown key, a control level other than 0 or 1, a pin that is not a port, a model type or drive list that does not match, an input_state without its node for each netlist, domain, level or read-back pins |
| the netlist of a run | an input buffer state node that is on no element of the pad's subcircuit, or is a port of it |
| package files | an unknown key, a negative or overflowing R_pkg, L_pkg or C_pkg, a missing column or source |

The data files are read as data, so nothing in them is evaluated and a file can neither run a command nor loop. tests/options.test, tests/data.test and tests/setup.test hold a case for each refusal, with tests/cases/ holding the files.

## Tools

| tool | use |
|---|---|
| tclsh 8.6 (Debian tcl8.6, tcllib) | osib and its tests |
| ngspice 45 | every simulation, one thread a process |
| sky130A in $PDK_ROOT | models (libs.tech/combined/sky130.lib.spice) and the pad netlist (libs.ref/sky130_fd_io/spice) |
| pyibis-ami 10.1.0 and eda-ibis-parser 0.1.1 (PyPI) | the two peer IBIS parsers, pinned in peers/requirements.txt and installed by osib itself into build/peers/venv |
| signoff | the project's sign-off, and `signoff extract`, which runs Magic 8.3 on the kit's layout and matches it against the prepared schematic |

No golden ibischk is installed, so osib applies its own IBIS 3.2 syntax rules (lib/osib/ibischeck.tcl, each rule citing its section of the IBIS 3.2 specification or saying that it is a house rule) and reads every written file back with two peer parsers. The specification names pybis as the peer, but the PyPI package of that name is a client for another system, not an IBIS parser. We use the two nearest served IBIS parsers instead: pyibis-ami, the parser behind PyBERT, and eda-ibis-parser. pyibis-ami does not read the waveform tables, the rail pins or the [Ramp] pairs, so those are compared through eda-ibis-parser alone, and each report lists what each peer read.

`signoff` is the project's sign-off, and osib needs it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending with its reason.

## The IBIS file

Each configuration becomes one [Model], and the PAD pin carries the first one. The benches of a configuration depend on its Model_type:

| bench | analysis | 3-state | Open_drain | Input |
|---|---|---|---|---|
| modes | operating point per configuration, pad through 10 kohm to VDDIO/2 | yes | yes | yes |
| iv | DC sweep of PAD from VDDIO - 2 VDDIO(max) to 2 VDDIO(max) on the step of the shared axis (0.15 V at 3.3 V) | high-Z, low, high | high-Z, low | high-Z |
| ac | AC at 17 biases from 0 to VDDIO, 1 to 100 MHz, driver off | yes | yes | yes |
| charge | transient 0.2 V step about VDDIO in 1 ns, driver off, with breakpoints on the ramp | yes | yes | yes |
| swing | transient full swing from 0 to VDDIO and back, driver off, with breakpoints on the ramps | yes | yes | yes |
| vt | transient fast OUT edge, both edges: a locate run, a fine run with a region on the edge found, and the fastest edge again at a step ten times smaller | 50 ohm to GND and to VDDIO | 50 and 500 ohm to VDDIO | no |
| thresholds | slow triangle ramp on PAD, up and down, input buffer output observed, which also gives the trip points of the start states | of the Input configuration | of the Input configuration | yes |

The first configuration at typ also runs its charge and swing again at a step ten times smaller, for the charge step check. The benches run in two rounds. The first (modes, iv, ac, swing and thresholds) gives the trip points and the I-V tables that the start states need, and the second (charge and the V-T locate runs) and the V-T rounds after it start from them.

Each bench runs at each column. The checks and their bounds are the rows of the signoff configurations, one set per model and column:

| row | bound |
|---|---|
| C_comp against the charge of a 0.2 V step about VDDIO, and of a full swing each way | within 5% each |
| start and end levels of the V-T waveforms against the I-V tables and the fixture | 2% of the swing, or 10 mV below a 0.5 V swing |
| clamp and driver tables summed against the transistor sweep at -VDDIO, 0, VDDIO, 2 VDDIO | 5% or 1 uA |
| dV and dt of each 20 to 80% edge against ngspice .meas | 1% |
| written V-T table (at most 100 rows) against the simulated edge | 1% of the swing |
| the fastest edge's [Ramp] dt and written V-T table against a run at a step ten times smaller | 0.5% of dt and of the swing |
| the charges of the 0.2 V step and of the full swing each way against a run at a step ten times smaller, at the first configuration at typ | 0.5% each |
| rows per I-V and V-T table | 100 |
| own syntax rules broken, peer reads failed, peer mismatches | 0 |
| drive-mode codes confirmed by the DC bench | all |

Each planted fault in tests/faults/ is applied by signoff to a copy and must fail its row. The Measurement method notes give the definitions, and the Design review the review of the plan (both in doc/).

Each V-T wave is first located at a step of its window over 100. It is then run again and written with a fine region placed on the edge found, from the input edge to the 80% crossing plus two 20 to 80% times, with breakpoints through the 80% crossing and over the steep part, a steepest 20 to 80% time over 8 apart and never further apart than the window's step. Each fine run is a chunk of its own. An edge whose 20% or 80% crossing falls outside its region runs once more with the region on the edge found, as a counted retry, and a second miss stops. Before the region, the largest step of the window over 500 read the 0.3 ns edges into 50 ohm 3% long, and now the fastest edge of each model and column is within 0.5% of a run at a step ten times smaller (Measurement method, Time step).

The input buffer of both pads holds a state, and with PAD inside its hysteresis both states are stable, so an operating point can land in either. Every transient therefore starts in the state that the pad's history leaves: PAD came to its start level from the bench's opposite state, and the Schmitt trigger switched on the way only if PAD crossed the trip point on that side (the rising one coming from low, the falling one coming from high). The trip points are those of the Input configuration at the same column, and the start level of a V-T wave is the one that the I-V tables and the fixture give. The trigger's own state node (named in the pad description for each netlist) is held at that state's level through the operating point by a 1 S conductance that fades over 10 ps after zero, and the buffer's outputs (IN and IN_H, XRES_H_N on xres4v2) are read back at 0.9 of the time to the input edge. A run whose outputs read another state, or a level between, is refused with its deck named, as a wrong temperature is. The report lists each wave's start level, state and distance from the deciding trip point. Where a file holds all three columns, one wave that starts inside the hysteresis is also run in the other state and its move reported, beside the history point (Measurement method, Start state).

The strong driver ends its rising edge into 50 ohm to GND in a slow tail of its own predriver: a self-timed assist lets go of the largest pull-up gate group (pu_h_n[3]) before it is fully on, and weak fingers finish it with a time constant of about 31 ns at typ and 18 ns at max. The max column's rising [Ramp] therefore reads slower than typ's. [Ramp] stays as the IBIS 3.2 specification defines it, and the file's notes say so (Measurement method, Slow drive tail).

## Netlists

Each pad has two netlists, and every report, figure line and IBIS [Source] names the one it comes from.

| netlist | file | holds |
|---|---|---|
| extracted | build/netlist/CELL.extracted.sp | the kit's layout (libs.ref/sky130_fd_io/mag), extracted flat with capacitance by `signoff extract`, with the stand-ins, reduced, and with the options of kit/extracted.tcl |
| schematic | build/netlist/CELL.sp | the kit's schematic netlist with the layout changes and the stand-ins, which has no capacitors and no junction areas |

`signoff extract` writes build/extracted/CELL.spice only when the layout matches the schematic that it is given. The kit's schematic does not match its own layout. In gpiov2 two RI8 stubs that the schematic ties to VDDIO_Q run to floating metal1 in the layout, 72 metal2 option straps and 115 metal1 shorts are drawn at other widths, and the gate-grounded esd_nfet_g5v0d10v5 is drawn 5.57 um wide where the schematic says 5.4. xres4v2 has four such stubs at VCC_IO, 78 metal2 straps and 148 metal1 shorts and stubs of other sizes, and the same esd_nfet. osib therefore writes a prepared schematic, build/netlist/CELL.prepared.sp, with every change of kit/layout.tcl and its reason, and the layout is matched against it. Each changed resistor is a metal short of at most 0.148 ohm. The extraction is capacitance only, because Magic 8.3's resistance extraction stops with signal 11 in extresist on this layout, so the extracted netlist has no wiring resistance.

The extracted netlist ends with two options of kit/extracted.tcl, so that signoff's own runs of the file get them too. `rshunt=1e12` lets the operating point converge without stepping. `abstol=1e-10` sets Newton's current test to 100 pA, because at ngspice's own 1 pA the weak nodes of the layout stall the transients that hold the pad high (the strong fall into 50 ohm to VDDIO took 1005 s and fell back to a transient start, where it now takes 103 s). The iv bench, which reads currents of some 100 pA in high-Z, and the thresholds bench, whose trip points moved by up to 8 mV at 100 pA, set 1 pA again in their control script. Every point lists the options that its analysis ran with, and osib checks the abstol as it checks the temperature. Against a run at 1 pA from the same start, every compared figure of the typ and min columns moved by less than the 0.1% that the Measurement method notes state, and three 20 to 80% times of the max column moved by 0.10 to 0.40% at the V-T step before the fine region, which stands on signoff/pending (run AB of those notes).

The stand-ins of kit/substitutions.tcl are applied to both netlists. The esd_nfet_g5v0d10v5 of W=5.57 um has no model bin (the kit's bins start at W=17.495 um), so it is simulated as an nfet_g5v0d10v5 of the same size. The rule matches by model and out-of-bin size, because the extracted netlist is flat. The count replaced in the extracted netlist must equal the count that the schematic's hierarchy places (2 in gpiov2, 4 in xres4v2), or the run stops, and each replaced device is listed by its extracted name in the file's header. The extracted subcircuit's port order is checked against the pad description.

The extraction carries every finger of a multi-finger transistor as an instance of its own (1,799 transistors in gpiov2 against the schematic's 1,009 with m), so a transient on it cost about 3.5 times the schematic's. osib therefore reduces the extracted netlist after the stand-ins, so that the stand-in count is taken on the extracted devices, and lists the count of each step in the header as `* reduced:` lines. The steps run in this order:

- The metal and local interconnect resistors named in kit/extracted.tcl (under about 0.3 ohm in both pads) are shorted and their two nets merged. A resistor between two ports is kept. The merged net takes the port's name, and two inner nets take a schematic name before one of Magic's `net_` names by coordinates, then the least in string order.
- Capacitors between the same two nets are summed, and one with both ends on one net is removed. Rail capacitors stay on their rails and coupling capacitors are not grounded, because moving them moved the full-swing charge by 0.44 to 0.67%.
- Transistors of one model on the same four nets with equal w, l, ad, as, pd, ps and other parameters become one instance with the sum of their m. An instance with drain and source swapped, together with ad and as and pd and ps, joins the group. This runs after the shorts, so that devices made parallel by a short merge too.
- Each net gets back the shunts of the nodes that it lost, as one resistor of rshunt over their count: one for each net merged into it, and for each transistor merged away one on its drain, one on its source and three on its body (its internal nodes, kit/extracted.tcl). rshunt sets the level of a node that only leakage holds, and without this step a stack node of the output control moved from 1.416 V to 1.810 V at ss.

In gpiov2 the reduction leaves 1,144 of the 1,799 transistors and 9,845 of the 11,237 capacitors, shorts 209 of the 224 metal resistors and gives 255 nets their shunts back (lib/osib/reduce.tcl, tests/reduce.test). Every transient and AC run of the extracted netlist is solved with KLU, which in run SV took the same time points and iterations as Sparse 1.3 for every written run, gave its figures within 0.001% and took half the CPU time or less. The DC sweeps and the thresholds ramp stay on Sparse 1.3 (Measurement method, Reduced netlist and Solver).

## Runs and cache

Work is split into chunks of one pad, corner, configuration and bench with at most 24 points and at most 1800 estimated core-seconds. A pool of workers (`-jobs N`) runs one ngspice process each, in a folder of its own under build/runs/, and prints a line per finished chunk on stderr. Chunks whose decks are the same run once. The cache key is the SHA-256 of the deck, with every included file outside the kit replaced by the hash of its content, and of the ngspice version line. An entry is renamed into place only after its log has been checked, so a failed or interrupted run leaves none. A log in which an operating point fell back to a transient start ("Transient op started") is refused with its deck named, because every analysis must start from a converged DC operating point. A cache hit reads the status of its run from the stored log, and the IBIS report lists each run with its abstol and the operating points that needed gmin or source stepping. osib counts the cost of a chunk list (model loads, resets, DC points, AC points and transient steps, at the rates of its netlist) before it runs it, and a test holds the CI sample to 2 cores for 50 minutes.

## The CI sample

CI extracts both pads on every landing and then runs the signoff configurations, whose benches write the published IBIS files with signoff's model header for the typ column.

| configuration | netlist | pads, models and columns | why |
|---|---|---|---|
| signoff/gpiov2.toml | extracted | gpiov2 strong, opendrain and input, typ, and the planted faults | the published driver models, pad capacitance and trip points |
| signoff/xres4v2.toml | extracted | xres4v2 input, typ, min and max | the second pad's published view, and the min and max columns |

The cost count of tests/session.test puts this sample at 3592 core-seconds against the 6000 that 2 cores buy in 50 minutes, with the locate runs at twice the window that the main job took. strong_slow at typ on top would count 4538, which fits, but CI keeps the 2408 core-s left for replay and scale, so strong_slow and the min and max columns of the drivers are written by the main job and not judged in CI, and that stands on signoff/pending. The history and other-state points need all three columns, so CI writes neither. The main job (`bin/osib ibis gpiov2 && bin/osib ibis xres4v2`) writes every configuration of both pads at all three columns from the extracted netlist. From a fresh clone with an empty HOME and no build/ it took 32 minutes on 6 cores (run M9, 10,294 s of CPU time, with CI on the other two cores), the peer venv and both extractions included, where it took 70 to 78 minutes and 23,414 to 25,207 s before the reduced netlist (runs M5 and M6). `.ci/run` took 29 minutes on 2 cores from a fresh clone (run CI30), where it took 46 to 48 before. See Measurement method, Main job. The schematic netlist (`-netlist schematic`) is kept for development and is not judged in CI.

## Layout

| folder | holds |
|---|---|
| bin/ | the osib entry script |
| lib/osib/ | the Tcl package |
| decks/ | SPICE deck templates |
| pads/, kit/ | pad descriptions, kit corners, layout changes, netlist stand-ins, extraction options and the kit comparison arcs |
| samples/ | short committed reports, each with the command that made it |
| peers/ | the peer parser script and its pinned requirements |
| probes/ | scripts of the probe runs that the Measurement method notes quote |
| signoff/ | the signoff configurations and the pending list |
| tests/ | tcltest files, tests/cases/ our own inputs, tests/fixtures/ files from elsewhere, tests/faults/ the planted patches |
| doc/ | design notes and the design review |

build/ and gen/ are not committed.
