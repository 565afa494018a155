# osib

osib characterises the sky130 IO pads from the kit's transistor netlist with ngspice and writes the views that a pad integrator needs. It is a Tcl 8.6 program. Every figure comes from an ngspice run that osib writes and runs itself, and runs are cached by a hash of the deck, so a rerun with nothing changed starts no simulator.

This release holds the first bench: the IBIS figures of sky130_fd_io__top_gpiov2 in its strong push-pull mode, taken by the method of the reference article "IBIS Modeling: Why and How to Create Your Own IBIS Model". The other commands of the specification (ibis, replay, scale, sheet) are not built yet, and signoff/pending lists each of them.

## Commands

The main job, on its default point (`-mode strong -corner tt -vddio 3.3 -temp 25`):

    bin/osib bench gpiov2

The tests:

    tclsh8.6 tests/all.tcl

`.ci/run` installs what these need, runs both, then runs `signoff run signoff/gpiov2.toml` and prints signoff/pending.

## Tools

| tool | use |
|---|---|
| tclsh 8.6 (Debian tcl8.6, tcllib) | osib and its tests |
| ngspice 45 | every simulation, one thread a process |
| sky130A in $PDK_ROOT | models (libs.tech/combined/sky130.lib.spice) and the pad netlist (libs.ref/sky130_fd_io/spice) |
| signoff | the project's sign-off |

`signoff` is the project's sign-off, and osib needs it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending with its reason.

## The bench

`osib bench PAD -mode M -corner C -vddio V -temp T` runs, for one configuration at one point:

| bench | analysis | figure |
|---|---|---|
| modes | operating point per configuration and OUT level, pad through 10 kohm to VDDIO/2 | the drive-mode code of each configuration drives or floats as described |
| iv | DC sweep of PAD from -VDDIO to 2 VDDIO in 100 points, driver in high-Z, low and high | [GND_clamp], [POWER_clamp], [Pulldown], [Pullup] |
| ac | AC at 17 biases from 0 to VDDIO, 1 to 100 MHz, driver off | C_comp with the pad parked at VDDIO, and C(V) |
| charge | transient 0.2 V step about VDDIO, driver off | C_comp check |
| vt | transient fast OUT edge, 50 ohm to GND and to VDDIO, both edges | four V-T waveforms, [Ramp] |

It prints a report for a person and then each figure as a `name = value` line. The checks and their bounds are the rows of signoff/gpiov2.toml:

| row | bound |
|---|---|
| C_comp against the charge of a transient step at the same bias | within 5% |
| start and end levels of the four V-T waveforms against the I-V tables and the fixture | 2% of the swing, or 10 mV below a 0.5 V swing |
| clamp and driver tables summed against the transistor sweep at -VDDIO, 0, VDDIO, 2 VDDIO | 5% or 1 uA |
| dV and dt of each 20 to 80% edge against ngspice .meas | 1% |
| drive-mode codes confirmed by the DC bench | all |

Each row has a planted fault in tests/faults/ that signoff applies to a copy and that must fail it. doc/method.rst gives the definitions, and doc/design_review.rst the review of the plan.

## Netlist

The kit netlist is used with one stand-in, listed in kit/substitutions.tcl and printed in every report: the gate-grounded esd_nfet_g5v0d10v5 of W=5.4 um and L=0.6 um in sky130_fd_io__signal_5_sym_hv_local_5term has no model bin, so it is replaced by an nfet_g5v0d10v5 of the same geometry. The prepared netlist is build/netlist/sky130_fd_io__top_gpiov2.sp, and signoff simulates the same file. It is the kit's schematic netlist without the pad's metal, so the capacitances are lower than a layout extraction would give.

## Runs and cache

Work is split into chunks of one pad, corner, configuration and bench with at most 24 points. A pool of workers (`-jobs N`, by default one per core) runs one ngspice process each, in a folder of its own under build/runs/. The cache key is the SHA-256 of the deck, with every included file outside the kit replaced by the hash of its content, and of the ngspice version line. An entry is renamed into place only after its log has been checked, so a failed or interrupted run leaves none. osib counts the cost of a chunk list (model loads, resets, DC points and transient steps) before it runs it.

## Layout

| folder | holds |
|---|---|
| bin/ | the osib entry script |
| lib/osib/ | the Tcl package |
| decks/ | SPICE deck templates |
| pads/, kit/ | pad descriptions, kit corners and netlist stand-ins |
| signoff/ | the signoff configuration and the pending list |
| tests/ | tcltest files, tests/cases/ our own inputs, tests/fixtures/ files from elsewhere, tests/faults/ the planted patches |
| doc/ | design notes and the design review |

build/ and gen/ are not committed.
