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
sits at ``vcm``, so device mismatch no longer sets the common-mode error. The
sizes were found from hand
calculations on ngspice operating points and from schematic scans over the
corners, and are kept in ``sizes/opamp.toml``. The engine will size the cell in a
later release.

Ports
-----

================ =========== ==================================================
port             direction   meaning
================ =========== ==================================================
vdd, vss         supply      1.5 V and ground
inp, inn         input       inputs, common mode 0.45 V
outp, outn       output      outputs, common mode 0.75 V (outp follows inp)
senp, senn       input       far ends of the common-mode sense resistors
vcm              input       0.75 V reference for the output common mode
ibias            input       10 uA sunk by the outside
================ =========== ==================================================

The integrator ties ``senp`` to ``outp`` and ``senn`` to ``outn`` at its top level.
The sense ports are brought out so that a loop probe placed between the outputs and
the network also breaks the common-mode loop.

Devices
-------

========================= ====================== ============ ==========
group                     instances              W x fingers  L (um)
========================= ====================== ============ ==========
input pair                xp1, xp2               8 um x 12    0.7
tail                      xpt                    10 um x 28   1.0
first-stage cascodes      xnc1, xnc2             6 um x 3     0.5
first-stage loads         xnf1, xnf2             4.16 um x 6  0.5
replica tail              xptr                   10 um x 2    1.0
replica pair              xp1r, xp2r             6.86 um x 1  0.7
replica cascode           xncr                   2.57 um x 1  0.5
replica load              xnlr                   4 um x 1     0.5
second stage              xn2p, xn2n             8 um x 12    0.35
second-stage nfet cascode xnk2p, xnk2n           8 um x 12    0.5
second-stage pfet cascode xpk2p, xpk2n           12 um x 56   1.0
second-stage pfet source  xp2p, xp2n             10 um x 46   1.0
nulling devices (native)  xrp, xrn               4 um x 2     0.5
nulling resistors         xrzp, xrzn             res_high_po  2.1
Miller capacitors         xccp, xccn             14.5 (MIM)   14.5
sense resistors           xrsp, xrsn             xhigh_po     70
sense capacitors          xcsp, xcsn             8.5 (MIM)    8.5
CM feedforward capacitors xcfp, xcfn             4.3 (MIM)    4.3
error pair, vcm side      xe1p, xe1n             8 um x 2     1.0
error pair, sense side    xe2                    8 um x 4     1.0
error-pair tail           xet                    3.8 um x 3   0.5
error-pair dump diode     xpd                    2 um x 1     0.5
trim amplifier inputs     xi1, xi2               2 um x 1     4.0
trim amplifier mirror     xil1, xil2             0.6 um x 1   4.0
trim amplifier tail       xit                    0.42 um x 1  1.0
trim capacitor            xct                    22 (MIM)     22
trim enable switch        xso                    2 um x 1     0.5
trim amplifier bias       xpto, xnbo             2 um x 1     1.0, 0.5
steering pair             xs1, xs2               4 um x 2     0.5
steering tails            xts1, xts2             2 um x 2     0.5
steering bias             xptb, xnbt             10 um x 1,   1.0, 0.5
                                                 2 um x 4
steering resistor         xrs                    high_po 0.35 30
steering mirrors, pfet    xpm1 to xpm4           5 um x 4     1.0
steering mirror, nfet     xnm1, xnm2             2 um x 2     0.5
========================= ====================== ============ ==========

The Miller capacitors come to 0.43 pF (ngspice AC on the kit model at the typical
corner, against 0.429 pF from 2 fF/um2 on the drawn size plus 0.15 um). The
nulling resistors are 2.85 um wide, and each nulling branch (native device and
resistor in series) comes to 600 to 830 ohm over the corners below. The sense
resistors come to about 520 kohm (516 kohm at tt, 27 C, in the engine's passives
table, 439 to 593 kohm over the resistor corners), the sense capacitors to about
150 fF and the common-mode feedforward capacitors to about 40 fF. Earlier
versions of this note gave 400 kohm, the sheet resistance times 200 squares. The
model's effective width is narrower than the drawn 0.35 um.

The pfet current sources are built from one unit (10 um by 1 um, 10 uA), so the
tail carries 280 uA, the replica 20 uA and each second-stage branch 460 uA at the
typical corner. The loads sink 125 uA of each 140 uA first-stage branch, and the
error pair sinks the rest, about 14 uA from each side. The pfet-cascode bias
branch (``xpbk``, ``xnbk``) has four fingers and 40 uA, and the trim takes 10 uA
for its steering bias, 10 uA in its two tails, 2 uA for its amplifier's bias and
about 0.2 uA in the amplifier itself.

Why the stack looks like this
-----------------------------
The pfet pair's drain must stay below its gate plus one threshold, so the
first-stage output can be at most about 0.45 V + \|Vtp\|. At the slow-nfet,
fast-pfet corner at 85 C (``fs_hot``) \|Vtp\| of the pair is near 0.2 V, while the
second-stage VGS is near 0.64 V. A pfet cascode between the pair and the output
does not fit in that gap, so the first stage has nfet cascodes only and gets its
gain from the pair's L of 0.7 um. The second stage is cascoded instead. Without
the cascodes the loop gain came out about 10 dB under the 60 dB row at the hot
corners, because pfet_01v8_lvt reaches an intrinsic gain of only 12 to 21 at L of
0.5 um (tt_room and fs_hot).

The triode device in the nulling branch is native. An nfet_01v8_lvt at the
first-stage output with its gate at ``vdd`` had only 0.02 V of overdrive at ss,
-20 C in the first sizing (threshold 0.78 V with the body effect), so the plan's
fallback was taken. The native device has 0.86 V or more of overdrive at every
corner. On its own it went from 406 ohm at ``sf_cold`` to 776 ohm at ``fs_hot``,
far more than gm2 moves, and that spread made ``fs_hot`` the slowest corner to
settle (see the margins below). About half of the branch is therefore a poly
resistor (res_high_po, 2.85 um by 2.1 um), whose value moves by about 15 % over
the kit's resistor corners and by a few percent over temperature.

Operating points
----------------

The figures come from ``doc/opamp_points.sp`` (inputs held at 0.45 V, sense ports
on the outputs) run with ngspice on ``netlist/opamp.spice`` of the design files
committed with this text, at each corner, after the corner's ``.lib`` and
``.temp`` lines and the supply were set. The headroom columns give the margin of
VSD over VDSsat for the pair, the tail, the second-stage pfet cascode and the
second-stage pfet source. The deck also holds a copy of one nulling branch with
its native device's source at o1, and the branch column is its resistance. The
last four rows are the low-supply crossings.

========== ====== ======= ======= ======= ====== ====== ====== ====== ========
corner     vdd    supply  o1      tail    pair   tail   pfet   pfet   nulling
                                          margin margin casc.  source branch
           (V)    (mA)    (V)     (V)     (V)    (V)    (V)    (V)    (ohm)
========== ====== ======= ======= ======= ====== ====== ====== ====== ========
tt_room    1.5    1.191   0.620   1.150   0.355  0.167  0.309  0.109  685
ss_cold    1.5    1.140   0.668   1.275   0.466  0.073  0.351  0.123  656
ff_hot     1.5    1.237   0.571   1.012   0.225  0.268  0.255  0.097  728
sf_cold    1.5    1.110   0.601   1.313   0.582  0.041  0.376  0.110  599
fs_hot     1.5    1.260   0.638   0.973   0.102  0.297  0.216  0.117  804
ss_cold    1.425  1.115   0.668   1.257   0.452  0.015  0.287  0.110  674
sf_cold    1.425  1.074   0.601   1.293   0.567  -0.014 0.314  0.096  610
ff_hot     1.425  1.230   0.571   1.000   0.213  0.205  0.184  0.090  741
fs_hot     1.425  1.253   0.638   0.961   0.090  0.233  0.147  0.109  826
========== ====== ======= ======= ======= ====== ====== ====== ====== ========

The two ends of the pair's window are visible here. At ``fs_hot`` the pair's drain
margin is about 0.1 V, and at ``sf_cold`` the tail has only 41 mV over its VDSsat
and delivers 233 uA instead of 280 uA. At ``sf_cold`` and 1.425 V the tail is
just in triode and delivers 208 uA. The replica follows it there, so the cell keeps its working
point.

A hand calculation of the nulling branch at ``tt_room`` agrees with the deck. The
poly resistor is 143 ohm of heads plus 113.9 ohm per um of length, 382 ohm for
2.1 um (the engine's passives table, from an ngspice run of the kit model at the
typical corner), and the native device gave 563 ohm at 4 um in the first cell, so
about 282 ohm at 8 um. The sum is 664 ohm against the 685 ohm of the deck, 3 %
apart.

Hand calculation
----------------

For a two-pole Miller amplifier we use GBW = gm1 / (2 pi Cc), the second pole
p2 = gm2 Cc / (2 pi (C1 C2 + Cc (C1 + C2))), and a crossover of beta GBW. C1 is the
Cgg of the second-stage device plus about 75 fF of drains and wiring (the
extraction gives 45 fF on o1p), and C2 is taken as 1.5 pF for the phi2 network
(next stage 0.7 pF, the feedback network 0.69 pF in series, and the output's own
wiring and drains). Beta for the phi2 network follows from the capacitor ratio and
the pair's Cgg as Cin, with Cos = 600 fF.

========== ====== ====== ====== ===== ====== ====== ======== ==========
corner     gm1    gm2    Cin    beta  GBW    fc     p2       PM, two
           (mS)   (mS)   (fF)         (MHz)  (MHz)  (MHz)    poles (deg)
========== ====== ====== ====== ===== ====== ====== ======== ==========
tt_room    1.334  5.686  255    0.307 417    128    331      69
ss_cold    1.439  6.060  234    0.316 450    142    350      68
ff_hot     1.206  5.305  273    0.300 377    113    310      70
sf_cold    1.413  6.019  222    0.321 442    142    347      68
fs_hot     1.152  5.317  285    0.295 360    106    311      71
========== ====== ====== ====== ===== ====== ====== ======== ==========

This table is the one the first sizing was made from, with Cc = 0.51 pF, a
440 uA second stage and the native nulling device alone. It has not been
recomputed for the present 0.43 pF and 460 uA, which came from the schematic
scans in the next section. Full pole-zero cancellation would need
Rz = (1 + C2/Cc) / gm2, about 690 ohm at tt_room. The first cell's native device
gave 560 ohm there. The present branch gives 685 ohm at tt_room (operating points
above), close to full cancellation. The first cell's extracted loop bench gave
69.6 deg at worst (``sf_cold``), against the two-pole estimate of 68 to 71 deg.

The current budget at the worst corner (``fs_hot``) is 1.26 mA of the 2.0 mA row:
0.28 mA in the first stage, 0.92 mA in the second stage and about 0.06 mA in the
replica, the error pair and the bias branches.

Settling and loop gain at fs_hot
--------------------------------

The first cell and commit 829babe settled slowest at ``fs_hot`` (9.41 ns
extracted, 8.51 ns on the schematic), while the other 14 corners took 4.0 to
7.2 ns. On the schematic a 4 mV step took 8.67 ns at ``fs_hot``, as long as the
0.4 V step, so the slow settling was linear and not slewing. From 3 ns after the
step the error fell by a factor of 2.3 per ns at ``fs_hot`` (a time constant of
1.2 ns), against a factor of 4.3 per ns at ``ff_hot``.

The cause was the nulling device. Its resistance rose from 406 ohm at ``sf_cold``
to 776 ohm at ``fs_hot``, which put the nulling zero low at ``fs_hot`` and left a
slow pole-zero pair in the closed loop there, and put it high at ``sf_cold``,
where the phase margin is lowest. That is why phase margin and settling had moved
together along one line whatever Cc, Rz or the pfet cascode. With an ideal
resistor of fixed value in place of the device (schematic, netlist of 829babe,
``signoff sim`` of the loop and settle benches), both ends improved at once:

============== ========== ========== ========== ==========
nulling        PM         settling   settling   settling
(ohm)          sf_cold    fs_hot     ff_hot     tt_room
               (deg)      (ns)       (ns)       (ns)
============== ========== ========== ========== ==========
native device  69.2       8.51       6.23       6.10
400            68.0       8.03       7.41       6.45
550            70.8       7.36       7.29       6.36
625            72.1       5.63       6.98       6.09
700            73.4       6.96       5.95       5.20
775            74.7       7.93       6.02       5.62
850            75.9       8.58       7.29       6.65
1000           78.4       9.58       8.52       7.93
============== ========== ========== ========== ==========

A 0.1 % settling time jumps by part of a ring's period when the last ring moves
across the band, so the columns are not smooth.

A fixed resistor alone would not be the triode NMOS in series with the Miller
capacitor that the requirements name, and the fresh review of that step found
that it costs phase margin at the hot corners with the passives low, because gm2
falls by about 24 % from cold to hot while a poly resistor barely moves (63.6 deg
at ss, 85 C with resistors and capacitors low, schematic). The branch is
therefore a native device of half the old resistance (4 um by 2 fingers) in
series with a 2.1 um poly resistor. It comes to 599 ohm at ``sf_cold`` and
804 ohm at ``fs_hot`` (operating points above), a ratio of 1.34 against 1.91 for
the native device alone. The phase margin this freed pays for a smaller Cc
(0.43 pF instead of 0.51 pF). xn2p and xn2n went from 0.5 um to 0.35 um, which
cuts their gate capacitance on o1 and lifts the second pole.

The loop gain at ``fs_hot`` is short because both stages lose gain there. At the
schematic operating point of the first cell the first stage gave about 22 dB,
limited by the pair's gm/gds of 13 with only 0.1 V of VSD margin. That margin is
vcmi + \|Vtp\| - o1 and does not grow without moving ``vcmi``. The second stage
gave about 54 dB, and the pfet cascode (gm/gds of 13 at 0.5 um) made its upper
half the weaker one (123 kohm against 326 kohm below). A longer pfet cascode
raises that half. The figures below are schematic runs of that step, with a
4.58 um poly nulling resistor and no native device, Cc of 0.43 pF and xn2 at
0.35 um. They give the loop gain at ``fs_hot`` at both supplies and the worst
phase margin over ``fs_hot``, ``sf_cold`` and ``ss_cold`` with resistors and
capacitors low:

============================== ========== ========== ==========
pfet cascode xpk2p, xpk2n      loop gain  loop gain  PM
                               1.5 V      1.425 V    (deg)
                               (dB)       (dB)
============================== ========== ========== ==========
12 um x 32, L 0.5 (829babe)    63.7       60.5       65.6
12 um x 40, L 0.7              65.4       62.5       64.7
12 um x 48, L 1.0              66.4       63.5       64.4
12 um x 56, L 1.0 (chosen)     66.9       64.0       64.0
12 um x 64, L 1.0              67.2       64.5       63.5
============================== ========== ========== ==========

Three other steps were simulated and left out. Doubling the length of every pfet
current source (10 um by 2 um units, with the 0.5 um cascode) gave 66.2 dB and
63.3 dB, but the gate area
on ``ibias`` grew fourfold and the 10 uA reference could not charge it in time:
start-up failed at ``sf_cold`` and at two of the four 1.425 V crossings. A wider
``vbpk`` diode (0.7 um and 1.0 um) lowered the 1.425 V loop gain to 63.0 dB and
61.0 dB. Raising the ``vbpk`` branch to 20 uA or 30 uA sped up its node but cost
supply current.

The common-mode error pair went from 16 um by 2 um to 8 um by 1 um with the same
finger counts. With the larger cascodes, the extracted start-up of that step at
``ss_cold`` with the resistors and capacitors high ended 12 mV over ``vcm``,
because the sense node ``cmo`` carried about 1.1 pF of xe2's gate behind the
520 kohm of the two sense resistors. On the schematic the outputs came down from
155 mV over ``vcm`` to 4 mV in the last 0.8 us of the run. A quarter of the gate
area brings the end figure to 1.4 mV on the schematic (8.2 mV with the old pair).

Common-mode feedback
--------------------

The output common mode is set by the current balance at ``o1p`` and ``o1n``. Each
pair half delivers half the tail current, and the loads plus the error pair must
sink exactly that much, because ``o1`` is a high-impedance node. Whatever share the
error pair has to carry, it can only carry it with its inputs unbalanced, so every
microampere that the loads and the tail drift apart over the corners shows up as
about 5 mV of output common-mode error.

We remove most of that drift with a replica. ``xptr``, ``xp1r``/``xp2r``, ``xncr``
and ``xnlr`` are one first-stage half at 1/14 of the current, with every device at
the main device's current density and the replica pair's gates on ``inp`` and
``inn``. ``xnlr``'s gate is tied to the top of its cascode (``nr``), so it runs at the
drain voltage of the real loads. The loads ``xnf1`` and ``xnf2`` and the error-pair
tail ``xet`` take their gates from ``nr``. When the tail sags at ``sf_cold`` the loads
sag with it, and the share left to the error pair stays close to 14 uA per side.

The outputs are averaged by the two 520 kohm sense resistors (150 fF across each
keeps the sense node fast) onto ``cmo``. The error pair compares ``cmo`` with ``vcm``.
Its ``vcm`` side is split into ``xe1p`` and ``xe1n``, whose drains sit on ``o1p`` and
``o1n``, and its ``cmo`` side ``xe2`` dumps into the diode ``xpd``, which holds its
drain near the voltage of ``o1`` so that both sides see a similar VDS. If the outputs
rise, ``xe2`` takes more of the tail, ``xe1p`` and ``xe1n`` sink less, ``o1`` rises and
the outputs come down. No current mirror sits inside this fast loop, which is why its
phase margin is far higher than before. The loop closes through both stages and
the Miller capacitors, so one loop defines the common mode of both.

The pfet-cascode bias ``vbpk`` is mirrored from ``vbnc`` and not from ``nr``, so that
the second stage keeps its current when the input common mode moves.

Beside this fast loop a slow trim moves ``nr`` itself until ``cmo`` equals
``vcm``, so that the error pair ends up balanced whatever the mismatch between
the replica and the loads (slow trim, below).

Common-mode loop compensation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The common-mode loop has a second path besides the error pair. The outputs return
to the op-amp inputs through the integrator's capacitors, the tail node follows
the inputs, and the current that charges the tail node's capacitance to the supply
(the tail device's drains and the pair's sources) is taken from the pair. So when
the outputs rise, ``o1`` falls, against the error pair's correction. This path grows
with frequency, while the error pair's path falls with frequency behind the Miller
capacitors. Together they behave like a right half-plane zero whose distance from
the crossover is set by the tail capacitance, the network's feedback factor and
Cc, and not by the error pair's gm. A smaller error pair therefore lowers the
crossover and the zero together and buys almost nothing back.

Three diagnostic runs on modified copies of the schematic of commit c0909f8 at
``sf_cold`` (loop bench, int network) show the split. With the tail device's drain
held at its DC voltage and its current copied into the tail node, the common-mode
phase at 31.6 MHz rose by 4.4 deg at 1.5 V and by 8.6 deg at 1.425 V. At 1.425 V
the tail device has only 0.13 V across it, so its output resistance falls and the
same path already lowers the common-mode loop gain at 100 kHz, by 5 dB. This is
why ``crossing_phase_margin_cm`` sat 5 to 6 deg below ``phase_margin_cm``. A 5
kohm resistor degenerating the error pair halved the crossover (13 MHz against
29.5 MHz) but gained only 0.7 deg, because the sense network's lag near 1 MHz then
costs more.

The cure feeds the sensed common mode forward into the first stage. ``xcfp`` and
``xcfn`` (40 fF MIM each) connect ``cmo`` to ``bp`` and ``bn``, the sources of the
first-stage nfet cascodes. When ``cmo`` rises, current flows into ``bp``, the
cascode sinks that much less from ``o1``, and ``o1`` rises, which is the error
pair's own sense. The capacitor's current grows with frequency like the tail
path's and cancels part of it. For differential signals ``cmo`` stays at AC
ground, so the capacitors only load ``bp`` and ``bn``, where the cascode's pole is
far above the differential crossover.

The capacitors also load ``cmo``. The sense capacitors then pass a smaller part of
a fast output movement, so the common-mode crossover falls, and the lag of the
sense network near 1 MHz deepens. The design review of this change (findings G1
to G3) showed what that costs with 76 fF: a slower common-mode recovery, a longer
tail after every common-mode disturbance, and a start-up after a 20 ns supply
ramp that took over 1 us at ``sf_cold`` and 1.425 V. Two changes answer it. The
sense resistors went from 140 um to 70 um (about 520 kohm each), which halves the
time constant of the sense network's slow tail, and the feedforward capacitors
went down to 40 fF. The shorter resistors load the outputs more and cost 1.0 to
1.5 dB of loop gain on the schematic.

The table gives the schematic figures with 70 um sense resistors for ideal
capacitors of 38 fF and 50 fF, the drawn 40 fF MIM capacitors (commit 75050fd)
and the drawn 76 fF ones (commit 24b68fd).
The phase margins are the worst over the four networks at ``sf_cold``, the
crossover and the least phase margin inside the band (where the loop gain is
over 0 dB) are those of the int network at ``ss_hot`` and 1.425 V, the common-mode
recovery is the time after a 0.4 V differential step until the output common
mode stays within 1 mV, the start-up time is the time from the start of a 20 ns
supply ramp until both outputs stay within 10 mV of ``vcm`` (hold network,
1.425 V), and the
last column is the ``cm_swing`` bench. The recovery and start-up figures come
from two decks of our own that are not part of the sign-off.

========== ====== ====== ========= ======= =========== ============ ========
capacitor  CM PM  CM PM  CM        CM PM   CM recovery start-up     cm_swing
           1.5 V  1.425  crossover in band ss_cold,    ss_cold,     fs_hot
           (deg)  V      (MHz)     (deg)   fs_hot (ns) sf_cold (ns) (mV)
========== ====== ====== ========= ======= =========== ============ ========
none       79.9   74.5   25.0      79.5    15.3, 18.7  661, 671     -0.0016
38 fF      84.3   78.8   20.4      74.0    19.5, 25.5  677, 697     -0.0030
40 fF MIM  84.4   78.9   20.3      73.8    19.7, 25.7  678, 699     -0.0030
50 fF      85.3   79.8   19.3      72.5    20.7, 27.1  685, 707     -0.0034
76 fF MIM  86.9   81.4   17.2      69.6    22.7, 30.3  702, 728     -0.0043
========== ====== ====== ========= ======= =========== ============ ========

Two cross-checks put these figures in scale. Our hand calculation of the
crossover without the capacitors, from the ``sf_cold`` operating point of the
error pair (0.24 mS from ``cmo`` to the two ``o1`` nodes together, so 0.12 mS into
each), a sense-network gain of 0.63 (300 fF of sense capacitance against 154 fF
of ``xe2`` gate and about 20 fF of wiring) and Cc of 0.43 pF, gives 28 MHz against
29.5 MHz in the simulated loop (commit c0909f8, ``sf_cold``, 1.5 V, int
network). The start-up deck and the sign-off start-up bench agree on the
extracted netlist at ``ss_cold`` and 1.425 V (low-supply crossings below).

With the old 140 um sense resistors and no feedforward (commit c0909f8) the same
decks gave a start-up time of 884 ns and 898 ns and a ``cm_swing`` of -0.0025 mV,
and with 140 um resistors and 76 fF 978 ns, 1005 ns and -0.0188 mV. The
``cm_swing`` bench reads the common mode 300 ns after its ramp ends, and with
140 um resistors and 76 fF the slow tail was still 19 uV there. Run on to 3 us,
the shift was 0.0002 mV with or without the capacitors (schematic, ``ss_hot``).

We chose 40 fF because it brings ``phase_margin_cm`` and
``crossing_phase_margin_cm`` back over their figures before the margin work with
about 2 deg to spare on the schematic, while keeping most of the common-mode
speed. Over the 15 corners and 16 combinations of the resistor and MIM corners on
the schematic, the worst common-mode phase margin is 82.3 deg (``sf_cold``, both
low) against 78.5 deg at commit c0909f8. In the same scan the differential phase
margin moved by -0.06 to +0.01 deg, settling by -0.15 to +0.09 ns, and the loop
gain fell by 0.97 to 1.49 dB, the cost of the shorter sense resistors. A larger
sense capacitor, the review's other proposal, loads the outputs for differential
signals. With ideal 75 fF capacitors, 140 um sense resistors and 10 um sense
capacitors our schematic run lost 0.6 deg of differential phase margin and failed
start-up at ``ss_cold`` with both passives high.

Common-mode figures
~~~~~~~~~~~~~~~~~~~

The output common mode below is the level at the end of the start-up bench (each
output, midpoint of its highest and lowest value over the last 200 ns, which lie
at most 6 uV apart), extracted, from ``signoff run signoff/opamp.toml --only spec``
on commit 75050fd. The 1.425 V rows are that run's ``crossing_startup`` cases. The
two outputs differ by up to 5.3 mV, a differential offset that the hold network
stores during the ramp, and the start-up row holds each output to 10 mV.

========== ====== ============ ============ =======
corner     vdd    outp - vcm   outn - vcm   started
           (V)    (mV)         (mV)
========== ====== ============ ============ =======
tt_cold    1.5    -1.5         -0.1         1
tt_room    1.5    -1.9         +0.1         1
tt_hot     1.5    -1.9         -0.1         1
ss_cold    1.5    -3.0         +2.3         1
ss_room    1.5    -1.7         +0.5         1
ss_hot     1.5    -2.1         +0.3         1
ff_cold    1.5    -2.4         -0.8         1
ff_room    1.5    -2.3         -0.8         1
ff_hot     1.5    -2.0         -0.8         1
sf_cold    1.5    -0.8         +0.6         1
sf_room    1.5    -1.1         +1.2         1
sf_hot     1.5    -0.7         +1.3         1
fs_cold    1.5    -3.9         -2.1         1
fs_room    1.5    -4.2         -2.2         1
fs_hot     1.5    -4.3         -2.7         1
ss_cold    1.425  -1.5         +3.3         1
sf_cold    1.425  -0.3         +1.6         1
ff_hot     1.425  -1.2         +0.3         1
fs_hot     1.425  -3.3         -1.5         1
========== ====== ============ ============ =======

Earlier attempts
~~~~~~~~~~~~~~~~

The first cell had fixed loads mirrored from a separate ``nb`` branch and an error
pair that drove a small controlled part of the loads through two mirrors. Its
output common mode sat from -72 to +86 mV off ``vcm``, and at ``sf_cold`` and 1.425 V
it had no working point. Four ways to raise that loop's DC gain were simulated on
the schematic, and none went into the cell.

1. A current-mirror load on the error pair, which gives a high-impedance ``e1``
   (five corners). The common-mode loop became unstable, with margins from -67
   to -77 deg.
2. The same load with a series RC from ``e1`` to ``vdd`` (a PI controller, five
   corners). The common-mode margins were 39 to 59 deg.
3. A separate slow integrating path (about 4 pF) beside the proportional one (five
   corners). The common-mode error fell to 4 mV and the small-signal margins to
   64 to 70 deg. The start-up transient then went into a slow limit cycle between
   the rails, with a period of about 2.5 us.
4. The same integrating path with its current limited to 40 uA by a mirror, and
   pfet current sources of 2 um length so that the tail sags less at sf, -20 C.
   At 15 corners the common-mode error stayed within 5.5 mV and the common-mode
   margin was 66 to 69 deg, but the start-up bench still ended at a rail at four
   corners (three of them at -20 C) and had not settled to 10 mV at seven of the
   others.

The fifth attempt is the present circuit, and we reached it in steps on the
schematic (15 corners, ngspice, a differential DC servo). The replica alone took
the error to -21 to -4 mV. The rest came from the error pair's own mirrors, so we
first made them more exact (cascoded diode, longer pfets), which brought the error
within 4 mV but cost the common-mode margin (51 to 63 deg), because each mirror
adds a pole inside the loop. An ideal transconductance in place of the error pair
gave 78 deg at the same gain, which is how we came to drop the mirrors and sink
the correction from ``o1`` directly.

Mismatch
~~~~~~~~

The fast loop alone is proportional, so a mismatch between the replica and the
main loads moves the output common mode in the same way that the corners used
to. The replica load ``xnlr`` is a single small device, and its spread dominates.
Before the slow trim (below), the output common mode with mismatch was far
outside 10 mV:

================================ ======= ======= ==============
run                              samples at a    others (mV)
                                         rail
================================ ======= ======= ==============
extracted, tt_room, 5d417e8      40      1       -132 to +122
schematic, tt, 1dc1bfb           10      2       -44 to +43
schematic, tt, 2149b48           10      2       -38 to +42
schematic, tt, first cell        10      1       -59 to +105
================================ ======= ======= ==============

The extracted run is ``signoff sim signoff/opamp.toml startup --samples 40 --corner
tt_room``. The schematic runs are ``tests/test_opamp_mismatch.py`` (a DC servo, ten
fixed seeds), the last one on the first cell's netlist (commit d19bd9c).

The first cell was no better. The fix needs DC gain ahead of the point where the
load currents disagree, which the slow trim of ``nr`` provides. With it the same
test's ten seeds lie from -6.6 to +8.0 mV, and seeds 1 to 20 give a sigma of
4.3 mV with one seed (15) at 10.1 mV (commit 8024475). The schematic test sets
``mult`` equal to ``m``, because the kit scales a device's
mismatch by its ``mult`` and the netlist writes fingers as ``m``. Extracted
netlists have one device per finger and need no such change.

Mismatch rows
~~~~~~~~~~~~~

The mismatch bench (``benches/opamp_mismatch.sp``) ramps the supply in 200 ns,
holds the op-amp in the hold network with a differential DC path, and reads the
outputs 1.3 us after the ramp. Ideal sources return the outputs' difference to
the inputs with the capacitors' ratio cia/(cia + coffset) and keep the inputs'
common mode at ``vcmi``, so the outputs sit apart by the input offset over that
feedback factor and the bench can print the offset too. It prints the output
common mode less ``vcm`` (``cm_mv``), the input offset (``offset_mv``) and
``alive``, which is 1 when both outputs are within 50 mV of ``vcm``.

The run starts from the powered-off state (``uic``). Without it, one sample of
30 at ``tt_room`` began from an operating point at vdd = 0 with hundreds of volts
inside the segments of the sense resistors and ``cmo`` at 13.9 V, and never left
it. The kit's xhigh_po model has a voltage-dependent body whose resistance turns
negative at tens of volts, which gives the solver such false solutions. The same
sample started from the powered-off state reads -3.2 mV.

With the slow trim the other benches met the same trap. One settle run at
``fs_hot`` solved its operating point with ``cmo`` near -7e14 V, and loop runs at
``ss_cold`` overflowed inside the xhigh_po model on the way to a solution, which
voids the run. The loop, settle and cmswing benches therefore give the solver
``.nodeset`` guesses of ``cmo`` at ``vcm`` and ``vt`` at 1.0 V, which it drops
once it has converged. A random fault draw at review halved ``xnk2n`` and met the
same overflow at ``ss_cold`` (loop) and at ``fs_hot`` with both passives high
(settle). We drew that copy (``xnk2n`` 8 um by 6 fingers, layout of commit
5640ab1, extracted) and ran the two benches as signoff writes them: the loop
bench gave 64.9, 63.3, 60.4 and 62.5 dB and phase margins of 80.9, 70.0, 77.3 and
70.3 deg in its four networks, and the settle bench 9.12 and 6.64 ns for the two
signs, each without an overflow, and the schematic copy likewise. The overflow
did not come back, so the benches were left as they are; a draw that brings it
back would show whether source stepping is needed. The loop bench also takes
each phase margin as its principal value, because the trim's integrator puts the common-mode loop near
-360 deg at 10 Hz at the hot corners, and the margin read 449 deg there before.

The rows are our own, each with 30 fixed-seed samples at ``tt_room`` and again at
``ss_cold`` with the supply at 1.425 V (``crossing_mismatch_...``):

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

The 20 mV comes from the output swing at 1.425 V. An output can rise until the
second stage's pfet cascode and source leave saturation, and fall until its nfet
source and cascode do. At 1.425 V the schematic's operating points
(``doc/opamp_points.sp``) leave these margins with the outputs at ``vcm``:

========== ============ ============
corner     up (V)       down (V)
========== ============ ============
ss_cold    0.395        0.557
sf_cold    0.408        0.560
ff_hot     0.274        0.478
fs_hot     0.253        0.472
========== ============ ============

A 0.4 V differential step moves each output by 0.2 V, so at ``fs_hot`` a common
mode 53 mV high takes the last of the upward margin. 20 mV at 3 sigma leaves
33 mV for the cascode's gain to fall off near its edge and for the output's
share of the differential offset, so the limit stays at 20 mV.

Before the trim the cell failed all of these rows. The CI form's run on commit
eea06af (design files of commit 75050fd) gave 15 of 30 samples within 50 mV at
both corners, a common mode of -644 to +682 mV (mean -+ 3 sigma) at ``tt_room``
and -668 to +724 mV at ``ss_cold`` and 1.425 V, with three samples at or near a
rail at each.

With the trim (below) every row is met. The figures are from the CI form's run
of ``signoff run signoff/opamp.toml`` on commit 8024475, and the release form
runs the same samples and gives the same figures. The range share is the
bench's reading of the steering resistor's drop against a kit resistor of the
same length at 5 uA, 100 % when the whole of both tails runs through one side.

======================== ======= ======= ============= ================ ============= ================
corner                   samples at a    common mode,  common mode,     range share,  input offset,
                                 rail    least and     mean -+ 3 sigma  mean -+ 3     mean -+ 3 sigma
                                         greatest (mV) (mV)             sigma (%)     (mV)
======================== ======= ======= ============= ================ ============= ================
tt_room                  30      0       -5.0, +6.3    -9.8 to +11.0    -38 to +30    -7.8 to +9.7
ss_cold, 1.425 V         30      0       -3.4, +8.2    -8.5 to +13.6    -39 to +32    -7.8 to +9.6
sf_cold, 1.425 V         30      0       -2.8, +17.1   -9.9 to +19.2    -36 to +31    -8.8 to +7.7
======================== ======= ======= ============= ================ ============= ================

The ``sf_cold`` line comes from our runs of the same 30 seeds with the bench deck
as signoff writes it, its corner changed from ss to sf, on the extracted cell of
commit 07811eb, with ``ngspice -b`` in each run folder. The release form now runs
that case (``crossing_mismatch_..._sf_cold`` in ``signoff/opamp.release.own.toml``),
and its run on commit 1e4423b gave -8.8 to +13.6 mV, inside the limit. The two
disagree: the deck that signoff wrote for sample 1, run again by us with
``ngspice -b run.sp`` in its folder, gives +10.45 mV where signoff's own run of it
printed +2.53 mV. We have not found why; until we do, the release form's figure is
the row's, and our -9.9 to +19.2 mV is the warning that the case sits close to
the limit. The CI form keeps ``ss_cold``, where the range share is worst, because
30 more extracted runs would take the op-amp past its share of CI's time.

The mean is +0.6 mV at ``tt_room``, +2.6 mV at ``ss_cold`` and +4.6 mV at
``sf_cold``. Without mismatch the trim leaves +1.6 mV, +3.6 mV and +3.4 mV, a
systematic offset of the trim amplifier, whose input pair and mirror sit at
unequal drain voltages (``ia`` against ``vt``): ``vt`` less ``ia`` is 0.18 V at
``tt_room``, 0.40 V at ``ss_cold`` and 0.39 V at ``sf_cold`` (both at 1.425 V), so
the systematic part is about 8.8 mV per volt of that difference at all three. It
is most of the mean at the cold corners, and the 3-sigma band at ``sf_cold`` sits
off centre by it. Balancing the trim amplifier's drains (a diode side that
follows ``vt``, or a longer mirror) would remove it; that belongs with the
engine-sized cell and has not been done. The spread (sigma 3.5 and 3.7 mV) is mostly the trim amplifier's own
mismatch. On the schematic, four times the area in both its input pair and its
mirror took the sigma from 4.7 to 2.6 mV, but those larger devices spoiled the
fast-ramp start-up (attempts below). The input offset at ``tt_room`` is the
stretch row's figure, and the one at ``ss_cold`` comes from the same samples'
logs.

We ran the operating point alone (``.op``, with the supply at its final value,
no solver guesses) on the same 60 samples, from copies of the bench's run
folders. It agrees with the ramp in every sample: no sample at a rail, and the
common mode and the range share within 0.01 mV and 0.01 % of the ramp's
reading at 1.5 us.

The trim's time constant is roughly 200 ns, from the 1 pF capacitor, about
3 uS in the trim amplifier and about 1.9 V of output common mode per volt of
``vt`` (the steering's 38 uS, times 12.5 at the loads, over the error pair's
0.24 mS).
To see that it does not cycle we ran the same 60 samples and both corners
without mismatch for 5 us (copies of the run folders, 2 ns step). From 3 us to
5 us the output common mode moved by at most 0.2 uV peak to peak in any sample
and ``vt`` by at most 1 uV. Between 1.5 us and 5 us the common mode moved by
at most 10 uV, so the bench's reading at 1.5 us is settled.

Slow trim
~~~~~~~~~

The proportional loop leaves every microampere of load mismatch as a few
millivolts of output common mode, so the cell now has a slow, integrating trim
beside it. The trim compares ``cmo`` with ``vcm`` and moves the replica's load
node ``nr`` until the two agree. The loads follow ``nr``, so the error pair ends
up balanced in every sample, and what is left of the common-mode error is the
trim amplifier's own offset.

The trim amplifier is a five-transistor OTA (nfet inputs ``xi1`` on ``cmo`` and
``xi2`` on ``vcm``, 2/4 um, pfet mirror 0.6/4 um, about 0.2 uA in ``xit``). Its
output ``vt`` carries one MIM capacitor ``xct`` of about 1 pF to ``vbnc``. ``vt``
drives one gate of a steering pair (``xs1``, ``xs2``), whose other gate is on
``vbnc``. Each side has a 5 uA tail, and a 30 um high_po resistor (about 30 kohm)
joins the sources ``s1`` and ``s2``, so ``vt`` has a linear range of about
+-0.15 V. The ``vbnc`` side returns its current into ``nr`` through a pfet
mirror, and the ``vt`` side sinks its current from ``nr`` through a pfet and
then an nfet mirror, so both steering drains sit at pfet diodes near 0.9 V. The
net current into ``nr`` is zero at mid-scale and bounded to about +-10 uA, and
one microampere at ``nr`` moves the loads' current by about 12.5 uA. When ``cmo``
rises, ``vt`` rises, the ``vt`` side sinks more from ``nr``, the loads sink less
from ``o1``, ``o1`` rises and the outputs come down.

Three details came from the attempts below. The capacitor returns to ``vbnc``,
which rises with the supply, so ``vt`` starts near mid-scale after a ramp
without a path to ``vdd`` and the steering sees supply ripple on ``vt`` and
``vbnc`` alike. The trim amplifier takes its tail bias through ``xso``, a pfet
switch whose gate is ``vbpk``. Until ``vbpk`` has come down after a supply ramp,
the second stage cannot work, the outputs sit low and an enabled trim would wind
``vt`` away from mid-scale. ``xpbk`` and ``xnbk`` have four fingers for the same
reason, so that ``vbpk`` comes down sooner. Last, ``xso`` and its mirror sit
beside ``xpbk`` in the layout's first row. With ``xso`` in the trim's own rows,
a ``vbpk`` trunk crossed ``inp``'s track (7.3 fF to ``inp`` against
0.5 fF to ``inn``). ``vbpk`` takes a kick from the output step, and the
asymmetric coupling left a slow differential tail that took settling at
``fs_hot`` with both passives high to 10.62 ns, and to 12.76 ns at 1.425 V.

The steering range at each corner comes from a schematic deck of our own (not
committed), which takes the bias, steering and mirror instances from
``netlist/opamp.spice`` of this commit, holds ``nr`` at 0.64 V (0.60 V at
``ff_hot``) and sweeps ``vt``. The reading is what the mismatch bench prints at
each end (the steering resistor's drop over a kit resistor of the same length
at 5 uA), so at the cold corners the bench understates the share in use by at
most a tenth.

=============== ======= ============ ============ =========== ===============
corner          vdd (V) sourcing     sinking      at          reading at the
                        into nr (uA) from nr (uA) mid-scale   ends (%)
                                                  (uA)
=============== ======= ============ ============ =========== ===============
tt_room         1.5     10.3         11.5         -0.18       -95, +106
ss_cold         1.425   9.3          10.0         -0.07       -90, +98
sf_cold         1.425   9.2          10.1         -0.24       -90, +97
ff_hot          1.425   10.9         12.1         -0.20       -99, +109
ff_hot          1.5     11.2         12.4         -0.20       -100, +110
fs_hot          1.425   10.9         11.7         -0.14       -99, +106
=============== ======= ============ ============ =========== ===============

In the version that the first design review worked (finding J1), the slow path
crossed the fast one near 1 MHz, about twenty times below the common-mode
crossover, so it cost little common-mode phase margin. Below that the loop is
conditionally stable: that review saw the common-mode phase at -174 to -175 deg
from 10 kHz to 300 kHz with 70 to 110 dB of gain, and the second review (K3)
found the same shape in the committed version. An overload that rails the
outputs for microseconds therefore overshoots once before it settles. With a DC
path on the inputs we found no lasting cycling (the 5 us runs in the mismatch
rows above, and both reviews' overload runs). A slower trim would push the
region down but wind up for longer, and a faster one would cost common-mode
margin and bring a slow common-mode tail into the settling window.

Two weaknesses remain (``doc/design_review.rst``, K1 to K3). With the op-amp
inputs floating on their capacitors and no DC path, a high output common mode
couples the inputs up, the input pair and its replica starve, and the fast loop
can latch at the cold corners (one of eight cold cases latched before the
trim). With the trim the latch turns into a lasting cycle between the rails in
five of the eight: ``tests/test_opamp_float_start.py`` ends 725 mV
from ``vcm`` at ``ss_cold``, 1.425 V (12.8 mV before the trim). The integrator
must therefore reset its op-amp inputs at power-up. After the inputs are held
at ``vdd`` for microseconds, the trim winds up to the supply and recovery takes
up to 1.9 us at -20 C. Both stand on the pending list.

Attempts before this one
~~~~~~~~~~~~~~~~~~~~~~~~

The first trim that was drawn and signed off, in the previous version of this
note, steered an nfet pair with a 1 pF pair of capacitors from ``vt`` to ``vdd``
and ``vss``, an 80 kohm steering resistor and the ``vt`` side sinking from ``nr``
directly. It met the
mismatch rows, but settling at ``fs_hot`` with both passives high came to
10.33 ns, its floating-input start-up latched deeper, supply ripple reached the
output common mode at about 0 dB, and its range figure understated the share in
use (design review H1 to H5). In this round the following versions were
simulated on the schematic and then extracted. The figures are from
``signoff sim`` and ``signoff run`` in the CI form on drawn versions that were not
committed.

- Capacitor to ``vbnc``, steering reference ``vbnc``, 50 kohm resistor and the
  ``vt`` side on ``nr`` directly: every row met once extracted, but a second
  drawing gave 22.5 mV of common mode at ``ss_cold``, 1.425 V, and the design
  review (J2) found that the ``vt`` side lost its headroom at the hot corners,
  where it could lower the loads by only 3.8 uA while the bench's reading
  showed 40 %.
- The same with larger trim amplifier devices (4/4 um inputs or 1.2/8 um
  mirror): the offset fell from 4.7 to 2.6 mV sigma, but the 20 ns supply ramp
  at ``ss_cold`` no longer came into the band in time, because the larger gates
  coupled the fast swing of ``cmo`` into the amplifier during start-up.
- The trim amplifier's bias taken from ``vbpk`` alone (a pfet on ``vbpk`` as
  the current source): at ``ss_cold`` and 1.425 V ``xnbk`` runs near triode and
  the trim was too weak, so one mismatch sample lost its working point.
- A stiffer ``vbnc`` (four times the current in its branch): start-up was
  faster, but the common-mode phase margin fell by 2 deg on the schematic.

Low-supply crossings
--------------------

The start-up, loop and settle benches run at 1.425 V at ``ss_cold``, ``sf_cold``,
``ff_hot`` and ``fs_hot`` as the rows ``crossing_startup``, ``crossing_loop_gain``,
``crossing_settling``, ``crossing_phase_margin`` and ``crossing_phase_margin_cm``.
The release form runs each row at all four corners
(``signoff/opamp.release.own.toml``). The CI form runs each at the corner that
comes out worst in the table below (``signoff/opamp.ci.own.toml``), and the
start-up row at ``ss_cold`` and ``sf_cold``. ``sf_cold`` had no working point at
1.425 V before the replica bias and now starts up like the other corners.

The figures are the worst over the four networks, extracted, from the release
form's run on commit 8024475 (``make signoff-release``).

========== ========= ========= ========= ========= ======= =======
corner     loop gain PM        PM, CM    settling  supply  started
           (dB)      (deg)     (deg)     (ns)      (mA)
========== ========= ========= ========= ========= ======= =======
ss_cold    73.5      72.5      83.8      5.76      1.170   1
sf_cold    73.0      71.9      78.7      5.96      1.130   1
ff_hot     66.8      72.4      91.9      7.28      1.292   1
fs_hot     62.1      75.0      91.8      6.39      1.316   1
========== ========= ========= ========= ========= ======= =======

The loop gain at ``fs_hot`` and 1.425 V was 58.6 dB before the pfet cascodes
grew, 63.7 dB before the slow trim and is now 62.1 dB, 2.1 dB over the row.
Before the trim (release form, commit 66696b0) the table read 80.8, 79.7, 69.5
and 63.7 dB of loop gain, 81.4, 77.5, 88.9 and 88.6 deg of common-mode margin
and 1.112 to 1.251 mA.

With the supply at 1.425 V and the resistors and MIM capacitors at their corners
as well, settling is slowest at ``fs_hot`` with both high. The row
``crossing_settling_passive`` holds this case, and it is now met with 9.71 ns
(10.07 ns before the trim, when it stood on the pending list). The bench network
keeps its sized values while the MIM corner moves Cc, which makes the bench
harder than the integrator, whose network capacitors move with the same corner
(see the passive corners below). The release form's run gives for the three
passive cases at 1.425 V:

================= =========
corner at 1.425 V settling
                  (ns)
================= =========
ff_hot_rlo_clo    8.58
sf_cold_rlo_clo   7.11
fs_hot_rhi_chi    9.71
================= =========

``crossing_startup_fast_ramp`` runs the same start-up bench at the four extremes
with a 20 ns supply ramp and the run cut to 1.02 us, so both outputs must stay
within 10 mV of ``vcm`` from 0.8 us to 1 us after the ramp. It came from the
design review of the common-mode feedforward (finding G3). All four corners
pass in the release form's run on commit 8024475. Rerunning its decks with the
outputs written out, both outputs are inside the band for good 782 ns after the
ramp starts at ``ss_cold``, 800 ns at ``sf_cold``, 406 ns at ``ff_hot`` and
382 ns at ``fs_hot``, against the window's 820 ns. Before the trim the two cold
corners came in at 810 and 785 ns.

Passive corners
---------------

The 15 corners of the specification all load the kit's typical resistors and MIM
capacitors. We ran every bench once more with the resistors and the capacitors
each at their low and high corner against ``ss_cold`` and ``ff_hot``, and with
both low at ``sf_cold`` and both high at ``fs_hot``, the two combinations that
came out worst on the schematic. In the names below ``rlo`` and ``rhi`` are the
resistor corner and ``clo`` and ``chi`` the capacitor corner. The figures are
extracted, from ``signoff sim`` runs of the loop, settle and start-up benches on
commit 75050fd with a copy of ``signoff/opamp.toml`` that adds the seven corners
which the sign-off leaves out. The other three gave the same figures in the
sign-off run above. Every row holds at every one of these corners. Settling is
the worse of the two step signs and the phase margins the worst over the four
networks.

================= ========= ========= ========= ========= =======
corner            loop gain PM        PM, CM    settling  started
                  (dB)      (deg)     (deg)     (ns)
================= ========= ========= ========= ========= =======
ss_cold_rlo_clo   81.6      66.7      83.6      6.76      1
ss_cold_rlo_chi   81.6      74.4      86.2      4.84      1
ss_cold_rhi_clo   83.5      68.3      84.7      5.04      1
ss_cold_rhi_chi   83.5      76.2      87.2      6.00      1
ff_hot_rlo_clo    71.2      67.7      87.5      7.87      1
ff_hot_rlo_chi    71.2      74.8      89.4      6.75      1
ff_hot_rhi_clo    72.2      69.0      88.6      6.31      1
ff_hot_rhi_chi    72.2      76.4      90.4      8.07      1
sf_cold_rlo_clo   80.5      66.0      81.7      6.96      1
fs_hot_rhi_chi    67.0      78.5      90.2      9.74      1
================= ========= ========= ========= ========= =======

The capacitor corner moves the phase margin by about 8 deg, because Cc moves
while the bench network stays at its sized values, and the resistor corner by
about 2 deg. Settling at ``fs_hot`` with both high is the closest case, 9.74 ns
against the 10 ns row, because the larger Cc and the larger nulling resistor
both slow the loop there. On the schematic, scaling the bench network with the
capacitor corner as well took that case to 6.8 ns, so the benches as they stand
are the harder case (commit 1dc1bfb). On the schematic of commit 75050fd,
``ss_hot`` with both low, which the first review pointed to, gave 65.2 deg and
7.88 ns, inside the figures above.

The release form keeps the three closest cases: both low at ``sf_cold`` and at
``ff_hot``, and both high at ``fs_hot``. The CI form keeps the two that hold a
row's worst figure, both low at ``sf_cold`` (phase margin) and both high at
``fs_hot`` (settling, and the catch of ``miller_shrink``). The other seven ran
once, in the runs above, and were not rerun with the slow trim. With the trim
the release form's run on commit 8024475 gives for the three it keeps:

================= ========= ========= ========= ========= =======
corner            loop gain PM        PM, CM    settling  started
                  (dB)      (deg)     (deg)     (ns)
================= ========= ========= ========= ========= =======
ff_hot_rlo_clo    68.1      67.6      90.9      7.88      1
sf_cold_rlo_clo   73.4      65.8      84.4      6.98      1
fs_hot_rhi_chi    64.9      78.4      93.1      9.50      1
================= ========= ========= ========= ========= =======

Faults
------

``miller_shrink`` divides the width of the native nulling devices xrp and xrn by
four, which raises their part of the nulling branch fourfold (from about 300 ohm
to 1.2 kohm at ``tt_room``). Before the fault was wired in, the patched schematic
was simulated with the loop bench at the 15 corners, and the phase margin fell to
40.0 deg at ``ss_hot`` and to 45 to 51 deg at ``ss_room`` and ``fs_room``. The
larger branch puts a pole 1/(Rz C1) near the crossover. ``pair_drain_short`` adds
a metal bar between o1p and o1n in the layout generator. LVS must fail.

Both faults run in each form. The table gives the extracted phase margin under
``miller_shrink`` (the worst of the four networks) at every corner of the CI
form and at the three lowest corners that only the release form runs, from the
CI and release forms' runs on commit 8024475. The CI form catches the fault at
``fs_hot`` with both passives high, 6.5 deg under the row, so that corner stays
in the CI form. ``pair_drain_short`` fails LVS in both forms (26 nfet_01v8_lvt
in the layout against 27 in the schematic, and o1p and o1n merged). Before the
slow trim (commit 88577c0 for the CI form, 66696b0 for the release form) the
same corners gave 52.05, 59.63, 64.89, 76.35, 82.02, 85.18, 85.21, 41.77, 50.13
and 61.52 deg.

================= ======= =========
corner            form    PM (deg)
================= ======= =========
fs_hot_rhi_chi    CI      53.46
fs_hot            CI      61.61
ss_cold           CI      66.60
sf_cold_rlo_clo   CI      76.20
sf_cold           CI      81.89
tt_room           CI      85.02
ff_hot            CI      85.08
ss_hot            release 42.49
ss_room           release 51.13
fs_room           release 63.49
================= ======= =========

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
its tail, and last the slow trim in two rows of its own (its capacitor, nfets
and steering resistor, then its pfets). The trim's enable switch and its
mirror sit beside ``xpbk`` in the first row. The cell is 126.9 um by 216.8 um
(123.4 um by 155.0 um before the trim).

The input pair is one diffusion. A dummy finger sits at each end, then groups of
six fingers in the order xp1, xp2, xp2, xp1. Every group begins and ends on a
source, so neighbouring groups share a ``tail`` contact, and the dummies' gates
and outer contacts are strapped to ``tail`` as well. Each group has its own gate
strap and drain bus and brings both up to the channel above, at positions that
mirror about the pair's centre.

``inp`` and ``inn`` are routed as a matched pair. Their tracks in a channel span
the same length, and their metal4 trunks and port stubs sit at mirrored positions
either side of the centre line, at the smallest offset where every other net's
track crosses both or neither. The extraction of commit 1dc1bfb gives 35.9 fF of
wiring on ``inp`` and 36.2 fF on ``inn``, 0.8 % apart. Commit 2149b48 had 28.9 fF
and 26.6 fF, 8.3 % apart.

Bench length
------------

The loop and settle benches were shortened so that the CI form fits its share of
CI's hour on two cores (``doc/budget.rst``). Three things made them slow. The
loop bench held one op-amp for each of its four networks, and ngspice's time to
read a deck grows faster than the number of extracted op-amps in it: 2.3 s for
one, 7.5 s for two, 19.5 s for four and 144 s for eight, measured on this
machine before any analysis runs. The loop bench's search for the unity-gain
crossings ran point by point in the control language, which cost about 80 s a
run. The settle bench ran a 2 us transient at a 1 ns step for the final value and
a 40 ns window at a fixed 10 ps step.

The loop bench now holds one op-amp and sets its side networks to hold, int,
dbl1 and dbl2 in turn with ``alter``. The amplifier's operating point does not
depend on those capacitors, so each network's four AC runs see the same
amplifier. The crossing search works on whole vectors. The settle bench takes
the rising and then the falling step on one op-amp, reads the final value from
a 2 us run at a 5 ns step, and keeps the 10 ps step for a window of 16 ns after
the step, 6 ns longer than the row allows. A 20 ps step in the window moved the
figure by 65 ps, so the step stayed. The differential output still moves by
about 30 uV between 40 ns and 2 us after the step (a slow tail near 80 ns), which
is 8 % of the 0.1 % band, so the final value must still come from a long run.

The table compares the two at ``fs_hot`` with both passives high, the slowest
settling case, with ``signoff sim ... --corner fs_hot_rhi_chi -j 1`` on commit
88577c0, once with the benches of commit d860203 and once with the present ones.
The bench figures are the worst of the four networks or of the two step signs.
Each run time is the whole ``signoff sim`` call over its two cases (1.5 V and
1.425 V) divided by two.

============================ =========== =========== ===========
figure at fs_hot_rhi_chi     d860203     present     difference
============================ =========== =========== ===========
loop gain (dB)               67.0101     67.0101     < 1e-6
phase margin (deg)           78.4900     78.4900     < 1e-6
common-mode PM (deg)         90.1764     90.1764     < 1e-6
settling (ns)                9.7419      9.7378      -0.0041
settling at 1.425 V (ns)     10.0731     10.0689     -0.0042
loop run (s)                 105         17.5
settle run (s)               118         23.5
============================ =========== =========== ===========

Sign-off results
----------------

These are the extracted figures of the release form (``make signoff-release``)
on commit 8024475, the worst over the 15 corners of the specification, the
three passive corners and the 1.425 V crossings, and it ends in SIGNOFF PASS.
The CI form of the same commit gives the same worst figure for every row that it
runs. Beside them stand the figures before the slow trim (release form, commit
66696b0, passive corners included; the design files of commit 75050fd) and
those of the first cell (commit b3fffdb, 15 corners only).

============================== ========= ============= ================ ============ =========
row                            limit     worst now     before the trim  first cell   margin
============================== ========= ============= ================ ============ =========
loop gain                      >= 60 dB  64.6 fs_hot   66.7 fs_hot      61.1 fs_hot  4.6 dB
phase margin                   >= 60 deg 65.8 sf_cold, 66.0 sf_cold,    69.6 sf_cold 5.8 deg
                                         both low      both low
common-mode phase margin       >= 60 deg 84.4 sf_cold, 81.7 sf_cold,    62.5 sf_cold 24.4 deg
                                         both low      both low
settling, 0.4 V to 0.1 %       <= 10 ns  9.50 fs_hot,  9.74 fs_hot,     9.42 fs_hot  0.50 ns
                                         both high     both high
supply current                 <= 2.0 mA 1.324 fs_hot  1.258 fs_hot     1.28 fs_hot  0.676 mA
start-up (1 or 0)              >= 1      1             1                0            met
cm_swing (own row)             10 mV     0.008         0.014            0.015        9.99 mV
crossing_startup               >= 1      1             1                none         met
crossing_startup_fast_ramp     >= 1      1             1                none         met
crossing_loop_gain             >= 60 dB  62.1 fs_hot   63.7 fs_hot      none         2.1 dB
crossing_settling              <= 10 ns  7.28 ff_hot   7.14 ff_hot      none         2.72 ns
crossing_phase_margin          >= 60 deg 71.9 sf_cold  72.0 sf_cold     none         11.9 deg
crossing_phase_margin_cm       >= 60 deg 78.7 sf_cold  77.5 sf_cold     none         18.7 deg
crossing_settling_passive      <= 10 ns  9.71 fs_hot,  10.07 fs_hot,    none         0.29 ns
                                         both high     both high
mismatch_alive                 every     30 of 30      15 of 30         none         met
mismatch_cm                    +-20 mV   -9.8 to +11.0 -644 to +682     none         9.0 mV
mismatch_range                 +-50 %    -38 to +30    none             none         12 %
crossing_mismatch_alive        every     30 of 30      15 of 30         none         met
crossing_mismatch_cm           +-20 mV   -8.5 to +13.6 -668 to +724     none         6.4 mV
crossing_mismatch_range        +-50 %    -39 to +32    none             none         11 %
mismatch_offset (stretch)      none      -7.8 to +9.7  -9.0 to +9.5     none         measured
area (stretch)                 none      27593 um2     19199 um2        14284 um2    measured
============================== ========= ============= ================ ============ =========

The mismatch figures before the trim come from commit eea06af (design files of
commit 75050fd), and ``crossing_settling_passive`` before the trim from
``signoff sim`` on commit 88577c0.

The trim trades some figures. The loop gain at ``fs_hot`` is 2.0 dB lower at
1.5 V and 1.6 dB lower at 1.425 V, the supply current is 66 uA higher (40 uA in
the trim, 30 uA more in the ``vbpk`` branch), and the differential phase margin
is 0.1 deg lower. On the schematic the loop gain at ``fs_hot`` is the same with
and without the trim (65.72 and 65.74 dB). With every extracted capacitance
removed, the cell before the trim and an earlier drawing of it gave 69.86 and
69.84 dB in the hold network at ``fs_hot``, against 70.36 and 69.18 dB with the
capacitances. So the loss comes from the extracted capacitances of the new
layout. In the drawings of this round the same figure moved between 64.6 and
66.7 dB as the trim's rows changed. Settling, the common-mode margins and
``crossing_settling_passive`` came out better, the last because the vbpk trunk
no longer couples into ``inp`` (slow trim, above).

The capacitances that cost the gain are those from each input to its own side's
first-stage output: 5.28 fF from ``inp`` to ``o1p`` and 5.45 fF from ``inn`` to
``o1n`` in the extraction of commit 5640ab1, where the input trunks run past the
o1 tracks. The pair drives o1 against its gate, so each of them is multiplied by
the first stage's gain (about 13 at ``fs_hot``) and appears as some 70 fF more
on the op-amp input. That lowers the feedback factor of every network, and the
loop gain with it, while the amplifier's own gain stays where it was. In the loop
bench at ``fs_hot`` (extracted netlist of commit 5640ab1, our runs of the bench
deck as signoff writes it):

=================================================== ======= ======= ======= =======
netlist                                             hold    int     dbl1    dbl2
                                                    (dB)    (dB)    (dB)    (dB)
=================================================== ======= ======= ======= =======
schematic                                           69.82   68.55   65.72   67.90
extracted                                           69.19   67.52   64.64   66.78
extracted, inp-o1p and inn-o1n removed              69.66   68.28   65.44   67.60
extracted, those and inp-inn (9.09 fF) removed      69.77   68.46   65.63   67.81
=================================================== ======= ======= ======= =======

The two couplings to o1 account for 0.80 of the 1.08 dB that the extraction
takes in dbl1, the coupling between the inputs (doubled for a differential
signal) for 0.19 dB, and the rest of the extracted capacitance for 0.09 dB.
The first trial cell drawn from the engine's sizes (engine note, "Toward the
engine-sized cell") has 3.72 fF from ``inp`` to ``o1p`` and a first stage of
lower gain, and its extraction took 0.34 dB in dbl1 at ``fs_hot`` (63.12 against
62.78 dB). Routing the input trunks clear of the o1 tracks, or shielding them,
is the layout's remedy; it has not been done.

Wire resistance
---------------

With ``parasitics = "rc"`` the extracted netlist grows from 706 to 12966 lines,
because every wire is cut into resistor segments, and a loop or settle run at one
corner takes tens of minutes instead of about two. We ran the loop bench at
``sf_cold`` on it (``signoff sim`` with a copy of ``signoff/opamp.toml`` that sets
``parasitics = "rc"``, design files of commit 1dc1bfb):

========================== ============= =============
figure at sf_cold           "c"           "rc"
========================== ============= =============
loop gain (dB)             84.4          39.2
phase margin (deg)         70.9          65.1
common-mode PM (deg)       80.3          80.3
supply current (mA)        1.108         1.042
========================== ============= =============

The loop gain is not the amplifier's. The loop bench sets the op-amp inputs with
1e12 ohm resistors and has no feedback at DC, so any offset is multiplied by the
full open-loop gain. The "c" netlist is exactly symmetric and has none. The "rc"
netlist carries a small systematic offset from unequal wire resistance (0.29 mV
between the outputs with a differential DC servo, ``sf_cold``), enough to drive
the outputs of the open loop into a rail, where the gain is low. With the same
servo its output common mode is 6.5 mV off ``vcm`` at ``sf_cold``, and the supply
current falls by about 3 % from the drop on the supply wiring. The phase margins
of the table come from the same railed operating point and cannot be compared
either. A loop bench that
closes the loop at DC would be needed to judge "rc" fairly, and a whole sign-off
with it would not fit in CI's hour, so ``signoff/opamp.toml`` keeps
capacitance-only extraction (``study:opamp_rc`` on the pending list).
The settle bench at ``fs_hot`` on the "rc" netlist had not finished after the
30 minutes that ``signoff sim`` allows a run, so there is no "rc" settling
figure. The "rc" runs were not repeated after the common-mode feedforward
and the shorter sense resistors.

Reproducing the numbers
-----------------------

``make`` rebuilds the netlist and the layout. ``signoff run signoff/opamp.toml``
gives the extracted figures. The operating points come from
``ngspice -b doc/opamp_points.sp``, after the corner's ``.lib`` and ``.temp`` lines
are added at the top of the deck.
