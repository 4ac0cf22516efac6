Op-amp
======

The op-amp is a fully differential two-stage Miller amplifier. The first stage is
a pfet_01v8_lvt input pair with a pfet tail, nfet cascodes and nfet loads, with its
input common mode at ``vcmi`` = 0.45 V. The second stage is a common-source
nfet_01v8_lvt with a pfet current-source load, and both of its sides are cascoded.
Each output is compensated by Cc in series with a triode native nfet_03v3_nvt,
whose gate is at ``vdd``, and a poly resistor. A 10 uA current sunk from ``ibias``
is mirrored to every branch. The first-stage loads take their gate voltage from a
scaled replica of one first-stage half, and the common-mode feedback sinks its
correction straight from the first-stage outputs. A slow integrating trim beside
that fast path moves the replica's load current until the output common mode
sits at ``vcm``, so device mismatch no longer sets the common-mode error.

The sizes are the engine's. ``truscale size opamp`` sizes the signal path from the
device tables for the network of ``sizes/opamp_network.toml`` and writes every
instance of the topology (``doc/engine.rst``, op-amp sizing). ``make`` writes the
sizes, the netlist and the bench values under ``build/rebuilt``, the committed
``sizes/opamp.toml``, ``netlist/opamp.spice`` and ``benches/opamp_network.inc``
are copies of them (``make update``), and signoff's ``[[rebuilt]]`` holds each
committed copy to the one CI builds. Nothing in the sizes file is edited by
hand; where the engine's cell missed a row, the engine was corrected and the
cell regenerated (engine note, "Toward the engine-sized cell"). The figures below
are from commit e70b80d unless a run names another; its design files are those
of commit 86d35ec.

Ports
-----

================ =========== ==================================================
port             direction   meaning
================ =========== ==================================================
vdd, vss         supply      1.5 V and ground
inp, inn         input       inputs, common mode 0.45 V, which must be held at
                             vcmi until the supply and bias are up, because
                             with floating inputs the op-amp does not start at
                             most corners, typical included
outp, outn       output      outputs, common mode 0.75 V (outp follows inp)
senp, senn       input       far ends of the common-mode sense resistors
vcm              input       0.75 V reference for the output common mode
ibias            input       10 uA sunk by the outside
================ =========== ==================================================

The integrator ties ``senp`` to ``outp`` and ``senn`` to ``outn`` at its top level.
The sense ports are brought out so that a loop probe placed between the outputs and
the network also breaks the common-mode loop.

With floating inputs the outputs rise during the supply ramp and the network lifts
the input common mode (to about 1.24 V at ``tt_room``). The input pair and its
replica turn off, ``nr`` falls and the error-pair tail starves, and nothing brings
the inputs back, so the output common mode cycles between the rails (design review
K1).
We ran the extracted cell of commit 64eecd5 in the integration network with no DC
path on the inputs, a 10 uA nfet mirror on ``ibias`` and the references rising
with a 1 us supply ramp to 1.5 V. Ten microseconds after the ramp an output was
still 729 to 750 mV from ``vcm`` at 11 of the 15 corners, ``tt_room`` among them.
Only ``tt_hot``, ``ff_hot``, ``fs_hot`` and ``fs_room`` started. On the hold
network of ``tests/test_opamp_float_start.py`` at 1.5 V the cell ends 749 mV from
``vcm`` at ``tt_cold`` and starts at ``tt_room``.

Devices
-------

W is the finger width and the count the number of parallel fingers. The signal
path is the engine's; the auxiliary circuits keep the ratios of the hand-sized
cell (a replica of a seventh of one half) except the error pair, which sinks a
fifth of each branch. The copies are drawn by width at their ratios.

========================= ====================== ============ ==========
group                     instances              W x fingers  L (um)
========================= ====================== ============ ==========
input pair                xp1, xp2               8 um x 24    0.75
tail                      xpt                    10 um x 26   0.75
first-stage cascodes      xnc1, xnc2             5 um x 5     0.5
first-stage loads         xnf1, xnf2             5 um x 4     0.5
replica tail              xptr                   9.29 um x 2  0.75
replica pair              xp1r, xp2r             6.86 um x 2  0.75
replica cascode           xncr                   4.46 um x 1  0.5
replica load              xnlr                   3.57 um x 1  0.5
second stage              xn2p, xn2n             5 um x 31    0.35
second-stage nfet cascode xnk2p, xnk2n           5 um x 28    0.5
second-stage pfet cascode xpk2p, xpk2n           12 um x 75   1.5
second-stage pfet source  xp2p, xp2n             10 um x 53   0.75
nulling devices (native)  xrp, xrn               3 um x 3     0.5
nulling resistors         xrzp, xrzn             res_high_po  3.12
Miller capacitors         xccp, xccn             14 (MIM)     14
sense resistors           xrsp, xrsn             xhigh_po     70
sense capacitors          xcsp, xcsn             8.5 (MIM)    8.5
CM feedforward capacitors xcfp, xcfn             4.3 (MIM)    4.3
error pair, vcm side      xe1p, xe1n             8 um x 2     1.0
error pair, sense side    xe2                    8 um x 4     1.0
error-pair tail           xet                    5 um x 2     0.5
error-pair dump diode     xpd                    2 um x 1     0.5
bias units                xpb, xpbc, xptb        10 um x 1    0.75
cascode biases            xnbc; xpbk, xnbk       0.6/2 um;    as named
                                                 0.5/0.5 x 4,
                                                 0.6/2 x 4
trim                      xi1 to xnm2, xct       as in the    as in the
                                                 hand cell    hand cell
========================= ====================== ============ ==========

The pfet current sources are built from one unit (10 um by 0.75 um, 10 uA), so
at the typical corner the tail carries 244 uA, each second-stage branch 471 uA
and the replica about 17 uA (the engine's operating point at ``tt_room``). The
loads sink 98 uA of each 122 uA first-stage branch and the error pair the rest.
The engine predicts 1.286 mA at ``tt_room`` and 1.407 mA at ``fs_hot``; the
extracted cell draws 1.449 mA at ``fs_hot``.

The signal path's pfets are drawn in wider fingers than the nfets because the
kit's models are binned in W: at the same L and total width, 8 um pair fingers,
12 um cascode fingers and 10 um source fingers gave 1.9, 1.4 and 0.9 dB more
loop gain at ``fs_hot`` and 1.425 V than 5 um fingers in the engine's model. The
native device is drawn in 3 um fingers so that it comes to a third of the
nulling branch (260 of 759 ohm at ``tt_room``); in 5 um fingers it came to 28 %,
and ``miller_shrink`` then raised the phase margin instead of lowering it.

Why the stack looks like this
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pfet pair's drain must stay below its gate plus one threshold, so the
first-stage output can be at most about 0.45 V + \|Vtp\|. A pfet cascode between
the pair and the output does not fit in that gap, so the first stage has nfet
cascodes only and gets its gain from the pair's L. The second stage is cascoded
instead. The first stage's gain is held down by the pair's own output
resistance where its VDS is short, at ``fs_hot``; the engine widens the second
stage's input device to lower o1 and give the pair more VDS.

Common-mode feedback
--------------------

The output common mode is set by the current balance at ``o1p`` and ``o1n``. Each
pair half delivers half the tail current, and the loads plus the error pair must
sink exactly that much, because ``o1`` is a high-impedance node. Whatever share the
error pair has to carry, it can only carry it with its inputs unbalanced, so every
microampere that the loads and the tail drift apart shows up as output
common-mode error.

A replica removes most of that drift. ``xptr``, ``xp1r``/``xp2r``, ``xncr`` and
``xnlr`` are one first-stage half at 1/14 of the tail current, with the replica's
cascode and load wider by 1/0.8 so that every device runs at the main device's
current density while the loads carry the branch less the error pair's fifth.
``xnlr``'s gate is tied to the top of its cascode (``nr``), and the loads ``xnf1``
and ``xnf2`` and the error-pair tail ``xet`` take their gates from ``nr``. When the
tail sags at ``sf_cold`` the loads sag with it.

The outputs are averaged by the two 520 kohm sense resistors (150 fF across each
keeps the sense node fast) onto ``cmo``. The error pair compares ``cmo`` with
``vcm``. Its ``vcm`` side is split into ``xe1p`` and ``xe1n``, whose drains sit on
``o1p`` and ``o1n``, and its ``cmo`` side ``xe2`` dumps into the diode ``xpd``. If
the outputs rise, ``xe2`` takes more of the tail, ``xe1p`` and ``xe1n`` sink less,
``o1`` rises and the outputs come down. No current mirror sits inside this fast
loop. The pfet-cascode bias ``vbpk`` is mirrored from ``vbnc`` and not from
``nr``, so that the second stage keeps its current when the input common mode
moves.

The error pair sinks a fifth of each branch, where the hand-sized cell's sank a
tenth. The engine's second stage puts about 1.5 times the hand cell's gate on o1,
and with a tenth the output common mode rang from rail to rail through the
start-up from a 20 ns supply ramp at ``ss_cold`` and 1.425 V. With 15 % it came up
in the schematic but not in the extracted cell, and with a fifth in both (engine
note, third trial).

Slow trim
~~~~~~~~~

Beside the fast loop a slow trim compares ``cmo`` with ``vcm`` and moves ``nr``
until the two agree, so that the error pair ends up balanced in every mismatch
sample and what is left is the trim amplifier's own offset. The trim amplifier is
a five-transistor OTA (nfet inputs ``xi1`` on ``cmo`` and ``xi2`` on ``vcm``,
2/4 um, pfet mirror 0.6/4 um, about 0.2 uA in ``xit``) whose output ``vt`` carries
one MIM capacitor ``xct`` of about 1 pF to ``vbnc``. ``vt`` drives one gate of a
steering pair (``xs1``, ``xs2``, 5 uA tails joined by a 30 um high_po resistor),
whose other gate is on ``vbnc``; the two sides return their currents into ``nr``
through pfet and nfet mirrors, so the net current into ``nr`` is zero at
mid-scale and bounded to about +-10 uA. The trim amplifier takes its tail bias
through ``xso``, a pfet switch whose gate is ``vbpk``, so the trim waits until
the second stage can work after a supply ramp. The trim's devices are those of
the hand-sized cell, whose note (commit 94edbf2) gives the attempts that led to
them.

Benches
-------

The loop bench breaks both loops with a Tian probe at the outputs and sets its
side networks to hold, int, dbl1 and dbl2 in turn; the settle bench takes a
0.4 V differential step each way; the start-up bench ramps the supply in the
hold network; ``cmswing`` holds the outputs 0.4 V apart; and the mismatch bench
reads one mismatch sample per run. Each runs on the extracted cell at every
corner of its form.

Operating point
~~~~~~~~~~~~~~~

The kit's xhigh_po model has a voltage-dependent body whose resistance turns
negative at tens of volts, which gives the solver false solutions inside the
sense resistors. The mismatch bench therefore starts from the powered-off state
(``uic``), and the loop, settle and cmswing benches give the solver ``.nodeset``
guesses of ``cmo`` at ``vcm`` and ``vt`` at 1.0 V, which it drops once it has
converged.

The engine's cells met one more trap. In the loop bench's hold network the node
``x`` has no series capacitor to the op-amp input and only its 1e12 ohm resistor
to ``vcmi``; it was 1e15 ohm, and with that the AC solve of the engine's second
trial cell at ``fs_hot`` and 1.425 V gave -94.7 dB and no phase margin in the
hold network, while the same deck with 1e12 ohm gave 66.5 dB and 78.7 deg. The
resistor now stays at 1e12 ohm in every network (``benches/opamp_loop.sp``); the
node is cut off from the input in the hold network, so its value does not enter
the figures.

A random fault draw at review halved ``xnk2n`` and met an overflow of the kit's
resistor model during gmin stepping at ``ss_cold`` (loop) and at ``fs_hot`` with
both passives high (settle). We drew that unbalanced copy of the present cell
(``xnk2n`` 5 um by 14 fingers, extracted on a scratch copy with ``signoff run
--only pex``) and ran the two benches as signoff writes them for commit e70b80d,
with signoff's start-up file: the loop bench at ``ss_cold`` gave 65.5, 62.6, 59.5
and 61.5 dB and phase margins of 75.6, 67.0, 75.1 and 67.9 deg, and the settle
bench at ``fs_hot_rhi_chi`` 8.56 ns for the rising step and no settling within its
16 ns window for the falling one, which the unbalanced second stage causes; the
schematic copy gave 67.1 to 62.2 dB and 7.14 and 10.68 ns. Every run came to a
value without an overflow. The same copy of the hand-sized cell behaved alike
(loop 64.9 to 60.4 dB, settle 9.12 and 6.64 ns, our runs without signoff's
start-up file). The overflow that the review
met did not come back, so no source stepping was added; a draw that brings it
back would show whether it is needed.

Mismatch rows
~~~~~~~~~~~~~

The mismatch bench (``benches/opamp_mismatch.sp``) ramps the supply in 200 ns,
holds the op-amp in the hold network with a differential DC path, and reads the
outputs 1.3 us after the ramp. Ideal sources return the outputs' difference to
the inputs with the capacitors' ratio cia/(cia + coffset) and keep the inputs'
common mode at ``vcmi``, so the outputs sit apart by the input offset over that
feedback factor and the bench can print the offset too. It prints the output
common mode less ``vcm`` (``cm_mv``), the input offset (``offset_mv``), ``alive``
(both outputs within 50 mV of ``vcm``) and the share of the trim's range in use
(``range_pct``).

The rows are our own, each with 30 fixed-seed samples at ``tt_room`` and at
``sf_cold`` with the supply at 1.425 V (``crossing_mismatch_...``), and in the
release form at ``ss_cold`` and 1.425 V as well (``crossing_mismatch_..._ss_cold``):

====================== ========================================= ===============
row                    figure                                    limit
====================== ========================================= ===============
``mismatch_alive``     both outputs within 50 mV of ``vcm``      every sample
``mismatch_cm``        output common mode less ``vcm``           +-20 mV, mean
                                                                 -+ 3 sigma
``mismatch_range``     share of the correction range in use      +-50 %, mean
                                                                 -+ 3 sigma
``mismatch_offset``    input offset (stretch, printed for the    none
                       integrator's offset budget)
====================== ========================================= ===============

The 20 mV was derived for the hand-sized cell from its output swing at 1.425 V:
a 0.4 V step moves each output by 0.2 V, and at ``fs_hot`` a common mode 53 mV
high took the last of that cell's upward margin (its note at commit 94edbf2,
mismatch rows). The derivation has not been repeated for the engine-sized cell,
whose settling and loop-gain rows at ``fs_hot`` and 1.425 V hold with the outputs
at ``vcm``.

Sign-off results
----------------

Every row's worst figure and corner, extracted. The engine-sized cell's columns
are the CI form of ``signoff run signoff/opamp.toml`` on commit e70b80d and the
release form (``make signoff-release``) on commit 86d35ec, whose design files
are the same; both end in SIGNOFF PASS with ``miller_shrink``,
``pair_drain_short`` and ``pfet_table_for_nfet`` caught. The CI form holds the
release form's worst case of every row (``signoff/opamp.ci.own.toml``). The
hand-sized cell's columns are the pinned CI run of commit 38fcc18 and the
release form on commit 8024475, as the hand cell's note gave it; its
``sf_cold`` mismatch figure is the release form on commit 1e4423b. The margin is
the engine-sized cell's worst against the limit.

============================ ========= =============== =============== =============== =============== ========
row                          limit     hand, CI        hand, release   engine, CI      engine, release margin
============================ ========= =============== =============== =============== =============== ========
loop gain                    >= 60 dB  64.64 fs_hot    64.6 fs_hot     65.36 fs_hot    65.36 fs_hot    5.36 dB
phase margin                 >= 60 deg 65.85 sf_cold,  65.8 sf_cold,   62.42 sf_cold,  62.42 sf_cold,  2.42 deg
                                       both low        both low        both low        both low
common-mode phase margin     >= 60 deg 84.41 sf_cold,  84.4 sf_cold,   85.08 sf_cold,  85.08 sf_cold,  25.1 deg
                                       both low        both low        both low        both low
settling, 0.4 V to 0.1 %     <= 10 ns  9.50 fs_hot,    9.50 fs_hot,    9.07 fs_hot,    9.07 fs_hot,    0.93 ns
                                       both high       both high       both high       both high
supply current               <= 2.0 mA 1.324 fs_hot    1.324 fs_hot    1.449 fs_hot    1.449 fs_hot    0.551 mA
start-up (1 or 0)            >= 1      1               1               1               1               met
cm_swing (own row)           10 mV     0.008           0.008           0.014           0.014           9.99 mV
crossing_startup             >= 1      1               1               1               1               met
crossing_startup_fast_ramp   >= 1      1               1               1               1               met
crossing_loop_gain           >= 60 dB  62.13 fs_hot    62.1 fs_hot     62.58 fs_hot    62.58 fs_hot    2.58 dB
crossing_settling            <= 10 ns  7.28 ff_hot     7.28 ff_hot     9.28 fs_hot     9.28 fs_hot     0.72 ns
crossing_phase_margin        >= 60 deg 71.94 sf_cold   71.9 sf_cold    68.84 sf_cold   68.84 sf_cold   8.84 deg
crossing_phase_margin_cm     >= 60 deg 78.74 sf_cold   78.7 sf_cold    84.85 sf_cold   84.85 sf_cold   24.9 deg
crossing_settling_passive    <= 10 ns  9.71 fs_hot,    9.71 fs_hot,    9.75 ff_hot,    9.75 ff_hot,    0.25 ns
                                       both high       both high       both low        both low
mismatch_alive               every     30 of 30        30 of 30        30 of 30        30 of 30        met
mismatch_cm                  +-20 mV   -9.8 to +11.0   -9.8 to +11.0   -10.3 to +13.8  -10.3 to +13.8  6.2 mV
mismatch_range               +-50 %    -37.6 to +30.1  -38 to +30      -45.2 to +21.1  -45.2 to +21.1  4.8 %
crossing mismatch alive      every     30 of 30        30 of 30        30 of 30        30 of 30        met
crossing mismatch cm         +-20 mV   -8.5 to +13.6   -8.5 to +13.6   -9.5 to +17.0   -9.5 to +17.0   3.0 mV
                                       (ss_cold)       (ss_cold),      (sf_cold)       (sf_cold),
                                                       -8.8 to +13.6                   -9.2 to +16.9
                                                       (sf_cold)                       (ss_cold)
crossing mismatch range      +-50 %    -38.8 to +31.7  -39 to +32      -46.0 to +20.4  -46.0 to +20.4  4.0 %
                                       (ss_cold)       (ss_cold)       (sf_cold)       (sf_cold),
                                                                                       -44.1 to +23.9
                                                                                       (ss_cold)
mismatch_offset (stretch)    none      -7.8 to +9.7    -7.8 to +9.7    -8.5 to +7.5    -8.5 to +7.5    measured
area (stretch)               none      27593 um2       27593 um2       44312 um2       44312 um2       measured
============================ ========= =============== =============== =============== =============== ========

The crossing mismatch rows run at ``sf_cold`` in the engine-sized cell's CI form
and at ``ss_cold`` and ``sf_cold`` in its release form. The hand-sized cell's CI
form ran them at ``ss_cold``, and
its CI form kept ``ff_hot`` for ``crossing_settling`` and ``fs_hot`` with both
passives high for ``crossing_settling_passive``; the engine-sized cell's worst
cases of those rows moved, and the CI form moved with them.

Against the three targets of the rebuild:

====================== ========== ============================================
target                 figure     where
====================== ========== ============================================
supply current         1.449 mA   fs_hot; the target was 1.2 mA, missed. The
<= 1.2 mA                         engine predicts 1.407 mA and picks the least
                                  current of the designs it tries, which all
                                  hold the 1.425 V crossings and the bias-charge
                                  limit
settling <= 8.5 ns     9.07 ns    fs_hot with both passives high (9.75 ns at
at every corner                   ff_hot, both low, 1.425 V); missed
loop gain >= 63 dB     65.36 dB   fs_hot; met (62.58 dB at 1.425 V)
====================== ========== ============================================

The phase margin's room fell from 5.8 to 2.4 deg. The engine holds 64 deg in its
model at every case and predicted 64.86 deg at ``ff_cold_rlo_clo``; the
extracted cell's least is 62.42 deg at ``sf_cold_rlo_clo``.

Loop gain after extraction
--------------------------

The extracted loop gain of the hand-sized cell fell from 66.66 to 64.64 dB at
``fs_hot`` when the slow trim came in, while the schematic did not move, and an
open-loop deck still gave 79.7 dB of differential gain. The loss is in the
feedback factor. The capacitances that cost it are those from each input to its
own side's first-stage output, where the input trunks run past the o1 tracks and
the pair's drain buses. The pair drives o1 against its gate, so each of them is
multiplied by the first stage's gain (about 13 at ``fs_hot``) and appears as some
70 fF more on the op-amp input, which lowers the feedback factor of every
network while the amplifier's own gain stays where it was.

In the loop bench at ``fs_hot`` (our runs of the bench deck as signoff writes it,
on the extracted cells of commit 5640ab1, hand, and 86d35ec, engine), dbl1
network. The engine-sized cell's runs used signoff's ngspice start-up file; the
hand cell's did not, and their extracted figure equals signoff's 64.64 dB:

=================================================== ========= ========= =========
netlist                                             hand      engine    engine,
                                                    (dB)      (dB)      1.425 V
=================================================== ========= ========= =========
schematic                                           65.72     67.06     64.08
extracted                                           64.64     65.36     62.58
extracted, inp-o1p and inn-o1n removed              65.44     66.77     63.89
extracted, those and inp-inn removed                65.63     66.93     64.05
=================================================== ========= ========= =========

In the hand cell ``inp`` to ``o1p`` is 5.28 fF, ``inn`` to ``o1n`` 5.45 fF and
``inp`` to ``inn`` 9.09 fF; in the engine-sized cell they are 10.84, 11.03 and
9.96 fF, because its pair is 24 fingers of 8 um against 12. The couplings to o1
take 1.41 of the 1.70 dB that the extraction costs the engine-sized cell in dbl1
at ``fs_hot`` (0.80 of 1.08 dB in the hand cell), the coupling between the
inputs 0.16 dB and the rest of the extracted capacitance 0.13 dB. Routing the
input trunks clear of the o1 tracks, or shielding them, would recover most of
it; the layout generator does not do that yet.

Mismatch at ``sf_cold``
-----------------------

At ``sf_cold`` and 1.425 V the engine-sized cell's output common mode under
mismatch is -9.5 to +17.0 mV (mean -+ 3 sigma, 30 samples), 3.0 mV inside the
limit, and at ``ss_cold`` -9.2 to +16.9 mV. The band sits off centre. Without
mismatch (the bench's first sample with ``MC_MM_SWITCH`` at 0, our run) the trim
leaves +2.9 mV at ``sf_cold`` and 1.425 V and +1.0 mV at ``tt_room``: the trim
amplifier's input pair and mirror sit at unequal drain voltages (``ia`` at 0.570 V
against ``vt`` at 0.889 V at ``sf_cold``, 0.847 against 0.965 V at ``tt_room``),
about 9 mV per volt of that difference, the same as in the hand-sized cell. It is
most of the mean at the cold corners. Balancing the trim amplifier's drains (a
diode side that follows ``vt``, or a longer mirror) would centre the band; it
has not been done, so the band is inside the limit with 3 mV to spare and not
more.

The rows now run at ``sf_cold`` in both forms, because there the engine-sized
cell's common mode and range share are worst, and the release form keeps
``ss_cold`` (``crossing_mismatch_..._ss_cold``). Our own runs of the hand cell's
30 seeds at ``sf_cold`` (``ngspice -b`` in the run folders) disagreed with
signoff's run of the same decks; the cause was signoff's start-up file, which
sets ``ngbehavior=hsa``, and our runs with it agree with signoff's.

Faults
------

``miller_shrink`` divides the width of the native nulling devices xrp and xrn by
four (3 um to 0.75 um), which raises their part of the nulling branch fourfold
(from 260 to about 1 040 ohm at ``tt_room``). The larger branch puts the pole
1/(Rz C1) near the crossover, and the hold network's margin collapses. In the CI
form of commit e70b80d the least phase margin under the fault was 35.7 deg at
``fs_hot`` with both passives high, 42.0 deg at ``fs_hot``, 42.7 deg at
``ss_cold`` and 59.0 deg at ``tt_room``, and 69.7 to 78.5 deg at the other four
corners. The release form on commit 6776784 adds 36.7 deg at ``ss_hot``, 38.4 deg
at ``fs_room``, 39.1 deg at ``fs_cold`` and ``ss_room`` and 54.2 deg at
``tt_hot``. ``pair_drain_short`` adds a metal bar between o1p and o1n in the layout
generator, and LVS fails. ``pfet_table_for_nfet`` is the engine's fault
(``doc/engine.rst``). All three are caught in both forms.

With the native device in 5 um fingers (28 % of the branch instead of a third),
the fault raised the margin at every CI corner, because that design's nulling
resistance sat under the value of greatest margin; the engine note gives those
runs.

Layout
------

``layout/opamp.tcl`` draws every device with the PDK's Magic generators and routes
them in rows. Each terminal goes up or down on its own metal2 stub to a metal3 track
in the channel, with metal4 trunks for nets that span channels. Every matched pair
is mirrored about the centre line, and a p+ ring tied to ``vss`` surrounds the
cell. From the bottom, the rows hold the pfet sources with the tail, the bias
pfets and the replica pair (two rows), the pfet cascodes, the pfet cascodes'
last third beside the input pair, the Miller capacitors with the nulling
branches and the nfet cascodes, the nfet sources and loads with the error pair's
``vcm`` halves, the sense network with the feedforward capacitors, ``xe2`` and
its tail, and last the slow trim in two rows of its own. The generator reads
``sizes/opamp.toml`` and draws whatever fingers it holds; the engine rounds the
pair to a multiple of four fingers, because the pair is one diffusion drawn A B B
A with a dummy finger at each end and groups of even fingers, each group with its
own gate strap and drain bus. The engine-sized cell is 204.4 um by 216.3 um
(44 312 um2; the hand-sized cell was 126.9 um by 216.8 um). The extraction gives
53.9 fF of wiring on ``inp`` and 52.8 fF on ``inn``.

Bench length
------------

The loop bench holds one op-amp and sets its side networks to hold, int, dbl1
and dbl2 in turn with ``alter``, and its crossing search works on whole vectors.
The settle bench takes the rising and then the falling step on one op-amp, reads
the final value from a 2 us run at a 5 ns step, and keeps a 10 ps step for a
window of 16 ns after the step. The hand-sized cell's note (commit 94edbf2)
gives how much each change saved.

Wire resistance
---------------

The sign-off extracts capacitance only. With ``parasitics = "rc"`` on the
hand-sized cell (commit 1dc1bfb) the netlist grew from 706 to 12 966 lines, a
loop run took tens of minutes, and the loop bench, open at DC, railed on the
small systematic offset of unequal wire resistance (39.2 dB at ``sf_cold``). A
loop bench closed at DC would be needed to judge "rc" fairly
(``study:opamp_rc`` on the pending list). It has not been run on the
engine-sized cell.

Reproducing the numbers
-----------------------

``make`` sizes the op-amp, writes the views under ``build/rebuilt`` and draws the
layout; ``make update`` copies the views over the committed ones. ``signoff run
signoff/opamp.toml`` gives the extracted figures of the CI form and ``make
signoff-release`` those of the release form. ``truscale predict opamp --case
CASE`` prints the engine's figures for the committed sizes.

Earlier attempts
----------------

Until commit 94edbf2 the cell was sized by hand from operating points and
schematic scans over the corners; its note at that commit gives the full account.
The hand-sized cell met every row (sign-off results above) with 1.324 mA. On the
way to it, the first cell's fixed loads and two-mirror error path left the
common mode up to 86 mV off ``vcm``; a native device alone in the nulling branch
spread 406 to 776 ohm over the corners and set settling and phase margin against
each other, which the half-native, half-poly branch answered; the common-mode
loop lost its mirrors and sank its correction from o1 directly; and the slow
trim went through five drawn versions before one held every mismatch row and the
fast-ramp start-up. The engine's first three trial cells and the corrections
they led to are in the engine note ("Toward the engine-sized cell").
