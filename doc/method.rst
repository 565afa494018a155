Measurement method
==================

osib characterises a pad in ngspice from the kit's layout extracted with
capacitance, or from the kit's schematic netlist where a command is given
``-netlist schematic``. A pad description names the pins, rails and
configurations. For each bench osib
fills a deck template, runs it in a session that loads the models once, and
reads the figures back from the log and from wrdata files. ``osib ibis``
runs the benches of every configuration of a pad together and writes the
IBIS file, and ``osib bench`` runs those of one configuration.

The figures below come from these runs with ngspice 45, at
tt_tt_025C_1v80_3v30 (VDDIO 3.3 V, VCCD 1.8 V, 25 °C) where a run has one
column:

* run A: ``bin/osib bench gpiov2`` (strong) in the work tree
* run D: ``bin/osib ibis gpiov2`` in the work tree, every configuration,
  with strong's DC, AC and charge runs taken from run A's cache entries,
  and the input thresholds from ``bin/osib bench gpiov2 -mode input`` once
  the threshold bench had become a transient ramp
* run E: ``bin/osib ibis xres4v2`` and ``bin/osib bench xres4v2 -mode
  input`` in the work tree
* run K0: ``bin/osib kit gpiov2 -netlist schematic -jobs 3`` in the work
  tree
* run K1: ``bin/osib kit gpiov2 -jobs 2``, extracted netlist with rshunt,
  in the work tree
* run X1: ``bin/osib ibis gpiov2 -modes strong -jobs 3``, extracted
  netlist with rshunt, in the work tree
* runs X2 and K2: the same two commands once the AC and arc decks had
  taken KLU, each rerunning only those decks
* run XR1: ``bin/osib ibis xres4v2 -jobs 5``, extracted netlist, in the
  work tree
* run S2: ``bin/osib ibis gpiov2 -modes strong -netlist schematic -jobs 2``
  on the prepared schematic with the layout changes, in the work tree
* run S3: ``bin/osib ibis gpiov2 -modes strong -netlist schematic -jobs 3``
  with the typ, min and max columns, in the work tree
* run XR2: ``bin/osib ibis xres4v2 -jobs 1`` with the typ, min and max
  columns, extracted netlist, in the work tree
* run X3: ``bin/osib ibis gpiov2 -modes strong,input -jobs 4`` with the
  typ, min and max columns, extracted netlist, in the work tree at commit
  61241f5 (39 minutes on 4 cores with the machine loaded)
* run M1: the main job, ``bin/osib ibis gpiov2 -jobs 4`` and then
  ``bin/osib ibis xres4v2 -jobs 4``, extracted netlist with the 100 pA
  abstol, in the work tree at commit e608c85, with up to seven probe
  processes of run AB beside it. Its history point ran in a second pass,
  which took every other chunk from the cache.
* run M2: the main job timed from a fresh clone with an empty HOME,
  ``bin/osib ibis gpiov2 && bin/osib ibis xres4v2`` under ``/usr/bin/time
  -v``, one worker per core on all eight cores of this machine, nothing
  else running, with the peer venv made beforehand as .ci/run makes it
* run CI13: ``.ci/run`` on a fresh clone of commit 4a65888, HOME empty,
  on two cores (``taskset -c 0,1``)
* run AB: the abstol probe, ``tclsh8.6 probes/abstol.tcl decks
  build/probe/abstol``, which writes each deck of the sample below once
  with the netlist's abstol line (100 pA) and once without it (ngspice's
  own 1 pA), one V-T wave a deck with ``rusage all`` at its end, and
  ``probes/abstol.tcl variant`` for 10 and 30 pA. Each deck ran alone,
  up to nine at once on this machine, and a run was stopped after 25
  minutes. ``probes/abstol.tcl compare`` prints the figures. Its
  thresholds decks were written before that bench set 1 pA itself, so a
  new ``decks`` run writes them at 1 pA on both sides.
* run STEP: the time step probe, the strong V-T points at typ cut by hand
  from their cache entries of run M1, one wave a deck with ``rusage all``,
  with the pulse train of the fine region added at the stated places and
  spacings, and a reference with breakpoints a tenth as far apart and a
  largest step of 26 ps throughout, three or four decks at once on this
  machine
* run T: the tail probe, ``tclsh8.6 probes/tail.tcl decks build/probe/tail``
  and ``run``, the strong rise into 50 Ω to GND at typ and max and the fall
  into 50 Ω to VDDIO at typ, cut from their cache entries of run M1 with
  the predriver and output gate nodes saved, and variants of them, two at
  a time
* run CL: ``bin/osib ibis gpiov2 -modes strong,opendrain,input -columns
  typ -jobs 4``, extracted netlist, in the work tree while this bench was
  built (fine regions to three 20 to 80% times, breakpoints over the whole
  region, a reference with breakpoints), with up to four probe decks beside
  it. It gave the chunk times of the locate, fine, step-check and history
  runs.
* run K3: ``bin/osib kit gpiov2 -corner ss_ss_100C_1v60_3v00 -jobs 3``,
  extracted netlist, in the work tree
* run M3: the main job, ``bin/osib ibis gpiov2 -jobs 8`` and then
  ``bin/osib ibis xres4v2 -jobs 8``, in the work tree at commit a302ff9,
  with every chunk other than the V-T runs taken from the cache of run M1
* run R: the fine decks of run M3 for the strong rise into 50 Ω to GND at
  max and the open-drain fall into 50 Ω to VDDIO at typ, cut to that
  point with the project's .spiceinit, and run once at the fine run's own
  settings and once with breakpoints a tenth as far apart and a tenth of
  the window's step, to 30 and 110 ns, in build/probe/maxrise and
  build/probe/odfall
* run M4: the main job, ``bin/osib ibis gpiov2 -jobs 6``, at commit
  911c268 in the work tree, on six cores with up to six processes of two
  abandoned CI runs beside it, taking every chunk from the cache of run M3
  but the fine V-T runs and the history point
* run CI17: ``.ci/run`` on a fresh clone of commit 7b9a0cc (fine runs
  with breakpoints over the steep part alone), HOME empty, on two cores
  (``taskset -c 0,1``), with the probes of run R and a main job beside it
  for its last 20 minutes
* run M5: the main job timed from a fresh clone of commit 6961209 with an
  empty HOME and no build/, ``bin/osib ibis gpiov2 && bin/osib ibis
  xres4v2``, one worker per core on six cores (``taskset -c 2-7``), with
  ``.ci/run`` of run CI27 on the other two cores for 40 of its 70 minutes.
  The command made the peer venv itself.
* run CI27: ``.ci/run`` on a fresh clone of commit 6961209, HOME empty, on
  two cores (``taskset -c 0,1``), beside run M5
* run C: the cost probe, hand-written decks from the strong bench's cache
  entries run on both netlists and on variants of the extracted one
* run P: the DC probe, osib's iv decks of gpiov2 strong at the three
  columns (75, 77 and 73 points, three states) run by hand on both
  netlists with one change at a time, with ``rusage`` after each sweep and
  six to eight processes at once on this machine

* run M6: the main job at commit c0edd00, before the reduced netlist, in a
  fresh clone with the peer venv made and both pads extracted by the
  command, ``bin/osib ibis gpiov2 -jobs 6`` and then ``bin/osib ibis xres4v2
  -jobs 6`` on six cores (``taskset -c 2-7``), with probe runs on the other
  two cores
* run M7: the main job with the reduced netlist before its shunts were
  given back, KLU for every transient and the start states, on six cores,
  with every chunk run fresh but for two swing step checks that an
  interrupted start had stored. Its thresholds ran under KLU, and that of
  xres4v2 at ff stopped with "timestep too small"
* run M8: the main job as built here, ``bin/osib ibis gpiov2 -jobs 8`` and
  then ``bin/osib ibis xres4v2 -jobs 8`` on all eight cores with nothing
  else running, in a copy of the work tree with both extractions and the
  peer venv already made, every chunk run fresh. Its configuration ran the
  charge step check at each column, where the bench now runs it at typ
  alone
* run MV: the moves probe, ``tclsh8.6 probes/moves.tcl decks TREE OUT
  VARIANT LABEL...`` on the work trees of runs M6 and M8, each chosen deck
  run once as it ran, with the netlist swapped, without ``noopiter`` or at a
  largest step ten times smaller, and the netlists of single reduction
  steps written by a short script from the procedures of
  lib/osib/reduce.tcl into build/probe, two to four processes at once. One
  deck of run M8, the strong fall into 50 Ω to GND at max, was edited to
  sweep the hold's level from 3.6 V to 2.6 V in a DC analysis before its
  transient and to print the node's distance from that level
* run Q: the charge probe, ``tclsh8.6 probes/charge.tcl decks
  build/probe/charge``, the charge and swing decks of strong at typ with two
  settings of their breakpoints, each also at a step ten times smaller, two
  at a time. Its decks carried ``.option noopiter``, which the bench has
  since dropped, and one deck run both ways gave the same charge to six
  digits
* run SV: the solver probe, ``tclsh8.6 probes/solver.tcl decks
  build/probe/solver`` in the tree of run M8 and ``run build/probe/solver
  6``: one chunk of each kind at each column, the ff open-drain release into
  50 Ω to VDDIO, the history and other-state points, an OUT to PAD arc and
  xres4v2's charge and thresholds, each run under KLU and under Sparse 1.3
  from the same deck and start with ``rusage`` after every analysis, six at
  a time
* runs K4 and K5: ``bin/osib kit gpiov2`` and ``bin/osib kit gpiov2 -corner
  ss_ss_100C_1v60_3v00`` on the netlist of run M8, two jobs each
* run M9: the main job timed from a fresh clone of commit 2a0eaa9 with an
  empty HOME and no build/, ``bin/osib ibis gpiov2 && bin/osib ibis
  xres4v2``, one worker per core on six cores (``taskset -c 2-7``), with run
  CI30 on the other two cores. The command made the peer venv and both
  extractions itself
* run CI30: ``.ci/run`` on a fresh clone of commit 2a0eaa9, HOME empty, on
  two cores (``taskset -c 0,1``), beside run M9
* run M10: the main job from a fresh clone of commit 1561c94 with an empty
  HOME and no build/, ``bin/osib ibis gpiov2 -jobs 6`` and then ``bin/osib
  ibis xres4v2 -jobs 6`` on eight cores, with the unit tests beside it for
  two minutes. Its IBIS files and reports were then written again from its
  cache by the tail fit that ends within 1% of the swing, which ran no
  chunk. ``tclsh8.6 probes/tail_table.tcl gen/ibis/gpiov2.ibs MODEL`` read
  the written tables

Runs A, D and E predate the layout changes of the schematic netlist (see
Netlists). Those changes touch metal shorts of at most 0.148 ohm.

The figures in the rules at the end are worked by hand from the cases
stated there. Where the method follows the reference article "IBIS
Modeling: Why and How to Create Your Own IBIS Model", its section is named.

Pad configurations
------------------

The pad's pins select each configuration. The drive-mode codes follow the
bufif1 strengths per DM value in the kit's behavioural Verilog of
sky130_fd_io__top_gpiov2, and the modes bench confirms each one before use.

=============  ========  ====  ====  =======  ==========  =============
configuration  DM[2:0]   SLOW  OE_N  INP_DIS  Model_type  driven states
=============  ========  ====  ====  =======  ==========  =============
strong         110       0     0     0        3-state     low, high
strong_slow    110       1     0     0        3-state     low, high
opendrain      100       0     0     0        Open_drain  low
input          001       0     1     0        Input       none
=============  ========  ====  ====  =======  ==========  =============

In the high-Z state OE_N is driven high and the other pins keep their
configuration levels. The low and high states drive OUT to 0 and 1.

sky130_fd_io__top_xres4v2 has one configuration, input (Model_type Input).
INP_SEL_H is low, so PAD feeds XRES_H_N through the input buffer and the RC
filter, and FILT_IN_H is held low. DISABLE_PULLUP_H is high, which turns off
the pull-up PMOS, and PULLUP_H, the far end of that pull-up, is left open.
The pull-up has no path to PAD inside the cell, so it loads the pad only
where an integrator ties PULLUP_H to PAD. ENABLE_H, ENABLE_VDDIO and
EN_VDDIO_SIG_H are held high. EN_VDDIO_SIG_H high runs the input stage from
VDDIO. Low, it moves the stage onto VCCHIB and lowers both trip points, so
the file describes the VDDIO input stage.

The pins that only hold the pad in its operating state are set in all
benches:

* at 1: ENABLE_H, HLD_H_N, ENABLE_VDDA_H, ENABLE_VDDIO
* at 0: HLD_OVR, IB_MODE_SEL, VTRIP_SEL, ANALOG_EN, ANALOG_POL, ANALOG_SEL,
  ENABLE_INP_H, ENABLE_VSWITCH_H
* left open: AMUXBUS_A, AMUXBUS_B, IN, IN_H, PAD_A_ESD_0_H, PAD_A_ESD_1_H,
  PAD_A_NOESD_H, TIE_HI_ESD, TIE_LO_ESD

Rails
-----

======  ================================  ===================
rail    ports                             value at tt
======  ================================  ===================
vddio   VDDIO, VDDIO_Q, VDDA, VSWITCH     3.3 V (or ``-vddio``)
vccd    VCCD, VCCHIB                      1.8 V
ground  VSSIO, VSSIO_Q, VSSD, VSSA        0 V
======  ================================  ===================

A control pin at 1 sits at the rail of its domain and at 0 sits at 0 V.
ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VSWITCH_H and HLD_H_N are in
the VDDIO domain. The other control pins, ENABLE_VDDIO among them, are in the
VCCD domain.

The models are the tt section of sky130.lib.spice. The netlist is the kit's
sky130_fd_io.spice with one stand-in. The gate-grounded esd_nfet_g5v0d10v5
of W=5.4 µm and L=0.6 µm (instance XI1 of
sky130_fd_io__signal_5_sym_hv_local_5term) has no model bin, and ngspice
stops on it. It is replaced by an nfet_g5v0d10v5 of the same geometry in the
prepared netlist (build/netlist/), and the report lists the substitution.
Netlists
--------

The kit's schematic netlist has no capacitors, and its transistors carry no
drain and source areas, so it holds neither wiring nor junction
capacitance. Its driver-off PAD capacitance is 0.606 pF, where the kit's
Liberty lists 1.117 pF, and its OUT to PAD and PAD to IN arcs run 11 to 67%
fast of the kit's tables, with a median of 23.4% on the 12 main figures
(run K0). Every published view therefore comes from
the kit's layout, extracted with capacitance.

``signoff extract`` runs Magic on the kit's layout and matches the result
against a schematic. It writes build/extracted/CELL.spice only where they
match, and the kit's own schematic does not match. osib writes a prepared
schematic (build/netlist/CELL.prepared.sp) from the kit's netlist with the
changes of kit/layout.tcl, each with its reason:

=============================================  ======  =======
change                                         gpiov2  xres4v2
=============================================  ======  =======
RI8 stub moved off the ring to a floating net  2       4
esd_nfet_g5v0d10v5 W 5.4 to 5.57 um            shared  shared
metal2 option straps at their drawn size       72      78
metal1 shorts and stubs at their drawn size    115     148
=============================================  ======  =======

A change by instance path clones every shared cell on the path, so that it
reaches that placement alone. Every changed resistor is a metal short of at
most 0.148 ohm before and after (tests/netlist.test, netlist-14), and
tests/netlist.test also checks that the prepared schematic differs from the
kit's at the listed changes and nowhere else. The gpiov2 paths were listed
from the differences that signoff extract reported, six at a time, until
the match passed. The xres4v2 paths were listed by pairing each schematic
device with its layout device by wiring. Floating option stubs on one net
are told apart by size alone, so a listed xres4v2 stub need not be the one
drawn at that place. The simulated schematic netlist (build/netlist/CELL.sp)
is the prepared one with the stand-ins.

The extraction is capacitance only, because Magic 8.3's resistance
extraction stops with signal 11 in extresist on this layout. It is flat and
keeps the schematic's port order, which osib checks against the pad
description. The gpiov2 extraction holds 11,237 capacitors and 885 nets. The
stand-in of kit/substitutions.tcl replaces every device of the model whose
W or L lies outside every bin of that model in the kit's model file. The
gate-grounded esd_nfet_g5v0d10v5 of W=5.57 um has no bin (the bins start at
W=17.495 um) and runs as an nfet_g5v0d10v5 of the same size. The rule
matches by model and size, because the flat netlist has no instance names
of the schematic. The count replaced must equal the count that the
schematic's hierarchy places (2 in gpiov2, 4 in xres4v2), and each device
replaced is listed by its extracted name in the file's header. The options
of kit/extracted.tcl close the file, so signoff's runs of it get them too.

The layout changes moved one figure of the schematic netlist past its
bound. On the prepared schematic, xres4v2's C_comp at VDDIO (0.2233 pF)
sits 5.40% under the charge of the 0.2 V step about VDDIO (0.2360 pF),
because its C(V) dips at VDDIO (0.215 to 0.279 pF over the swing). It was
4.69% on the kit's own schematic (run E). The extracted netlist gives
1.0790 against 1.0788 pF (run XR1), so xres4v2 is judged on the extracted
netlist in CI. The 5.40% comes from ``signoff run signoff/xres4v2.toml``
with the schematic netlist, in the work tree.

Reduced netlist
^^^^^^^^^^^^^^^

The extraction carries every finger of a multi-finger transistor as an
instance of its own, 1,799 transistors in gpiov2 against the schematic's
1,009 with m, each with five internal nodes (drain and source behind their
resistances, and the body, dbody and sbody nodes of BSIM4 with rbodymod=1).
osib therefore writes the extracted netlist reduced by exact steps, after
the stand-ins (lib/osib/reduce.tcl), and lists each step's count in the
file's header:

* The metal and local interconnect resistors of kit/extracted.tcl (at most
  about 0.3 Ω) are shorted and their nets merged, except between two
  ports. The merged net takes the port's name, else a schematic name before
  one of Magic's ``net_`` names, then the least in string order.
* Capacitors between the same two nets are summed, and one with both ends
  on one net is dropped. Rail capacitors stay on their rails and no
  coupling capacitor is grounded, because moving them moved the full-swing
  charge by 0.44 to 0.67%.
* Transistors of one model on the same four nets with equal parameters
  become one instance with the sum of their m. An instance with drain and
  source swapped joins the group with its ad, as, pd and ps swapped too.
  This runs after the shorts, so that devices made parallel by a short
  merge as well.
* Each net gets back the shunts of the nodes that it lost, as one resistor
  of rshunt over their count: one for each net merged into it, and for
  each transistor merged away one on its drain, one on its source and
  three on its body.

============================  ==============  ==============
count                         gpiov2          xres4v2
============================  ==============  ==============
transistors                   1,799 to 1,144  262 to 117
of them drain and source      344             72
swapped
metal resistors shorted       209 of 224      254 of 272
kept between two ports        3               0
capacitors                    11,237 to       2,029 to 1,349
                              9,845
nets given shunts back        255 (3,484      70 (979 nodes)
                              nodes)
============================  ==============  ==============

The last step is what makes the reduction exact, and run M7 showed the
need for it. ngspice's rshunt of 1e12 Ω from every node to ground sets the
level of a node that only leakage holds, such as the stack node between
two off transistors, because the leakage there is below a picoampere.
Merging fingers by m drops the shunts of their internal nodes. In the AC
bench's operating point at ss and 100 °C the stack node between two pfet
pairs of the output control (xctl_q0_xi210_net29) sat at 1.416 V on the
unreduced netlist and at 1.810 V on the reduced one without the shunts,
and the open-drain fall into 500 Ω to VDDIO moved by 0.29% of its 20 to
80% time at 20% (typ) and by 0.33% at 80% (min). The old decks of run M6
gave the same moves on that netlist alone (run MV), so neither KLU nor the
start state made them. On those two pfet pairs alone at ss and 100 °C,
net29 sits at 1.378 V as fingers, at 1.766 V merged and at 1.378 V merged
with the shunts given back, and at 2.974 V in all three without rshunt
(tests/reduce.test, reduce-shunt-2). With the shunts given back, the
largest node move in that operating point is 0.4 mV, and the two
open-drain figures move by less than 0.01% (run M8). The merge of
instances by m is exact for currents, which tests/reduce.test (reduce-3)
shows on two groups at three biases within 1e-8 of the larger terminal
current.

Solver
^^^^^^

Every transient and AC run of the extracted netlist is solved with KLU
(``.option klu``). The DC sweeps stay on Sparse 1.3, because under KLU they
slowed and moved the high-Z currents by up to 10 nA, and so does the
thresholds ramp, which runs at 1 pA and under KLU stopped with "timestep
too small" in the RC filter of xres4v2 at ff in run M7. ``noopiter`` is no
longer set: on the reduced netlist plain Newton converges at most
transient operating points under KLU, and where it fails ngspice goes on
to gmin stepping as before. Run SV ran one chunk of each kind at each
column under both solvers from the same deck and start. The counts are
ngspice's own (``rusage``), the seconds its analysis time with six
processes at once, and the move is the largest of any figure of the run
(crossings as a share of the 20 to 80% time, levels of the swing,
capacitances and trip points of themselves):

===============================  ============  ============  ==========  ============
run (column)                     iterations    time points   seconds     largest move
                                 KLU / Sparse  KLU / Sparse  KLU / Sp.
===============================  ============  ============  ==========  ============
V-T locate, 4 waves (typ)        2,571/2,544   717/717       44/119      0.0001%
V-T locate, 4 waves (min)        2,640/2,640   718/718       58/106      0.0001%
V-T locate, 4 waves (max)        2,745/2,888   738/750       75/165      1.16% (1)
V-T fine, strong fall_gnd (typ)  2,306/2,306   881/881       44/86       0.0000%
V-T fine (min)                   2,459/2,459   879/879       43/87       0.0001%
V-T fine (max)                   2,455/2,455   814/814       48/96       0.0000%
V-T step check (typ)             7,511/7,511   2,785/2,785   129/290     0.0000%
V-T step check (min)             6,959/6,960   2,539/2,539   118/272     0.0001%
V-T step check (max)             6,589/6,589   2,466/2,466   116/268     0.0000%
open-drain release into 50 Ω     2,854/2,854   933/933       49/126      0.0000%
to VDDIO (max)
history point (typ)              4,097/4,097   1,444/1,444   74/149      0.0001%
other-state point (typ)          2,445/2,445   892/892       40/95       0.0000%
charge (typ)                     1,944/1,944   957/957       30/88       0.0006%
charge (min)                     1,986/1,986   957/957       27/80       0.0003%
charge (max)                     1,930/1,929   957/957       35/94       0.0003%
charge step check (typ)          18,785/18,785 9,376/9,376   341/685     0.0004%
charge step check (min)          18,821/18,821 9,376/9,376   332/702     0.0004%
charge step check (max)          18,772/18,771 9,376/9,376   348/702     0.0006%
swing (typ)                      4,246/4,246   1,631/1,631   74/172      0.0000%
swing (min)                      4,423/4,423   1,631/1,631   74/176      0.0000%
swing (max)                      4,115/4,115   1,631/1,631   81/176      0.0000%
swing step check (typ)           35,982/35,982 16,064/16,064 593/1,509   0.0000%
swing step check (min)           36,126/36,126 16,064/16,064 600/1,549   0.0000%
swing step check (max)           35,750/35,750 16,064/16,064 593/1,508   0.0000%
OUT to PAD arc, 0.01 ns, 0.01 pF 1,808/1,808   540/540       24/75       0.0000%
thresholds (typ)                 4,078/3,685   1,116/1,098   60/133      0.031%
thresholds (min)                 3,235/3,457   1,051/1,076   51/131      0.056%
thresholds (max)                 4,243/3,601   1,107/1,071   67/143      0.051%
xres4v2 thresholds (max)         3,337/3,720   1,093/1,104   4/5         0.086%
===============================  ============  ============  ==========  ============

(1) the fall into 50 Ω to VDDIO in the coarse locate run, whose step is
the window over 100 and which only places the fine region; its fine run
agrees within 0.0001%.

Where both take the same iterations and points, KLU is 2 to 3.3 times
faster and every figure agrees within 0.0006%. The thresholds ramps take
other steps under the two solvers, and their trip points move by up to
2 mV (0.086% of VDDIO), within the 7 mV between their samples. The
thresholds deck that run SV ran under KLU on xres4v2 at ff ended, where
that of run M7, before the shunts were given back, had stopped.

The extracted netlist costs several times the schematic one. We measured
each analysis on both, and each candidate change on the extracted one
against the unchanged file (run C, decks taken from the strong bench's
cache entries, up to eight processes at once on this 8-core machine, so the
times carry about 10% of noise):

==========================  ==========  ==============  ===============  ===============
analysis                    schematic   extracted       with rshunt      rshunt and KLU
==========================  ==========  ==============  ===============  ===============
load                        9 to 12 s   9 to 15 s       18 s             18 s
operating point, PAD 0 V    0.9 s       211 s (1)       6.1 s            3.3 s
AC, 11 points               1.2 s       7.9 s           7.3 s            1.9 s (2)
DC sweep, 100 points        77 s        235 s           238 s            338 s
OUT to PAD, 14.46 pF        28 s        357 s           115 s            39 s (3)
V-T fall into 50 Ω to       26 s        1499 s          425 s (4)        did not finish
VDDIO
peak memory                 0.65 GB     1.10 GB         1.06 GB          1.07 GB
==========================  ==========  ==============  ===============  ===============

Newton iterations tell the same story without the noise: the operating
point took 54 on the schematic and 3,778 on the unchanged extracted netlist
(45 with rshunt), the 100-point DC sweep 5,891 and 4,850 (21,648 under KLU),
and the OUT to PAD transient 1,985 over 560 time points on the schematic
against 5,510 over 537 on the extracted netlist (1,879 with rshunt).

(1) gmin and source stepping fail, and ngspice falls back to a transient
operating point, which also lands in another state (37 µA out of PAD
instead of 0.30 nA). (2) with ``noopiter``. (3) with the supply capacitors
grounded and the parallel ones merged, as Sparse took 100 s on that file.
(4) on that same file.

* ``.option rshunt=1e12`` in the netlist: adopted. The operating point
  converges, and no figure of the fixed sample (C_comp, the four V-T ramps,
  the two OUT to PAD delays) moves by more than 0.22% (tolerance 0.5%). The
  high-Z PAD current at 0 V is 303.27 pA with and without it, the shunt
  currents returning through the rails, and over the whole sweep it moves by
  at most 15 pA. The hand bound, 885 nets times 3.3 V over 1e12 Ω, is
  2.92 nA (tests/netlist.test, netlist-20, works the same bound on a small
  divider circuit).
* KLU with ``noopiter``: adopted in the AC and arc decks of the extracted
  netlist, not in the netlist file. The arcs agree with Sparse within
  0.0002% (runs K1 and K2) and C_comp within 0.17%. Under KLU plain Newton
  failed at every operating point, the DC sweep slowed down and moved by up
  to 10 nA, and the V-T fall into VDDIO never finished, so at the time the
  V-T, DC and charge decks stayed on Sparse 1.3. On the schematic netlist
  the same two options put the AC bench into another operating point
  (C_comp 0.6375 against 0.6061 pF, 7% off the charge), so the schematic
  decks stay on Sparse throughout. Once the 100 pA abstol was in the
  netlist and the netlist was reduced, every transient of the extracted
  netlist moved to KLU and ``noopiter`` was dropped (see "Solver" below).
* Supply capacitors grounded (3,168 moved, 62 between two supplies
  dropped) and parallel capacitors merged (11,175 to 8,740): not adopted.
  Grounding is exact only while every rail is an ideal source and no figure
  reads a rail current, and the Liberty's internal power will read them. It
  saved 10 to 16%, about the noise of the machine. Merging saved nothing
  measurable.
* ``itl2=200`` and ``itl4=50`` changed nothing, and ``method=gear`` was
  slower and moved the delays.

Current tolerance
~~~~~~~~~~~~~~~~~

The extracted netlist also ends with ``.option abstol=1e-10``, so Newton's
current test is 100 pA instead of ngspice's 1 pA. At 1 pA the weak nodes of
the layout (predriver stack nodes that an edge leaves beyond the rails,
body nodes of the 5 V devices, some 150 floating metal nets of about 1 aF)
keep Newton from converging while the pad sits high into a fixture to
VDDIO. Every fall into 50 Ω to VDDIO of strong and strong_slow at typ and
min, and of strong_slow at max, then fails dynamic gmin, true gmin and
source stepping and starts from a transient operating point, which osib now
refuses, and the opendrain waves at typ did not end in 25 minutes. The iv
bench, which reads high-Z currents of some 100 pA, and the thresholds bench,
whose trip points moved by up to 8.3 mV at 100 pA (below), set 1 pA in
their control script at every point. Run AB ran each V-T wave alone at both tolerances,
with up to fourteen processes on six cores, so the seconds carry the load
and the Newton iterations are the figure to compare:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - wave
     - typ, 1 pA / 100 pA
     - min, 1 pA / 100 pA
     - max, 1 pA / 100 pA
   * - strong rise into 50 Ω to GND
     - 1,799 / 1,793
     - 1,998 / 1,690
     - 2,368 / 2,366
   * - strong rise into 50 Ω to VDDIO
     - 1,994 / 1,835
     - 2,212 / 2,204
     - 2,458 / 2,440
   * - strong fall into 50 Ω to GND
     - 2,570 / 1,909
     - 1,886 / 1,885
     - 7,580 / 2,194
   * - strong fall into 50 Ω to VDDIO
     - 19,122, transient start (1005 s) / 1,993 (103 s)
     - 8,546, transient start / 1,922
     - 13,933 (1310 s) / 2,277 (105 s)
   * - strong_slow rise into 50 Ω to VDDIO
     - 9,694 (520 s) / 1,830 (109 s)
     - 2,005 / 1,998
     - unfinished / 2,415
   * - strong_slow fall into 50 Ω to VDDIO
     - 17,109, transient start (1242 s) / 1,971 (119 s)
     - 10,571, transient start / 1,952
     - 8,301, transient start / 2,473
   * - opendrain release into 50 Ω to VDDIO
     - unfinished / 4,316 (216 s)
     - unfinished / 2,288
     - unfinished / 16,312 (876 s)
   * - opendrain release into 500 Ω to VDDIO
     - unfinished / 1,905
     - 2,396 / 2,195
     - unfinished / 9,327 (563 s)
   * - opendrain pull-down into 50 Ω to VDDIO
     - unfinished / 1,986
     - 2,161 / 1,982
     - 9,334 (482 s) / 3,014
   * - opendrain pull-down into 500 Ω to VDDIO
     - unfinished / 1,997
     - 2,015 / 1,976
     - unfinished / 2,720

The other strong_slow waves and the driver-off charge and swing runs cost
the same at both tolerances within 10%, except the charge run about VDDIO,
which did not end in 25 minutes at 1 pA at typ and took 6,080 against 3,619
iterations at max. The ff release of the opendrain model into 50 Ω to
VDDIO is still the costliest wave at 100 pA (876 s). A tolerance of 10 pA
was tried on three waves and not adopted: the strong fall into VDDIO at typ
still started from a transient operating point (10,340 iterations), and the
opendrain pull-down at max took 5,850 iterations against 3,014.

The figures were compared from the same start, the converged operating
point at both tolerances, which every wave has except the falls into VDDIO
that start from a transient at 1 pA. For those the strong fall at typ was
compared through the pre-roll deck of the history point, whose operating
point has the pad low and converges at 1 pA too. We state the tolerance
once: a figure may move by 0.1% of itself, a level by 0.1% of the swing.
The largest moves per kind, over every column:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure (run AB, 1 pA against 100 pA)
     - largest move
   * - C_comp by AC, three columns
     - 0.0000%
   * - charge of the 0.2 V step (min and max)
     - 0.020% (max)
   * - charge of the full swing, rise and fall
     - 0.0020% (max)
   * - V-T start and end levels, every wave that ended at both tolerances
     - 0.0014% of the swing
   * - dV of each 20 to 80% edge
     - 0.0014%
   * - dt of each 20 to 80% edge, typ and min columns
     - 0.040% (strong rise into 50 Ω to GND, min)
   * - dt of the pre-roll fall into 50 Ω to VDDIO, typ
     - 0.0028% (its 20% point 0.0002%)
   * - OUT to PAD delays and transitions, two points, three columns
     - 0.024% (cell_fall, max)
   * - input trip points of gpiov2, three columns
     - 0.45% (rising at typ, 1.8519 against 1.8602 V), 0.16% (falling at
       min), so the thresholds bench runs at 1 pA, which costs no more
       (3,269 against 2,843 iterations at typ, 3,197 against 4,439 at min)
   * - dt of each 20 to 80% edge, max column
     - 0.40% (opendrain pull-down into 50 Ω to VDDIO), 0.14% (strong fall into 50 Ω to VDDIO), 0.10% (strong fall into 50 Ω to GND)

Three dt figures of the max column (ff, -40 °C) move by more than the
stated 0.1%, and they stand on the pending list by name. The bench's own
step weighs more there. At a step ten times smaller the opendrain
pull-down's dt is 47.3138 ns at 100 pA and 47.3148 ns at 1 pA (0.002%
apart, 87,912 iterations and 6,300 s of analysis at 1 pA, run without the
25 minute stop), against 47.76 ns and 47.57 ns at the bench's step. The
two tolerances agree once the edge is resolved, and the move at the
bench's step is that step's error, which is the subject of its own pending
row (the V-T step inside the edge).

The pre-roll start moves the strong fall into 50 Ω to VDDIO at typ by -86,
-107 and -116 ps at its 20, 50 and 80% points and its 20 to 80% time by
-30 ps (run M1, the history point). That is the pad's history effect, and it
is reported, never written.

The fast V-T edges into 50 Ω (rise to VDDIO and fall to GND, about 0.3 ns)
move by 1 to 2.7% between file variants that are exact rewrites, because
the V-T bench's largest step (the window over 500, 260 ps) is coarse for
them. With a 10 ps step the variants agree within 0.03%, and their 20 to
80% times sit 3 to 4% below the bench's. That error is listed on the pending
list.

Sessions
--------

A chunk is one pad, corner, configuration and bench with at most 24 points.
Each chunk is one deck and one ngspice session (``ngspice -b``) in a worker
folder, and the models and the netlist load once per chunk. Each run folder
gets the project's ``.spiceinit`` (``ngbehavior=hsa``, which the kit's models
expect, with ``ng_nomodcheck``, ``norefvalue`` and ``num_threads=1``), the
same settings that signoff simulates with. Chunks start longest first by
their estimated cost, on one worker per core unless ``-jobs`` sets the
count. ``osib ibis`` puts the chunks of every configuration into one list,
so the workers stay busy across configurations, and a deck that two
configurations share (the modes deck) runs once. Each finished chunk prints
a line on stderr with its time, the chunks left and their estimated
core-seconds.

The control script runs each point in this order:

1. ``alterparam`` of each parameter that differs from the previous point
2. ``reset``, only if a parameter changed
3. ``option temp`` at the point's temperature
4. the bench's own options (the iv and thresholds benches set ``abstol``
   to 1 pA)
5. ``alter`` of the control sources and of the sources in the bench body
6. the analysis
7. ``option`` with no argument, which lists the tolerances that the
   analysis ran with
8. the point's ``wrdata``, ``meas`` and ``echo`` lines

``reset`` reloads the deck and discards an earlier ``option temp``, every
other ``option`` of the control script and all earlier alters, and nothing
may be set ahead of it. A ``.option`` line in the deck or in an included
file survives it. We issue ``reset`` only where a parameter
changes, because one reset costs about 25 s on the gpiov2 netlist, while
``option temp`` and ``alter`` take effect without it (shown with ngspice 45
on a resistor with tc1). The temperature is set at each point because
ngspice defaults to 27 °C and the tt corner is at 25 °C. The deck header
also sets ``.temp`` to the same value, so that nothing is evaluated at the
default when the deck is read. The bench
points carry no parameters today. A bench deck therefore holds no ``reset``,
and a different VDDIO is a different deck.

A session log is void if it has an error line, "timestep too small", a
singular matrix, no convergence, a missing model bin, a ``.meas`` out of
interval or a missing vector. It must show one "Doing analysis at TEMP" line
per point, at the temperature of that point, and one option listing per
point whose abstol is the point's own: the netlist's (100 pA on the
extracted netlist, ngspice's 1 pA on the schematic one), or 1 pA where the
bench sets it. Figures are printed as ``osib_NAME = value`` lines, and an
``osib_`` line that does not parse voids the run.

Every analysis starts from a converged DC operating point, which is the
steady state that an IBIS table and a Liberty arc assume. When gmin and
source stepping both fail, ngspice starts the analysis from the end of a
transient run instead ("Transient op started"), which need not be a DC
solution, so a log with that note is void and the run stops with its deck
named. ngspice writes these notes to stderr and the analysis lines to
stdout, so the log does not tell which point a note belongs to. The status
of a run (how often gmin or source stepping started, the abstol of each
point) is read from its log, on a cache hit from the stored log, and the
IBIS report lists it for every run.

The cost of a chunk list is counted before it runs, at the rates of the
chunk's netlist, in core-seconds for ngspice 45 on one thread at tt, with
factors per netlist at the other processes. Every transient point counts
one operating point besides its steps:

==========================  =========  =========  ===============  ===============
unit                        schematic  extracted  extracted at ss  extracted at ff
==========================  =========  =========  ===============  ===============
model and netlist load      14         18         1                1
reset after alterparam      25         none yet
operating point             0.9        6          1                3.4
DC sweep point              0.15       0.4        1                4
AC frequency point (KLU)    0.11       0.25       1                2.3
thresholds ramp step        0.03       0.078      1                1
charge step (KLU)           0.047      0.035      1                1
swing step (KLU)            0.057      0.059      1                1
step check's step (KLU)     0.046      0.05       1                1
V-T transient step (KLU)    0.03       0.025      1                1
arc transient step (KLU)    0.03       0.041      1                1
==========================  =========  =========  ===============  ===============

The schematic rates come from the chunk times that run D printed, with five
ngspice processes at once on this 8-core machine, and its factors (8 on an
operating point, 5 on an AC point, 4.7 on a DC point, 1.1 on a transient
step and 1.3 on a V-T step at ff, 1.5 on a DC point at ss) from run S3's
modes and AC chunks and run P's sweeps. Its charge and swing rates come
from one run of each with their breakpoints. The extracted rates and
factors come from the chunk times of the main job on the reduced netlist
(runs M7 on six cores and M8 on eight), each the highest at tt with the
load and the other units at these rates taken off (probes/rates.tcl). At ff
the operating points took 3.4 times, the DC sweeps 4 times and the AC
sweeps 2.3 times their tt rate, while a transient step cost no more than
at tt once its operating point is counted. The full swing costs about
three times a 0.2 V step per counted step, and a step check's run about
twice either, so each has a rate. Over the chunks of gpiov2 in run M8 the
estimate lies between 0.66 and 2.1 times the time taken (the ff locate
runs the most), and 1.09 times in all. xres4v2 has rates of its own (load
6 s, operating point 3 s, DC point 0.03 s, AC point 0.04 s, thresholds step
0.005 s, charge step 0.0055 s, swing step 0.0066 s, step check's step
0.0033 s), from its chunks in runs M7 and M8. A V-T run counts two steps
for each step of a largest step over its span, a locate run four (its edges
hold ngspice's step under the largest, 657 to 809 Newton iterations in run
STEP against 1,835 at 500 steps), and each breakpoint of a fine region six
(4.4 accepted points an interval, 2.5 iterations each). A charge or swing
run counts two steps for each breakpoint and two for each largest step
over its window. The arc rate is still that of the unreduced netlist. No
extracted bench issues a ``reset`` yet, so that rate is not measured, and a
chunk that would need it is refused. A chunk holds at most 1800 estimated
core-seconds, so that no chunk outlasts CI on one core, and a point over
that alone is refused.

The CI sample comes to an estimate of 3,592 core-s in 50 chunks against a
budget of 2 cores for 50 minutes (tests/session.test, session-5), with its
fine regions placed on the edges that run M1 found and the locate runs at
twice the window that the main job took. Before this netlist and solver it
was 5,937. strong_slow at typ on top would take it to 4,538, which fits
(session-5b). CI leaves it out, because the 2,408 core-s left are the room
that replay and scale need (design review R36). The history and
other-state points are written only where a file holds all three columns,
so CI, which writes typ alone, has neither. Run CI30 took 28 min 45 s on
two cores beside run M9: install 32 s, unit tests 217 s, netlists 79 s,
gpiov2's signoff 1,266 s (its benches 1,225 s) and xres4v2's 131 s, where
run CI29 took 2,752 s with 2,286 s for gpiov2.

Main job
~~~~~~~~

Run M2 wrote both files from a fresh clone in 38 min 47 s of wall time on
8 cores, with 16,142 s of user and 164 s of system CPU time, both
extractions included. Its 76 ngspice sessions of gpiov2 (64 chunks and 6
V-T retries at twice the window) took 16,684 core-s by their own clocks:
the V-T runs 31% (5,234 s), the swing and charge runs 30% (2,585 and
2,461 s), the DC sweeps 14%, the retries 7.5%, the AC sweeps 7%, and the
thresholds, modes and history runs the rest. xres4v2 took 391 core-s. The
goal of 20 minutes on 8 cores is not met. At 16,684 core-s a perfect split
over 8 cores is already 35 minutes, and the retries run only after the
last first-pass chunk. The charge and swing runs of the four gpiov2
configurations hold the pad in high-Z states whose C_comp agrees to four
digits at typ and within 0.7% at min, and they are the largest share that
a change of method could remove.

The fine V-T runs came after run M2. In run M3 the V-T runs of gpiov2 (36
located waves and 9 located again at twice the window, 9 fine chunks, 9 step checks
and the history point) took 11,135 s of user CPU time in 33 min 5 s on 8
cores, with every other chunk from the cache, against the 5,234 core-s of
the V-T runs of M2.

Run M5 timed the main job again from a fresh clone, with the fine V-T runs.
It took 70 min 9 s of wall time on 6 cores, with 23,166 s of user and 248
s of system CPU time, the making of the peer venv and both extractions
included. gpiov2 ended after 68 minutes, with 63 first-pass chunks and 46
V-T chunks (the locate retries at twice the window, the fine runs, the
step checks and the history point), and xres4v2 took 2 minutes. Every
model and column was kept. At 23,166 core-s a perfect split over 8 cores
is 48 minutes.

Run M6 timed the same main job once more, as the start of the reduced
netlist's work, and run M8 the main job on the reduced netlist with KLU,
the start states and the charge step checks. The core-seconds are the
chunks' own clocks:

====================  ======  ======  ==========================================
kind of chunk         M6      M8      what changed
====================  ======  ======  ==========================================
modes                 529     299     reduced netlist
iv                    2,480   1,645   reduced netlist (Sparse 1.3 in both)
ac                    1,212   921     reduced netlist (KLU in both)
charge                2,673   574     reduced, KLU, breakpoints on the ramp
swing                 3,375   1,045   reduced, KLU, breakpoints on the ramps
charge step check     none    901     new, at each column in M8
swing step check      none    1,837   new, at each column in M8
thresholds            693     490     reduced netlist (Sparse 1.3 in both)
V-T locate            2,308   517     reduced, KLU
V-T locate again      789     206     reduced, KLU
V-T fine              7,959   2,216   reduced, KLU
V-T step check        3,992   1,075   reduced, KLU
history point         214     79      reduced, KLU
other-state point     none    57      new
xres4v2, all          217     419     step checks at each column in M8
all                   26,441  12,281
====================  ======  ======  ==========================================

Run M6 took 77 min 41 s of wall time on six cores, with 24,946 s of user
and 261 s of system CPU time, the peer venv and both extractions included.
Run M8 took 28 min 40 s on eight cores, with 11,994 s of user and 177 s of
system CPU time, with the extractions and the venv already made. The bench
now runs the charge step check at typ alone, which leaves out some 1,970
of M8's core-s. Run M9 timed the main job as built from a fresh clone on six cores, beside
run CI30 on the other two: 32 min 27 s of wall time, with 10,134 s of user
and 160 s of system CPU time, the peer venv and both extractions included,
against run M5's 70 min 9 s and 23,414 s on the same cores. Its chunks
took 10,179 core-s. The goal of both files in 20 minutes on 8 cores is not
met. The rounds wait on each other: the V-T locate runs need the trip
points and I-V tables of their column, the fine runs the located edges,
and in run M8 the first round ended after the swing step checks of about
600 s each, while the later rounds left cores idle at their ends.

Figures before and after the reduced netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure of the main job (and so of the CI sample, whose models and
columns it holds) was compared between runs M6 and M8, each read again
from its own cache by ``tclsh8.6 probes/compare.tcl dump`` and
``compare``: 2,502 figures of 15 models and columns. The bounds are 0.1%
of the 20 to 80% time for a crossing, 0.1% of the swing for a level and
0.5% for a capacitance:

=======================  ==============================  ===========================================
figure                   largest move                    reason where past the bound
=======================  ==============================  ===========================================
V-T crossings at 20,     -0.52% (t80) and +0.15% (t20)   start state: M6's operating point sat on
50 and 80%               of the strong and strong_slow   the unstable equilibrium between the
                         fall into 50 Ω to GND at max    trigger's states (its state node at
                                                         2.93 V, IN low), which no history
                                                         leaves, and M8 starts in the stable
                                                         low state
                         0.096% elsewhere
V-T start and end        0.0007% of the swing
levels
I-V currents             2e-8 of each table's largest,
                         15 pA on 1.08 nA in high-Z
0.2 V step charge        0.030%
full-swing charges       +1.81% (xres4v2 max, rising),   step: M6's decks on the reduced netlist
                         -0.58% (gpiov2 min, rising)     give M6's values within 0.004%, and M8's
                                                         lie within 0.058% of a run at a step ten
                                                         times smaller
C_comp                   +0.68% (gpiov2 strong and       the AC operating point exactly at VDDIO
                         strong_slow at ss), -1.36%      (C_comp above): each step of the
                         (xres4v2 at ss)                 reduction alone moves it, while the 15
                                                         biases inside the rails move by less
                                                         than 0.001%
                         0.35% elsewhere
trip points              0.22% of VDDIO (gpiov2 typ      step: the ramp samples PAD at most
                         rising, 7.3 mV), 0.12%          7.3 mV apart, and the trip point moves
                         (xres4v2 max falling)           within that as the time points move
=======================  ==============================  ===========================================

At max, 46 mV under the rising trip point, the DC sweep of the hold's level
(run MV) shows three equilibria of the state node: a stable one about 2 mV
under VDDIO, an unstable one at 2.93 V and the stable low one. M6's
operating point had the node at 2.934 V. The unreduced netlist with the
old deck lands there, the reduced one with the old deck lands in the high
state, and M8 holds the low state. The same waves in M8's decks started in
the high state read 0.52 ps later at 80%.

The kit comparison samples were written again on the netlist of run M8
(runs K4 and K5). Their figures moved by at most 14 ps (the ss OUT to PAD
cell_fall at 15.63 pF, 0.41% of its transition) and 0.5 ps (the tt PAD to
IN fall transition at 0.01 pF, 0.5%). The arcs run at a step of their
window over 500 with no fine region, and both points, run again at a step
ten times smaller on the old and on the reduced netlist, agree between the
two netlists within 0.01 ps (run MV). At that step the ss cell_fall reads
7.6283 ns, against 7.6546 ns before and 7.6689 ns after, and the tt fall
transition 0.0992 ns, against 0.0956 and 0.0961 ns, so the arcs' own step
error is 0.3 to 3.6% and is what moved them. The medians moved from 5.35 to
5.31% (tt, main), from 10.14 to 10.40% (tt, light) and from 4.49 to 4.51%
(ss, main), and stayed at 2.92% (ss, light). The arcs' time step stands on
the pending list with these figures.

DC sweeps
~~~~~~~~~

In the kit's HSPICE mode (``ngbehavior=hsa``, which the models need when
they are read) ngspice runs a whole operating point, from the junction
guess through gmin and source stepping, at every point of a ``.dc`` sweep.
The iv deck therefore sets ``ngbehavior=a`` after the netlist is read and
sources an empty script, which makes ngspice read the mode again. Each
point then starts from the one before and steps only where Newton fails.
No other bench changes mode. Run P, the three states of strong at each
column (Newton iterations, with the seconds of analysis):

========  ==========================  ==========================  ==========
column    schematic, before/after     extracted, before/after     per point
========  ==========================  ==========================  ==========
typ (tt)  13,070 / 1,991 (158/30)     23,770 / 2,123 (1123/130)   58 to 8.8
min (ss)  13,606 / 2,578 (221/38)     57,421 / 2,973 (3387/201)   59 to 11.2
max (ff)  120,329 / 7,515 (1931/111)  121,670 / 9,440 (6670/605)  549 to 34
========  ==========================  ==========================  ==========

The per-point figures are the schematic netlist's. The old 100-point sweep
from -3.3 to 6.6 V took 18,825 iterations (63 a point). Every current of
every state agrees with the sweep from scratch within 0.1% or 10 pA,
whichever is larger, at tt and ss on both netlists, at ff on the
schematic one, and at ff on the extracted one by the probe's own
comparison. The closest is 0.87 of that bound, at 4.95 V driving high at
ff on the schematic netlist, which is the Newton tolerance of two converged
solutions. The extracted sweep from scratch at ff took 1 h 51 min.
Most points now take 3 to 6 iterations. The rest sits at the first point,
near the input buffer's trip points (1.95 to 2.4 V) and, at ff, at the
first three points (-3.6 to -3.3 V), which still step their gmin and take
80% of that sweep. Tried and not adopted:

* KLU on the extracted netlist cut the sweep to 41 s, but moved 21 high-Z
  currents below 1 nA by more than 0.1% or 10 pA (up to 0.3 nA, 17%).
* ``.option noopiter`` on the extracted netlist saved 5 to 13% and cost the
  schematic netlist 11% at ss.
* a downward sweep took 12 to 19% fewer iterations at tt and 20% more at
  ff, and was not equal at two points at ff
* ``.option itl2`` of 200 and 400 at ff took 10,114 and 15,904 iterations
  against 7,515, and ``itl1``, ``gminsteps``, ``srcsteps`` and ``.nodeset``
  saved nothing
* two sweeps from 0 V joined at a grid point took 2,930 iterations at tt

Cache
-----

The cache key is the SHA-256 of the deck text followed by the ``.spiceinit``
text and the ngspice version line (ngspice-45). In the deck text each
``.include``, ``.inc`` or ``.lib`` line that names a file outside the kit is
replaced by the SHA-256 of that file's content, taken the same way, which
covers nested includes as well. A copy of the project in another folder
therefore finds the same entries. Files under the kit root (``PDK_ROOT``, by
default /opt/pdk) stay named by their path, so a change inside the installed
kit needs a clean cache. The prepared netlist lives in build/ and is hashed.

An entry (build/cache/KEY/) holds the deck, the log and the wrdata files. It
is written under a temporary name after the log check passes and then
renamed. An interrupted or failed run leaves no entry. Measurement code is
not part of the key. A change in a check or a report reuses the simulations,
and the planted faults, which patch measurement code only, run from the
cache.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - bench
     - analysis
     - measures
   * - modes
     - ``op`` for each configuration at OUT 0 and OUT 1, PAD through 10 kΩ
       to VDDIO/2
     - PAD voltage
   * - iv
     - ``dc`` of a source on PAD from VDDIO - 2·VDDIO(max) to 2·VDDIO(max)
       on the step of the shared axis (below), in the high-Z, low and high
       states
     - current into PAD
   * - ac
     - ``ac dec 5`` from 1 MHz to 100 MHz, 1 V AC on PAD, driver off, at 17
       biases from 0 to VDDIO
     - real and imaginary PAD current
   * - charge
     - ``tran`` of 30 ns with a 20 ps step, PAD moved from VDDIO - 0.1 V to
       VDDIO + 0.1 V in 1 ns, driver off
     - PAD voltage and current
   * - swing
     - ``tran`` of 60 ns with a 50 ps step, PAD moved from 0 to VDDIO in
       1 ns at 1 ns and back in 1 ns at 30 ns, driver off
     - PAD voltage and current
   * - vt
     - ``tran`` over the V-T window, OUT edge from 0 to VCCD in 100 ps at
       1 ns, into a fixture that depends on the Model_type (below)
     - PAD waveform, ``.meas`` of its 20% and 80% points
   * - thresholds
     - ``tran`` of a triangle on PAD, 0 to VDDIO in 400 µs and back, driver
       off (Input models only)
     - PAD voltage and the input buffer's output

Every configuration runs modes, iv, ac, charge and swing at each column
(see IBIS columns). A 3-state model adds vt
into 50 Ω to GND and to VDDIO, an Open_drain model vt into 50 Ω and 500 Ω
to VDDIO, and an Input model thresholds. The iv states are high-Z, low and
high for 3-state, high-Z and low for Open_drain, and high-Z alone for
Input.

Currents are positive into the pin, as IBIS counts them. ngspice gives
i(Vsweep) flowing out of the pad, and osib negates it, real and imaginary
parts alike (article section "[C_comp]").

Drive modes
~~~~~~~~~~~

Each configuration is set up and OUT is driven to 0 and to 1, with PAD pulled
through 10 kΩ to 1.65 V. PAD below 10% of VDDIO reads low, above 90% reads
high, and within 5% of VDDIO/2 reads float. ``osib bench`` stops if the
configuration that it runs does not read as expected.

=============  ========  ========  ===========
configuration  OUT 0     OUT 1     expected
=============  ========  ========  ===========
strong         0.002 V   3.295 V   low, high
strong_slow    0.002 V   3.295 V   low, high
opendrain      0.002 V   1.650 V   low, float
input          1.650 V   1.650 V   float, float
=============  ========  ========  ===========

xres4v2 has no driver, so its one configuration is set up once and must
read float. In run E it sits at 1.650 V.

Clamps and drivers
~~~~~~~~~~~~~~~~~~

The three columns of an IBIS I-V table share one voltage axis, from
-VDDIO(max) to 2·VDDIO(max), where VDDIO(max) is the highest VDDIO of the
columns (see IBIS columns). [Pullup] and [POWER_clamp] are written against
VDDIO minus the pad voltage, with each column's own VDDIO, so a column's
row at axis value u sits at pad voltage VDDIO(column) - u. Each column
therefore sweeps PAD from VDDIO(column) - 2·VDDIO(max) to 2·VDDIO(max), and
the step must divide the span 3·VDDIO(max) and every column's offset
VDDIO(max) - VDDIO(column). We take the smallest whole-mV step that does so
in at most 100 rows (Design review, R14):

=======  ======================  =======  ====  ===========================
nominal  VDDIO typ, min, max     step     rows  sweeps (points)
=======  ======================  =======  ====  ===========================
1.8 V    1.80, 1.65, 1.95 V      75 mV    79    81, 83, 79
3.3 V    3.30, 3.00, 3.60 V      150 mV   73    75, 77, 73
5.0 V    5.00, 4.50, 5.50 V      250 mV   67    69, 71, 67
=======  ======================  =======  ====  ===========================

A set of columns whose offsets no such step divides is refused. Every
written row of every column is read at a swept point of its own column and
never interpolated, and the run stops if the sweep ran any other voltage
than the one asked. ``osib bench`` and ``osib ibis -columns typ`` have one
column, whose axis runs from -VDDIO to 2·VDDIO (100 rows at 3.3 V). The
sweep uses the same points in all states (article sections "[Power_Clamp]
and [GND_Clamp]" and "[Pulldown] and [Pullup]").

* The high-Z pad current is split by range at VDDIO. [GND_clamp] holds it
  for PAD up to VDDIO and zero above, and [POWER_clamp] holds it above
  VDDIO and zero below. An IBIS simulator adds both tables in all states,
  and this split adds back to the sweep at each point.
* [Pulldown] is the low-state current less both clamps, and [Pullup] is the
  high-state current less both clamps, point by point. Because the clamps
  split the high-Z current exactly, this is the state's current less the
  high-Z current at the same pad voltage.

The summed tables of each column are checked against that column's sweep at
-VDDIO, 0, VDDIO and 2·VDDIO of the column in the high-Z, low and high
states. Each point must agree within 5% or 1 µA, whichever is larger. The
check point that comes closest to the bound sets the reported figure. All
points agree to rounding (worst 1.9e-10 of the bound over the three columns
of run S3), as they must, because the split is exact by construction. The
check is there to catch a table counted twice. The currents at the four
voltages in run A (typ, 100-point axis):

=======  ===========  ===========  ===========  ==========
state    -3.3 V       0 V          3.3 V        6.6 V
=======  ===========  ===========  ===========  ==========
high-Z   -3.29 A      -0.31 nA     0.65 nA      1.83 A
low      -3.37 A      -0.27 nA     76.3 mA      1.92 A
high     -3.33 A      -36.6 mA     0.62 nA      1.86 A
=======  ===========  ===========  ===========  ==========

C_comp
~~~~~~

C_comp is Im(I) / (2π f V_ac) with the current into the pad and V_ac = 1 V
(article section "[C_comp]"). It is taken at each frequency where Im(I) is at
least 10 times the magnitude of Re(I), and averaged over those frequencies.
The spread is the difference between the largest and the smallest value over
the mean. The pad is parked at VDDIO with the driver off.

The AC capacitance of this pad depends on its bias, and the bench reports it
at 17 biases:

=======  ========  ======
bias     C         spread
=======  ========  ======
0 V      0.496 pF  0.13%
0.41 V   0.503 pF  1.11%
0.62 V   0.527 pF  7.95%
0.83 V   0.554 pF  2.38%
1.24 V   0.561 pF  0.11%
1.44 V   0.628 pF  0.31%
1.65 V   0.606 pF  0.20%
1.86 V   0.601 pF  0.17%
2.48 V   0.605 pF  0.15%
3.30 V   0.606 pF  0.16%
=======  ========  ======

The value moves from 0.50 pF at 0 V to 0.61 pF at VDDIO. It peaks at
0.63 pF at 1.44 V, near the switching point of the enabled input buffer, and
stays between 0.60 and 0.62 pF from 1.65 V up. Between about 0.4 and 0.9 V it
also moves with frequency (a spread of 8% at 0.62 V), so the admittance there
is not a plain capacitance. At VDDIO the spread is 0.16%, and a charge step
about the same bias gives the AC value back. We therefore take C_comp with
the pad at VDDIO and only report the other biases (mean over the swing
0.58 pF).

Three transient charges with the driver off check C_comp at each column:

* a 0.2 V step about VDDIO (3.2 V to 3.4 V at 3.3 V) in 1 ns, held for
  29 ns
* a full swing from 0 to VDDIO in 1 ns, held for 29 ns, which is the
  charge that a rising edge moves
* the swing back from VDDIO to 0 in the same way, the falling edge

Each capacitance is the integral of the pad current, less the DC current
taken as linear in the pad voltage between the two levels, over the step.
C_comp must agree with each within 5%. Each run holds its step on the ramps
of PAD as a V-T fine run holds it on the edge: a PWL source on a node of
its own has a corner every 20 ps (the 1 ns ramp over 50) from the start of
each ramp to 2 ns beyond its end, each corner a breakpoint, and outside
those regions the largest step is the window over 300. Before, the largest
step was the window over 1,500 (charge) and 1,200 (swing) throughout, and
the swing's charges moved by 1.4% with trtol at 1. The first configuration
at typ runs its charge and swing once more with the corners and the
largest step ten times closer, and all three charges must lie within 0.5%
of that run (the charge step rows of the signoff configurations). In run
M8 they lay within 0.025% (0.2 V step), 0.020% (rising swing) and 0.043%
(falling swing) at each column of gpiov2, and within 0.058% on xres4v2.
Run Q chose the setting: with corners every 50 ps to 1 ns past each ramp
and the window over 150 outside, the falling swing lay 0.75% from its
finer run, and with the setting above within 0.04%. The mean of the small-signal C(V)
over the swing is reported and not written. Worked by hand on a C(V) of
1 pF (1 - 0.1 V) over a 3.3 V swing, the charge gives 0.835 pF each way
(tests/measure.test, measure-38).

=====================  ==========  ==========  ==========  =========  =========  =========
figure                 strong typ  strong min  strong max  xres typ   xres min   xres max
=====================  ==========  ==========  ==========  =========  =========  =========
run                    S3          S3          S3          XR2        XR2        XR2
netlist                schematic   schematic   schematic   extracted  extracted  extracted
C_comp at VDDIO        0.6061 pF   0.6500 pF   0.5978 pF   1.0790 pF  1.1287 pF  1.0369 pF
0.2 V step             0.5960 pF   0.5956 pF   0.6044 pF   1.0788 pF  1.1247 pF  1.0376 pF
swing, rising          0.6193 pF   0.6072 pF   0.6198 pF   1.0560 pF  1.0920 pF  0.9966 pF
swing, falling         0.6027 pF   0.6049 pF   0.6232 pF   1.0502 pF  1.0919 pF  1.0169 pF
worst difference       2.12%       9.13%       4.08%       2.74%      3.37%      4.04%
mean C(V), 0 to VDDIO  0.5776 pF   0.5750 pF   0.5846 pF   1.0388 pF  1.0783 pF  1.0002 pF
=====================  ==========  ==========  ==========  =========  =========  =========

On the extracted netlist, which the published files come from, every
column passes (run X3):

=====================  ==========  ==========  ==========  =========  =========  =========
figure                 strong typ  strong min  strong max  input typ  input min  input max
=====================  ==========  ==========  ==========  =========  =========  =========
C_comp at VDDIO        2.0297 pF   2.1020 pF   1.9785 pF   2.0297 pF  2.1163 pF  1.9785 pF
0.2 V step             2.0278 pF   2.0833 pF   1.9796 pF   2.0278 pF  2.0832 pF  1.9796 pF
swing, rising          1.9804 pF   2.0425 pF   1.9360 pF   1.9804 pF  2.0427 pF  1.9362 pF
swing, falling         1.9759 pF   2.0288 pF   1.9459 pF   1.9757 pF  2.0293 pF  1.9460 pF
worst difference       2.72%       3.61%       2.19%       2.73%      4.29%      2.19%
mean C(V), 0 to VDDIO  1.9493 pF   1.9960 pF   1.9296 pF   1.9494 pF  1.9965 pF  1.9296 pF
=====================  ==========  ==========  ==========  =========  =========  =========

So the written C_comp of strong is 2.0297 pF typ, 1.9785 pF least (the ff
column) and 2.1020 pF greatest (the ss column), which IBIS writes under
min and max as its least and greatest values. The driver-off state of
input (OE_N high, DM 001) differs from strong's at ss by 0.7%.

The AC value exactly at a rail is ill-conditioned. Between the unreduced
and the reduced netlist, at ss, the value at each of the 15 biases between
the rails moved by less than 0.001%, while the value at VDDIO moved by
+0.68% for strong (2.1020 to 2.1162 pF) and by -1.36% for xres4v2 (1.1287
to 1.1133 pF), and the value at 0 V by -0.41% and -1.91% (run MV). Each
step of the reduction alone moves it: on gpiov2 at ss the metal shorts
alone gave 2.1137 pF, the merged transistors alone 2.1124 pF, and with
their shunts 2.1085 pF. We have not found the device. Before, the four
configurations of gpiov2 at ss gave two values 0.7% apart (2.1020 and
2.1163 pF), and now they give 2.1162 to 2.1163 pF. The written C_comp is the
value at VDDIO, so it carries this uncertainty of about 1.4%, inside its
5% check against the charges.

The min column of strong on the schematic netlist misses all three checks.
Its AC capacitance is 0.608 pF at 2.81 V and 0.650 pF exactly at VDDIO
(3.00 V at ss and 100 °C), while every charge lies between 0.596 and
0.607 pF. At every column the value at exactly VDDIO departs from the
bias one step below it: by -1.5% at tt, -4.1% at ff and +6.9% at ss. We
have not traced which device gives this. A min or max column that misses
any of its checks is left out of the file, NA in every table of that model
and out of C_comp's least and greatest, and [Notes] and the report say why.
This column is left out and stands on the pending list with its measured
errors. The other columns pass, the mean C(V) lies
4 to 6% under the full-swing charge, and the xres4v2 pad, whose AC value
dips at VDDIO in the older schematic run E, agrees with its swing within
2.2 to 4.0% on the extracted netlist.

Input thresholds
~~~~~~~~~~~~~~~~

An Input model carries Vinl and Vinh. PAD is ramped from 0 to VDDIO in
400 µs (8.25 mV/µs at 3.3 V), held for 2 µs and ramped back, with the
driver off, and the output of the input buffer is observed: IN against
VCCD/2 for gpiov2, XRES_H_N against VDDIO/2 for xres4v2. The rising trip
point is the PAD voltage at which the output crosses its level on the way
up, and the falling trip point the one on the way down, each interpolated
between samples. Exactly one crossing is allowed on each side. The ramp
runs at each column, and Vinh is the highest rising trip point and Vinl
the lowest falling trip point over the columns, so that every corner
switches inside them. The table below is the typ column of the older runs
D and E. In run XR2 (extracted, three columns) the xres4v2 trip points are:

=======  ==============  ===============
column   rising          falling
=======  ==============  ===============
typ      1.8287 V        1.3451 V
min      1.6866 V        1.2590 V
max      1.9421 V        1.4144 V
=======  ==============  ===============

so the file's Vinh is 1.9421 V (the ff column) and Vinl 1.2590 V (the ss
column).

==========  ==============  ===============  ==========  =============
pad         Vinh (rising)   Vinl (falling)   hysteresis  widest sample
==========  ==============  ===============  ==========  =============
gpiov2      1.9151 V        1.3131 V         602 mV      6.6 mV
xres4v2     1.8478 V        1.3900 V         458 mV      6.6 mV
==========  ==============  ===============  ==========  =============

The ramp replaces the DC sweeps that were planned first. An upward DC sweep
of PAD in ngspice loses the low state of both pads' input stages, so the
upward and downward sweeps both gave the falling trip point (1.31 V for
gpiov2 and 1.39 V for xres4v2 in run D and run E before the change), and
the hysteresis vanished. A DC sweep started from a ``.nodeset`` of the low
state stays low and trips near 1.85 V on xres4v2, as the ramp does. On
gpiov2 the ramp gives the same rising trip within 1 mV at 82.5 and
8.3 mV/µs. On xres4v2 the RC filter between the buffer and XRES_H_N lags
by about 12 mV at 82.5 mV/µs and about 1 mV at 8.25 mV/µs, which is why the
ramp is this slow. The ramp also costs less than the sweeps (63 s against
308 s for gpiov2).

Start state
~~~~~~~~~~~

The input buffer of both pads is a Schmitt trigger, enabled in every
configuration, and it holds a state. With PAD inside its hysteresis both
states are stable, and the DC operating point of a transient can land in
either, or on the unstable equilibrium between them, by the netlist's
order and the solver. Every transient therefore starts in the state that
the pad's history leaves (lib/osib/start.tcl). PAD came to its start
level from the opposite state of the bench, and the trigger switched on
the way only if PAD crossed the trip point on that side: the rising one
coming from low, the falling one coming from high. Before a rising V-T
edge the driver sat low, reached from high, and before a falling edge it
sat high, reached from low. A level within 1% of VDDIO of a rail lies
beyond both trip points and needs none. The trip points are those of the
thresholds run of the Input configuration at the same column, which the
first round of the bench runs for every configuration, and the start level
of a V-T wave is the one that the I-V tables and the fixture give. The
swing, thresholds and kit comparison runs start with PAD at 0 V (low), and
the charge run at VDDIO less 0.1 V, above the rising trip point (high).

The state is held on the trigger's own state node, the output of its first
stage, which is low while the buffer reads PAD high
(xipath_q0_xi106_xbuf_q0_in_b in the gpiov2 extraction, xipath_q0.xi106.xbuf_q0.in_b
in its schematic, and xgpio_inbuf_q0_pad_inv in xres4v2). A current of
1 S times the node's distance from its level holds it at that state's
rail through the operating point and fades to nothing over 10 ps after
zero. A ``.ic`` would hold it the same way, but a level in a ``.ic`` line
cannot change between the points of one session. Holding IN or IN_H would
leave the trigger's state untouched (design review R38). A node that the
netlist lacks would become a new node of its own and hold nothing, so osib
checks that the node sits on an element of the pad's subcircuit, and not on
a port, before any deck is written. A forced node reads its forced value at
zero whatever follows, so IN and IN_H (XRES_H_N on xres4v2) are read at 0.9
of the time to the input edge (0.9 ns) and must lie within 10% of a rail of
the level that the state gives, or the run is refused as a wrong
temperature is. tests/fixtures/ngspice/vt_state_flips.log.txt is a run
whose held state cannot hold (IN low with PAD at VDDIO), where IN reads
1.797 V at 0.9 ns, and tests/start.test shows it refused.

The starts of the main job (run M8), with the distance from the trip point
that decided each state in parentheses:

===============  ======================  ======================  ======================
wave             typ                     min                     max
===============  ======================  ======================  ======================
rise_gnd         0 V, low                0 V, low                0 V, low
rise_vdd         0.715 V, low (558 mV)   0.931 V, low (266 mV)   0.565 V, low (772 mV)
fall_gnd         1.433 V, low (426 mV,   1.047 V, low (694 mV)   1.912 V, low (46 mV,
                 inside)                                         inside)
fall_vdd         VDDIO, high             VDDIO, high             VDDIO, high
rise_vdd_500     0.070 V, low            0.091 V, low            0.055 V, low
                 (1,203 mV)              (1,106 mV)              (1,281 mV)
===============  ======================  ======================  ======================

The waves of strong and strong_slow are the same, the open-drain
rise_vdd starts as strong's does and rise_vdd_500 is the open-drain wave
into 500 Ω. The trip points at typ, min and max are
1.859 and 1.273 V, 1.741 and 1.197 V, and 1.959 and 1.337 V. Only fall_gnd
at typ and max starts inside the hysteresis. The hold sets the node to its
rail, and where the operating point of the free circuit has the node off
its rail the node relaxes after zero. At max, 46 mV under the rising trip
point, the stable state of the node lies some 2 mV under VDDIO (a DC sweep
of the hold's level from 3.6 V down, run MV), and the node moves by 0.9 mV
before the edge.

The other state, reported and not written: the strong fall into 50 Ω to
GND at typ started with IN high moves its crossings by 0.00, 0.26 and 1.44
ps at 20, 50 and 80%, or 0.001, 0.093 and 0.518% of its 20 to 80% time
(run M8). At max the same run moves the 80% crossing by 0.52 ps (0.22%).

V-T waveforms
~~~~~~~~~~~~~

Each edge is taken into two fixtures (article section "[Rising Waveform]
and [Falling Waveform]"). OUT moves from 0 to VCCD in 100 ps, starting at
1 ns.

==========  ============================  ==========================
Model_type  fixtures                      waveforms
==========  ============================  ==========================
3-state     50 Ω to 0 V, 50 Ω to VDDIO    rise_gnd, rise_vdd,
                                          fall_gnd, fall_vdd
Open_drain  50 Ω and 500 Ω to VDDIO       rise_vdd, rise_vdd_500,
                                          fall_vdd, fall_vdd_500
==========  ============================  ==========================

An open-drain driver into a fixture to GND holds PAD at 0 V in both states,
so that pair has no edge (design review, row R4). Both of its pairs use a
fixture to VDDIO. The second fixture of 500 Ω takes the pulldown down to
0.07 V, deep into its triode region, where the 50 Ω pair stays above
0.72 V, and 500 Ω is also the pull-up of the Open_drain model's timing
load.

The window of a point is the 100 ps input edge, plus the 1 ns edge delay,
plus the seed delay, plus five seed settling constants. The seeds are stated
per configuration in the pad description, size the run only and never reach
a figure.

============  ===========  ========  ========
seed          delay        settle    window
============  ===========  ========  ========
strong        4 ns         25 ns     130.1 ns
strong_slow   8 ns         50 ns     259.1 ns
opendrain     4 ns         50 ns     255.1 ns
============  ===========  ========  ========

A point is complete when its edge crosses 20, 50 and 80% of the swing
between its first and last samples, and the last fifth of the window stays
within 1% of that swing of the last sample (osib::bench::vt_complete and
osib::measure::settled). Both levels are the edge's own, never a rail,
because an edge that ends against its fixture (the strong fall into 50 Ω to
VDDIO ends at 0.71 V) never comes near one. A point that is not complete is
run once more with twice the window, and a second miss stops the command
with the deck named. The kit comparison's arcs drive capacitors only, so
their edges settle to the rails, and osib::kitcompare::edge_problem judges
them there. With SLOW at 1 both edges into 50 Ω take some 40 ns
from 20 to 80%, and the open-drain pulldown into 50 Ω to VDDIO stalls near
2.4 V for about 10 ns and then falls with a time constant of some 40 ns.
Both needed the retry with a 25 ns settling seed, which is why theirs is
50 ns.

Time step
^^^^^^^^^

Each wave is run twice. The locate run takes a largest step of its window
over 100 and finds the edge. It is also the run that the window test above
judges, and a short wave is located again at twice its window. The fine
run, which is written, takes a largest step of the window over 500 and a
fine region placed on the edge that the locate run found. The region runs
from the input edge at 1 ns to the 80% crossing plus two 20 to 80% times.
Breakpoints hold the step from the input edge through the 80% crossing,
and on over the steep part: a pulse train on a node of its own, whose
corners lie a steepest 20 to 80% time over 8 apart, never further apart
than the window's step, and at most 400 to a region, so that a slow edge
with a steep foot (strong with SLOW at 1, some 100 ns) stays under the
chunk cap. The steepest time is 60% of the swing over
the greatest slope between two samples of the located edge, and the steep
part ends one steepest time after the edge last moves at a quarter of
that slope. ngspice cuts its first step after a breakpoint to a tenth of
the interval and then doubles it, so the step stays under about half the
spacing. The spacing divides
the 100 ps input ramp, or is a whole count of it, because a corner 39 fs
from the end of the ramp stopped ngspice with "timestep too small". The
20% and 80% crossings of the fine run must lie inside its region, or it
runs once more with the region on the edge that it found, as a counted
retry, and a second miss stops the command with the deck named. The
history point takes the region of its wave one window later.

The region starts at the input edge because the predriver's own edges come
before the pad moves, and the breakpoints run through the 80% crossing
because a slow edge can hold a fast event. The open-drain pulldown into
50 Ω to VDDIO drops to 2.4 V, stalls there until about 26 ns and then
lets go. With breakpoints over the first drop alone its release came a
nanosecond late at the window's step of 1 ns, and its 20 to 80% time read
80.22 ns against 77.24 ns in a run ten times finer (+3.86%, run R). In run STEP, breakpoints from 2 ns on left the strong
rise into 50 Ω to VDDIO 5.4 ps late against a run that was fine
throughout, 1.15% of its swing, while a region from the input edge put it
within 0.07%. The steepest slope sets the spacing, because the foot of the
strong rise into 50 Ω to GND is twice as steep as its 20 to 80% mean, and
the open-drain pulldown into 50 Ω to VDDIO drops fast to 2.4 V and then
takes some 40 ns.

Each fine run is a chunk of its own, so that the waves of a configuration
run side by side. The fastest edge of each configuration at each column
runs a third time for the step check: from 0 s to one 20 to 80% time after
the located edge has settled within 1% of its end level, with a largest step of a tenth of the
largest step that the fine run takes in its region (the spacing over 20)
and no train. Its 20 and 80% crossings of the written wave's own levels
give the ramp error, and its samples against the written table give the
waveform error. Both must stay within 0.5%, of dt and of the swing, and a
min or max column that misses is left out of the file. signoff/gpiov2.toml
bounds both at typ for strong and opendrain.

Run STEP cut the strong points at typ from their cache entries of run M1
and added the pulse train by hand. Each figure is set against a run with
breakpoints a tenth as far apart and a largest step of 26 ps throughout.
These decks ran without the project's .spiceinit (ngbehavior=hsa), and
the one without a region gave the cached wave of run M1 again within
36 µV:

=========================================  =======  ==========  ==========
rise_vdd (dt 0.300 ns)                     Newton   dt          samples
=========================================  =======  ==========  ==========
window over 500, no region (before)        1,835    +3.07%      4.05%
region from 2 ns, 40 ps breakpoints        1,963    -0.002%     1.15%
region from the input edge, 25 ps          3,046    +0.042%     0.071%
locate run, window over 100                697      +3.07%      4.05%
=========================================  =======  ==========  ==========

=========================================  =======  ==========  ==========
rise_gnd (dt 2.151 ns)                     Newton   dt          samples
=========================================  =======  ==========  ==========
window over 500, no region (before)        1,792    +0.79%      1.77%
region from 2.5 ns, 217 ps breakpoints     1,638    +0.33%      0.46%
region from the input edge, 100 ps         2,499    +0.016%     0.145%
locate run, window over 100                657      +5.14%      2.47%
=========================================  =======  ==========  ==========

The step check runs on the fastest edge alone, which is not always the
hardest. Run R set three slower [Ramp] edges of run M3 against runs with
breakpoints a tenth as far apart over the same span and a tenth of the
window's step, from the fine decks of run M3 with the project's
.spiceinit:

================================  ==========  =========  ==========  =========
edge                              before, dt  samples    M3, dt      samples
================================  ==========  =========  ==========  =========
strong max rise_gnd (to 30 ns)    -6.93%      1.68%      +0.086%     0.26%
opendrain typ fall_vdd (110 ns)   +0.55%      0.56%      +3.86%      1.71%
  with breakpoints through 80%                           -0.043%     0.10%
strong typ fall_vdd (run STEP)    -0.005%     0.47%
================================  ==========  =========  ==========  =========

Before is the bench without a fine region (run M1). The strong max rise
reads 6.79 ns where the bench before read 6.31 ns, because its 80% point
lies in the slow tail below, where a few millivolts move the crossing by
a nanosecond. The open-drain fall led to the breakpoints through the 80%
crossing, and the strong fall into 50 Ω to VDDIO, which had no
breakpoints in run M3, now takes them no further apart than the window's
step. Run M4 is the main job with that rule.

Slow drive tail
^^^^^^^^^^^^^^^

The strong driver ends its rising edge into 50 Ω to GND in a slow tail
that the pad's own predriver makes. Run T (``probes/tail.tcl``) saved the
nodes of the chain from OUT to PAD on the extracted netlist. The level
shifter has settled by 3.06 ns and drvhi_h by 3.38 ns. A self-timed assist
in the pull-up predriver (nbias_out) lets go of the gate of 26 of the 46
enabled pull-up legs (pu_h_n[3]) at 6.57 ns, while that gate is still at
0.851 V and PAD at 78.0% of its swing. Two 0.42/4 µm fingers then finish
the gate alone, and PAD follows it:

============  ==========  ================  ==========
run           tau, PAD    tau, pu_h_n[3]    fit
============  ==========  ================  ==========
typ           30.71 ns    31.03 ns          61-111 ns
typ, 520 ns   30.50 ns    30.69 ns          64-135 ns
max           17.95 ns    18.27 ns          46-86 ns
schematic     20.27 ns    20.07 ns          43-87 ns
============  ==========  ================  ==========

At max the assist lets go at 4.82 ns with PAD at 70.1%, so its 80% point
falls into the tail and its 20 to 80% time is 6.31 ns against 2.17 ns at
typ. The tail is the circuit's, not the bench's. A 1 ns input edge moves
the waveform by 0.514 ns and within 0.28% of the swing, an edge 20 ns
later moves it by 20 ns and within 0.01 mV, a 520 ns window gives the same first
130 ns, a ten times smaller step over 0 to 40 ns keeps the time constants,
and the two slow fingers made four times stronger cut the time constant to 8.3 ns. The
pull-down has the same kind of assist (pbias_out on pd_h[4]), but on the
extracted layout it holds on until PAD has fallen to 98.8%, so the fall
into 50 Ω to VDDIO ends with less than 1.2% of its swing left.

[Ramp] stays as the IBIS 3.2 specification defines it, between 20 and 80%
of each waveform's own swing. The IBIS file's notes give the tail's time
constant of each column and say so where the max column's rising [Ramp]
is slower than typ's, because a tool that ranks the columns by [Ramp]
would take the fast-strong corner for the slowest. The report gives the
tail of every wave, a three-point fit from its 90% crossing to where it
comes within 1% of its swing of its end level. The fit stops there because
a window of many time constants ends in a drift of the end level, which a
span out to the window's end would read as the tail. A wave that is already
within 1% at its 90% crossing, or runs straight over the span, gives no
figure, and the note says so for that column. tests/measure.test works the
time constant of the typ rise by hand from the committed waveform of run T.

The file's notes give these tails of the rising waveform into 50 Ω to GND
in run M10. The table fit is a second method on the written table alone:
the logarithm of the slope between successive rows, fitted over the same
span.

===========  ======  =========  ==========  ==============  ===========
model        column  90%        within 1%   notes           table fit
===========  ======  =========  ==========  ==============  ===========
strong       typ     26.02 ns   77.21 ns    32.5 ns         33.30 ns
strong       min     12.64 ns   77.21 ns    51.0 ns         46.60 ns
strong       max     24.27 ns   62.12 ns    18.5 ns         18.42 ns
strong_slow  typ     112.99 ns  178.57 ns   30.3 ns         30.29 ns
strong_slow  min     194.68 ns  303.97 ns   51.9 ns         52.18 ns
strong_slow  max     65.38 ns   105.03 ns   17.6 ns         17.60 ns
===========  ======  =========  ==========  ==============  ===========

The two agree within 2.5% but for strong at min (9%), which does not
follow one exponential. It reaches 90% of its swing at 12.6 ns and then
creeps on by the last 10% over the rest of its 130 ns window, and the table
holds only 13 rows of that span, so the two fits weigh it differently. The
90% and 1% times here are those of the table's rows.

Settling and the written table
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The window test takes the last fifth of the window, so a tail of 31 ns in
a 130 ns window passes once it moves by less than 1% of the swing over the
last 26 ns. The last sample is therefore not the level of the tail's end,
and in run T the typ rise sits 5 mV (0.35% of its swing) under the level
that a 520 ns window reaches. The written table keeps the first and last
samples as its first and last rows, and osib refuses a table that does
not. The level check below holds those rows against the level that the I-V
tables and the fixture give, within 2% of the swing or 10 mV. The rows
between are placed where the voltage moves, so a tail takes few of the
100 rows that IBIS 3.2 allows.

The start and end levels of each waveform are checked against the levels
that the I-V tables and the fixture predict. The predicted level is the pad
voltage at which the table current of the state equals the fixture current,
and the tables must meet the fixture at a single voltage of the sweep. The
bound is 2% of the swing, or 10 mV where the swing is below 0.5 V. This
follows the level check of the article, which compares the low and high
levels of the waveform pairs.

=========  ========  ==========  ========  ==========  ========
waveform   start     tables      end       tables      bound
=========  ========  ==========  ========  ==========  ========
rise_gnd   0.0000 V  0.0000 V    1.5182 V  1.5188 V    30.4 mV
rise_vdd   0.7269 V  0.7279 V    3.3000 V  3.3000 V    51.4 mV
fall_gnd   1.5189 V  1.5188 V    0.0000 V  0.0000 V    30.4 mV
fall_vdd   3.3000 V  3.3000 V    0.7331 V  0.7279 V    51.4 mV
=========  ========  ==========  ========  ==========  ========

The worst level error is 5.3 mV (fall_vdd end), 0.10 of its bound.

Note that the strong pull-up into 50 Ω to ground rises to about 1.22 V
within 5 ns and then approaches its 1.52 V level with a time constant of
about 20 ns (an exponential fitted from 10 to 100 ns of the rise_gnd waveform
of the run). The pulldown into 50 Ω to VDDIO falls in two steps, with a pause
near 2.5 V from 4 to 5 ns, and ends in a tail of about 28 ns. That tail is
longer than the 25 ns settling seed, which is why the fall_vdd end level
still sits 5.3 mV above the table level at the end of the window.

[Ramp]
~~~~~~

[Ramp] takes dV/dt_r from rise_gnd and dV/dt_f from fall_vdd, with R_load of
50 Ω. dV and dt are taken between 20% and 80% of the swing between the start
and end levels of that waveform (article section "Ramp data extraction with
LTspice"). osib computes them from the wrdata samples, and ngspice measures
the same points with ``.meas`` in the same session. The two must agree within
1% in dV and in dt.

=========  ========  ========  ===========
edge       dV        dt        in [Ramp]
=========  ========  ========  ===========
rise_gnd   0.9109 V  1.610 ns  dV/dt_r
rise_vdd   1.5439 V  0.189 ns
fall_gnd   0.9114 V  0.176 ns
fall_vdd   1.5401 V  5.623 ns  dV/dt_f
=========  ========  ========  ===========

The ``.meas`` values agree within 0.0005%. The 80% points of both [Ramp]
edges fall near the knee where the slow tails begin, and this makes their dt
long against the fast edges into the other fixture.

IBIS columns
------------

Every IBIS table has typ, min and max columns, and each column is a full
set of benches at its own corner:

======  =====================  =============  =============  ========================
column  models                 temperature    VCCD           VDDIO
======  =====================  =============  =============  ========================
typ     section of the corner  of the corner  of the corner  of the corner, or -vddio
min     ss section             100 °C         1.60 V         by the nominal (below)
max     ff section             -40 °C         1.95 V         by the nominal (below)
======  =====================  =============  =============  ========================

kit/corners.tcl holds the VDDIO of min and max by the nominal VDDIO of typ:
3.00 and 3.60 V at 3.3 V (3.00 V is the VDDIO of the kit's
ss_ss_100C_1v60_3v00 corner), 1.65 and 1.95 V at 1.8 V, and 4.50 and
5.50 V at 5.0 V. A nominal that the table lacks is refused with the list of
those it holds, so ``-corner ss`` (1.65 V) needs ``-vddio 1.8`` or
``-columns typ``. The min and max columns are named as the kit names its
corners (ss_ss_100C_1v60_3v00, ff_ff_n40C_1v95_3v60), and each loads its
section of sky130.lib.spice with osib's own ``.lib`` line. signoff's header
loads one corner, so with ``-header`` it serves the typ column only (Design
review, R25). [Voltage Range] and [Temperature Range] follow the columns.

As the IBIS 3.2 specification defines them, the I-V, [Ramp] and waveform
columns hold the slow-weak and the fast-strong corner, whatever their
values, while C_comp's min and max hold its least and greatest value over
the three columns. The slow corner's C_comp can be the greatest, and then
it is written under max. Vinh and Vinl are taken over the columns (see
Input thresholds).

The columns of a configuration run in one session list. A V-T point that
is short in any column is run again at twice its window in every column,
because the columns of a waveform table share one time axis. In run S3 the
fall_vdd edge of the min column was short, so fall_vdd ran again in all
three, which is why its typ ramp reads 5.6458 ns there against 5.6232 ns
in run S2 (the 20 to 80% points of a longer window's own swing).

Run X3, strong on the extracted netlist:

=========================  ================  ================  ================
figure                     typ               min               max
=========================  ================  ================  ================
dV/dt_r                    0.8572/2.1676n    0.6205/2.8899n    1.1474/6.3149n
dV/dt_f                    1.5514/8.0970n    1.2395/13.205n    1.8220/4.9862n
V-T levels, of bound       0.162             0.590             0.030
summed tables, worst       1.8e-10           9.6e-11           1.9e-10
cut table, % of swing      0.052             0.070             0.048
=========================  ================  ================  ================

The gpiov2 input trip points in run X3 are 1.8519 and 1.2720 V at typ,
1.7410 and 1.1986 V at min and 1.9586 and 1.3387 V at max, so the file's
Vinh is 1.9586 V (ff) and Vinl 1.1986 V (ss).

Run S3, strong on the schematic netlist (``bin/osib ibis gpiov2 -modes
strong -netlist schematic -jobs 3``, work tree):

=========================  ================  ================  ================
figure                     typ               min               max
=========================  ================  ================  ================
dV/dt_r                    0.9109/1.6094n    0.6669/2.1127n    1.2062/5.9233n
dV/dt_f                    1.5438/5.6458n    1.2282/12.153n    1.8166/3.4574n
V-T levels, of bound       0.027             0.183             0.031
summed tables, worst       1.8e-10           9.4e-11           1.9e-10
cut table, % of swing      0.051             0.068             0.047
=========================  ================  ================  ================

The max column's rising edge into 50 Ω to GND is slower from 20 to 80%
than the typ one. At ff and -40 °C the pad reaches 0.73 V within 2 ns of
the input edge and then climbs slowly towards its 2.01 V end, so the 80%
point (1.61 V) comes only at about 9 ns. The C_comp figures of each column are in the
C_comp section.

The IBIS file
-------------

``osib ibis PAD`` writes gen/ibis/PAD.ibs (the name in lower case, equal to
[File Name]) and gen/ibis/PAD.ibis_report.md. The file is IBIS 3.2 with one
[Component] per pad and one [Model] per configuration, in the order of the
pad description. [Pin] lists PAD on the first model and each rail port as
POWER or GND. No [Model Selector] is written in this release, so an
integrator picks the other models by name. There is no [Date], so the same
simulations give the same file.

* [Source] names osib, the ngspice version, the model file and section (or
  signoff's header), the netlist and every stand-in.
* [Notes] say which netlist the tables come from (the extracted one has no
  wiring resistance, the schematic one no pad metal), the corner of each
  column and the shared axis, that no golden ibischk is installed and
  which checks stand in, the package statement, how the other models are
  chosen, the timing load and, for Open_drain, why both fixtures go to
  VDDIO.
* [Package] holds the values of packages/NAME.tcl with ``-package NAME``.
  No such file is shipped, because no package has been measured, so the
  files written here hold zeros and say so.
* Each table has typ, min and max columns (see IBIS columns).
  V_fixture_min and V_fixture_max follow the VDDIO of the min and max
  columns for a fixture to VDDIO, and are 0 V for a fixture to GND.
* Vmeas is VDDIO/2 for 3-state and Open_drain models. The timing load is
  Cref of 15 pF, the capacitive load of the replay. A 3-state model has
  Rref of 1 MΩ to Vref of 0 V, which stands for no resistive load, and an
  Open_drain model Rref of 500 Ω to VDDIO, the pull-up that its waveforms
  use.
* Vinl and Vinh come from the input thresholds of an Input model.

An I-V table holds the swept points of the shared axis as simulated. A
waveform of some 540 samples is cut to at most 100 rows, the IBIS 3.2 limit
(1000 came with IBIS 4.0). The columns of one waveform table share its time
axis, so they are first put on every time at which any column was sampled,
each column linear between its own samples. Starting from the first and
last time, the time at which any column lies furthest from its
piecewise-linear table so far is added until the rows run out. A row is a
simulated sample of at least one column. The written table must then stay
within 1% of the swing of every simulated sample of every column. In run D
(typ only) the worst table is 0.024% off (opendrain fall_vdd), and in run
S3 (strong, three columns) 0.068% (min column).

The file is checked three ways before the command ends:

* osib's own syntax rules for what the writer emits (lib/osib/ibischeck.tcl,
  23 rules, each naming its section of the IBIS 3.2 specification). A
  broken rule fails the command.
* pyibis-ami 10.1.0 and eda-ibis-parser 0.1.1 read the file, and what each
  read is compared with the numbers that osib printed (model names and
  types, C_comp, the row count and first and last rows of every table,
  [Ramp], the pin map), within a relative 1e-6. pyibis-ami does not read the
  waveform tables, the rail pins or the [Ramp] pairs, so those are compared
  through eda-ibis-parser alone. The report lists what each peer did not
  read, and a peer that cannot read the file is a figure of its own that
  fails its row.

Kit comparison
--------------

``osib kit`` simulates the arcs of kit/arcs.tcl and compares each with the
kit's shipped Liberty of the same corner. It reads the timing group by pin,
related pin and ``when``, checks that the ``when`` holds in the pad's bench
state, and takes the thresholds and the slew derate from the file (50% to
50% delays, 20 to 80% transitions, derate 1). The input is an ideal ramp
over the whole swing that lasts the table's transition over 0.6. The kit's
OUT to PAD load index is the total net capacitance, which holds the kit's
own PAD capacitance (1.117215 pF), so the capacitor placed on PAD is the
index less that value, and the comparison is made at equal external load
(Design review, R18). IN has no capacitance in the kit's Liberty, so its
index is placed as it is. Each point is one transient with both edges, and
its window is sized from the kit's own delay and transition, which never
reach a figure. For one point ngspice's ``.meas`` times the rising delay and
transition again in the same session.

A point is named by its positions in the kit's index_1 and index_2, so it
lands on the same table entry at every corner, because the kit's load index
holds the pin's own capacitance, which differs between corners.

================================  =========  =========  =====================
figure set                        run K0     run K2     run K3
================================  =========  =========  =====================
corner                            tt         tt         ss_ss_100C_1v60_3v00
netlist                           schematic  extracted  extracted
kit PAD capacitance               1.117 pF   1.117 pF   1.163 pF
PAD capacitance, driver off       0.606 pF   2.030 pF   2.102 pF
median, 12 main figures           23.37%     5.35%      4.49%
median, 8 light-load figures      43.63%     10.14%     2.92%
median, all 20                    31.58%     6.90%      3.93%
``.meas`` against waveform        2.1e-5%    1.6e-5%    1.4e-5%
================================  =========  =========  =====================

The ss corner is the one of the IBIS min column (ss, 100 °C, VCCD 1.60 V,
VDDIO 3.00 V), for which the kit ships a Liberty. There osib is faster than
the kit at 18 of the 20 figures: OUT to PAD by 2.3 to 9.8% (the rise
transition most) and PAD to IN by 1.1 to 12.8% (the fall transition most),
where at tt it is slower at most points. The other two are the fall
transition of OUT to PAD at the lightest load (+2.9%) and the rise
transition of PAD to IN there (+0.2%). Each report also gives the shape of every output
edge, the time from its 50% to its 80% crossing over the time from its 20%
to its 50% crossing (1.95 for an RC edge). Into the kit's capacitive loads
no edge of either corner goes above 1.80, so none follows the drive tail,
which shows into 50 Ω to GND.

The main figures are cell_rise, cell_fall, rise_transition and
fall_transition of OUT to PAD (strong) at 0.01 ns and 15.58 pF and at 1 ns
and 90.3 pF, and of PAD to IN at 0.01 ns and 0.052 pF. The light-load
figures are the same arcs at the kit's lightest index. On the extracted
netlist the OUT to PAD figures lie between -6.2 and +7.6% of the kit at the
main points, and the fall transition at the lightest load is 15.2% slow.
PAD to IN runs 2.3 to 20.7% slow, the rise transition worst. samples/
kit_compare_gpiov2_tt.md and samples/kit_compare_gpiov2_ss_ss_100C_1v60_3v00.md
hold the whole tables. The 10% median gate comes
with the Liberty (Design review, R21), so this comparison is reported and
not gated.

Figures held in CI
------------------

``osib ibis`` prints the figures of each model and column with the model's
and the column's name in front (strong_min_ccomp_charge_error_pct), then
those of the model (strong_ccomp_max_pf, input_vinh_v, strong_vt_rows_max)
and of the file. A column left out of the file prints only
MODEL_COLUMN_left_out = 1. The signoff configurations hold the figures
through their spec rows, one set per model and column.

==========================  ===================================  ========
spec row                    figure                               bound
==========================  ===================================  ========
MODEL_COLUMN_iv_points      iv_points                            100
MODEL_COLUMN_iv_sum         iv_sum_worst_share                   1
MODEL_COLUMN_ccomp_charge   ccomp_charge_error_pct               5
MODEL_COLUMN_ccomp_rise     ccomp_rise_error_pct                 5
MODEL_COLUMN_ccomp_fall     ccomp_fall_error_pct                 5
MODEL_COLUMN_vt_levels      vt_level_worst_share                 1
MODEL_COLUMN_ramp_meas      ramp_meas_worst_pct                  1
MODEL_COLUMN_vt_resample    vt_resample_worst_pct                1
MODEL_COLUMN_vt_step_ramp   vt_step_ramp_pct                     0.5
MODEL_COLUMN_vt_step_wave   vt_step_wave_pct                     0.5
MODEL_COLUMN_drive_modes    drive_modes_wrong                    0
MODEL_vt_rows               vt_rows_max                          100
ibis_syntax                 ibis_syntax_problems                 0
peer_*_read                 peer_pyibis_ami_failed, ...          0
peer_*                      peer_pyibis_ami_mismatches, ...      0
==========================  ===================================  ========

The V-T rows stand only for the models that have waveforms. CI judges
gpiov2 strong, opendrain and input at typ and xres4v2 at all three columns,
all on the extracted netlist (signoff/gpiov2.toml and signoff/xres4v2.toml).
strong_slow and the min and max columns of the drivers are written by the
main job and stand on the pending list.

The values below come from the main job, runs M3 and M4, which wrote every
column of every model from the extracted netlist (M4 the fine V-T runs
with the breakpoints through the 80% crossing). C_comp's three charge errors are
the 0.2 V step and the full swing up and down, V-T is the worst
steady-level error as a share of its bound, .meas the worst difference of
[Ramp] from ngspice's own measure, cut the worst departure of a written
V-T table from its simulated edge, as a share of the swing, and step the
ramp and table errors of the fastest edge against its run at a step ten
times smaller.

===============  ========  =================  =====  =============  =============  =======  ======  =============
model, column    C_comp    charge errors      V-T    dV/dt_r        dV/dt_f        .meas    cut     step
===============  ========  =================  =====  =============  =============  =======  ======  =============
strong typ       2.0297pF  0.12, 2.49, 2.72%  0.166  0.8571/2.151n  1.5514/8.123n  0.0020%  0.107%  0.056, 0.106%
strong min       2.1020pF  0.91, 2.91, 3.61%  0.590  0.6205/2.868n  1.2396/13.24n  0.0005%  0.148%  0.047, 0.130%
strong max       1.9785pF  0.04, 2.19, 1.68%  0.030  1.1474/6.789n  1.8220/4.984n  0.0038%  0.078%  0.078, 0.106%
strong_slow typ  2.0297pF  0.12, 2.49, 2.72%  0.037  0.8602/61.68n  1.5519/70.22n  0.0007%  0.086%  0.052, 0.097%
strong_slow min  2.1020pF  0.91, 2.91, 3.61%  0.199  0.6277/111.2n  1.2367/120.1n  0.0010%  0.152%  0.049, 0.148%
strong_slow max  1.9785pF  0.04, 2.19, 1.68%  0.030  1.1477/34.36n  1.8221/40.70n  0.0006%  0.086%  0.078, 0.093%
opendrain typ    2.0297pF  0.12, 2.49, 2.72%  0.037  1.5523/0.405n  1.5523/77.21n  0.0004%  0.089%  0.040, 0.065%
opendrain min    2.1163pF  1.59, 3.60, 4.31%  0.046  1.2428/0.656n  1.2419/138.9n  0.0009%  0.101%  0.052, 0.091%
opendrain max    1.9785pF  0.04, 2.19, 1.68%  0.030  1.8221/0.282n  1.8221/47.31n  0.0004%  0.072%  0.072, 0.114%
input typ        2.0297pF  0.12, 2.49, 2.73%
input min        2.1163pF  1.59, 3.60, 4.29%
input max        1.9785pF  0.04, 2.19, 1.67%
===============  ========  =================  =====  =============  =============  =======  ======  =============

Against run M1, the bench without a fine region, the [Ramp] dt of strong
and strong_slow moved by 1.1% or less, but for the strong rise at max
(+7.5%, 6.314 to 6.789 ns), and the open-drain release, its fastest edge,
by -2.1 to -4.3% (0.6857 to 0.6556 ns at min) and its fall by -0.6 to
-1.3%. The rising [Ramp] of strong still orders typ 2.151 ns, min
2.868 ns and max 6.789 ns, because the max column's 80% point lies in the
drive tail, and the falling one orders max 4.984 ns, typ 8.123 ns and min
13.24 ns.

Vinh and Vinl are 1.9586 V and 1.1986 V for gpiov2 and 1.9421 V and 1.2590 V
for xres4v2, over the three columns, as in runs X3 and XR2.

Run CI17 passed in 2676 s with SIGNOFF PASS in both configurations:
install 25 s, unit tests 155 s (430 tests), netlists 84 s, signoff gpiov2
2325 s (the rows and the five faults) and signoff xres4v2 87 s. Its
gpiov2 bench took 4,293 core-s by its chunks' own clocks, 2,436 of them
in the locate, fine and step-check runs.

Run CI13 passed in 1655 s with SIGNOFF PASS in both configurations:
install 27 s, unit tests 117 s (403 tests), netlists 73 s, signoff gpiov2
1350 s (31 of 31 rows, faults 4 of 4, 17 sessions of 2660 core-s by their
own clocks, no retry) and signoff xres4v2 88 s (23 of 23 rows). Its typ
C_comp, charge errors and ramps are those of run M1, except the opendrain
pull-down into 50 Ω to VDDIO, which M1 took at twice the window (1.5479 V
in 77.12 ns here). Its V-T lev. and cut table differ from M1's because a
file of one column has its own I-V axis and waveform time axis: 0.170 and
0.010% for strong, 0.131 and 0.017% for opendrain.
Every summed table agrees with its sweep to 2e-10 of the bound. The own
syntax rules found nothing, and neither peer found a mismatch. strong_slow
(rise_gnd and fall_vdd) and opendrain (fall_vdd) ran again at twice their
window in every column, because a wave was short in one of them.

Against run X3, which started the strong fall into 50 Ω to VDDIO at typ
from ngspice's transient operating point, the falling [Ramp] of strong at
typ moved from 1.5514 V in 8.0970 ns to 8.1257 ns (+0.35%) and its 20%
point from 5.2909 to 5.3407 ns, now from the converged operating point. The
other columns of X3 and the figures of xres4v2 moved by less than the
tolerance of run AB.

On the schematic netlist (run S2) gpiov2 strong has a C_comp of 0.6061 pF
against a charge of 0.5960 pF (1.70%) and ramps of 0.9109 V in 1.6094 ns
rising and 1.5401 V in 5.6232 ns falling. The extracted netlist's pad metal
and junctions make C_comp 3.3 times larger and the edges into 50 Ω 35 to
44% slower.

Departures from the reference article
-------------------------------------

* The article sweeps from -VDD to VDD (or from about -0.7 V, or through a
  small series resistor) and adds the 2·VDD point by extrapolation. We sweep
  from -VDDIO to 2·VDDIO directly in 100 points with no series resistor. The
  clamp currents at the ends (-3.29 A at -3.3 V and 1.83 A at 6.6 V in
  high-Z) go into the tables as simulated.
* The article takes [Power_Clamp] from a sweep referred to VDD and subtracts
  only the matching clamp from each driver table. We split one high-Z sweep
  by range and subtract both clamps, because both tables are added in all
  states (Design review, row R3).
* The article's AC example runs in the kHz range at an unstated bias. We
  run 1 MHz to 100 MHz with the pad at VDDIO and add the charge check.
* The article reads the waveform levels by eye. We hold them to the levels
  that the I-V tables and the fixture predict.
* The article computes [Ramp] with ``.meas``. We compute it from the samples
  and keep ``.meas`` as the second computation.
* The article copies Vinl and Vinh from the data sheet. We measure the trip
  points of the input buffer with a slow ramp on PAD.
* The article's waveform tables are as simulated. We cut each to at most
  100 rows, the IBIS 3.2 limit, and hold the cut table to the simulated
  edge.

Rules for parts not built yet
-----------------------------

These rules apply when the arc, scale and replay benches are built. Each part
stands on the pending list until then.

Three-state enable (Design review, R1)
  Timed from OE_N at 50% to PAD at 50%, with PAD starting at the opposite
  rail, held there by the header's three_state_pullup_res or pulldn_res.

Three-state disable (Design review, R7 and C2)
  Timed from OE_N at 50% to the instant at which the current that the pad
  delivers into PAD falls to 10% of its value before the edge, with the same
  pull resistor. Before the 10% point is found, the displacement current of
  the pad (its driver-off capacitance times dV/dt at PAD) is subtracted.
  Without this the pad capacitance alone holds the current above 10% for
  about 18 ns at 5 pF of pad, 15 pF of load and 1 kΩ. The delays at the
  lightest and the heaviest load must agree, so that the table is flat in
  load as the kit's is. The definition is written beside the table.

Open-drain arcs (Design review, C3)
  In open-drain (DM 100), OUT rising releases the pulldown and is timed as a
  three_state_disable by the current rule above. OUT falling is a
  three_state_enable, with PAD starting at VDDIO through the pull-up. The
  Verilog specify block and the SDF use the same senses. Timing the release
  as an enable would record the external RC (382 ns at 1 kΩ and 551 pF).

Replay of all models (Design review, C1)
  Every IBIS model written in CI is played back against the transistor
  netlist, not only the strong one. An Input model is driven through a
  source resistance and the PAD waveform is compared. These runs count in
  the CI cost.

Scale k-factors (Design review, C4)
  The unseen points of the scale grid are predicted from the k-factors as
  they are written in the Liberty, not only from the interval fit, and held
  to 5% or 2 ps, whichever is larger. A k-factor is published only over the
  range where its predictions pass. One slope taken at 3.3 V misses a delay
  of the form V/(V-0.8)^1.3 by 33% at 1.65 V, and a wrong sign of k_temp is
  caught only by this prediction.
