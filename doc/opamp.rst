Op-amp
======

The op-amp is a fully differential two-stage Miller amplifier. The first stage is
a pfet_01v8_lvt input pair with a pfet tail, nfet cascodes and nfet loads, with its
input common mode at ``vcmi`` = 0.45 V. The second stage is a common-source
nfet_01v8_lvt with a pfet current-source load, and both of its sides are cascoded.
Each output is compensated by Cc in series with a native nfet_03v3_nvt whose gate
is at ``vdd``. A 10 uA current sunk from ``ibias`` is mirrored to every branch.
The first-stage loads take their gate voltage from a scaled replica of one
first-stage half, and the common-mode feedback sinks its correction straight from
the first-stage outputs. The sizes were found from hand calculations on ngspice
operating points and are kept in ``sizes/opamp.toml``. The engine will size the
cell in a later release.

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
second stage              xn2p, xn2n             8 um x 12    0.5
second-stage nfet cascode xnk2p, xnk2n           8 um x 12    0.5
second-stage pfet cascode xpk2p, xpk2n           12 um x 32   0.5
second-stage pfet source  xp2p, xp2n             10 um x 46   1.0
nulling devices (native)  xrp, xrn               4 um x 1     0.5
Miller capacitors         xccp, xccn             15.84 (MIM)  15.84
sense resistors           xrsp, xrsn             xhigh_po     140
sense capacitors          xcsp, xcsn             8.5 (MIM)    8.5
error pair, vcm side      xe1p, xe1n             16 um x 2    2.0
error pair, sense side    xe2                    16 um x 4    2.0
error-pair tail           xet                    3.8 um x 3   0.5
error-pair dump diode     xpd                    2 um x 1     0.5
========================= ====================== ============ ==========

The Miller capacitors come to about 0.53 pF, the sense resistors to about 800 kohm
and the sense capacitors to about 150 fF.

The pfet current sources are built from one unit (10 um by 1 um, 10 uA), so the
tail carries 280 uA, the replica 20 uA and each second-stage branch 460 uA at the
typical corner. The loads sink 125 uA of each 140 uA first-stage branch, and the
error pair sinks the rest, about 14 uA from each side.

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

The nulling device is native. An nfet_01v8_lvt at the first-stage output with its
gate at ``vdd`` had only 0.02 V of overdrive at ss, -20 C in the first sizing
(threshold 0.78 V with the body effect), so the plan's fallback was taken. The
native device has 0.86 V or more of overdrive at every corner below.

Operating points
----------------

The figures come from ``doc/opamp_points.sp`` (inputs held at 0.45 V, sense ports
on the outputs) run with ngspice on ``netlist/opamp.spice`` of commit 2149b48 at
each corner, after the corner's ``.lib`` and ``.temp`` lines and the supply were
set. The headroom columns give the margin of VSD over VDSsat. The last four rows
are the low-supply crossings.

========== ====== ======= ======= ======= ========= ========= =========== ========
corner     vdd    supply  o1      tail    pair      tail      native      Rz
           (V)    (mA)    (V)     (V)     margin(V) margin(V) VGS-Vth (V) (ohm)
========== ====== ======= ======= ======= ========= ========= =========== ========
tt_room    1.5    1.210   0.629   1.150   0.346     0.167     1.011       563
ss_cold    1.5    1.156   0.673   1.275   0.462     0.073     0.854       515
ff_hot     1.5    1.258   0.584   1.013   0.213     0.268     1.187       629
sf_cold    1.5    1.128   0.612   1.313   0.572     0.041     1.030       406
fs_hot     1.5    1.278   0.646   0.973   0.095     0.296     1.006       776
ss_cold    1.425  1.132   0.673   1.257   0.448     0.015     0.779       550
sf_cold    1.425  1.093   0.611   1.293   0.557     -0.014    0.955       426
ff_hot     1.425  1.252   0.583   1.001   0.200     0.205     1.112       653
fs_hot     1.425  1.272   0.646   0.962   0.083     0.233     0.931       818
========== ====== ======= ======= ======= ========= ========= =========== ========

The two ends of the pair's window are visible here. At ``fs_hot`` the pair's drain
margin is under 0.1 V, and at ``sf_cold`` the tail has only 41 mV over its VDSsat
and delivers 233 uA instead of 280 uA. At ``sf_cold`` and 1.425 V the tail is just
in triode. The replica follows it there, so the cell keeps its working point.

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

This table is the one the first sizing was made from, with Cc = 0.51 pF and a
440 uA second stage. It has not been recomputed for the present 0.53 pF and
460 uA. Cc comes from the MIM model's 2 fF/um2 on the drawn size plus 0.15 um.
Full pole-zero cancellation would need Rz = (1 + C2/Cc) / gm2, about 690 ohm at
tt_room. The native device gives 560 ohm, which leaves the zero in the left
half-plane near 800 MHz and costs little. After extraction the loop bench gave
69.6 deg at worst (``sf_cold``), against the two-pole estimate of 68 to 71 deg.

The current budget at the worst corner (``fs_hot``) is 1.28 mA of the 2.0 mA row:
0.28 mA in the first stage, 0.92 mA in the second stage and about 0.08 mA in the
replica, the error pair and the bias branches.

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

The outputs are averaged by the two 800 kohm sense resistors (150 fF across each
keeps the sense node fast) onto ``cmo``. The error pair compares ``cmo`` with ``vcm``.
Its ``vcm`` side is split into ``xe1p`` and ``xe1n``, whose drains sit on ``o1p`` and
``o1n``, and its ``cmo`` side ``xe2`` dumps into the diode ``xpd``, which holds its
drain near the voltage of ``o1`` so that both sides see a similar VDS. If the outputs
rise, ``xe2`` takes more of the tail, ``xe1p`` and ``xe1n`` sink less, ``o1`` rises and
the outputs come down. No current mirror sits inside the loop, which is why its
phase margin is far higher than before. The loop closes through both stages and
the Miller capacitors, so one loop defines the common mode of both.

The pfet-cascode bias ``vbpk`` is mirrored from ``vbnc`` and not from ``nr``, so that
the second stage keeps its current when the input common mode moves.

Common-mode figures
~~~~~~~~~~~~~~~~~~~

The output common mode below is the level at the end of the start-up bench (both
outputs, last 200 ns), extracted, from ``signoff run signoff/opamp.toml`` on commit
2149b48. The 1.425 V rows are that run's ``crossing_startup`` cases. The two
outputs differ by 1.8 to 2.9 mV, a differential offset that the hold network
stores during the ramp, and the start-up row holds each output to 10 mV.

========== ====== ============ ============ =======
corner     vdd    outp - vcm   outn - vcm   started
           (V)    (mV)         (mV)
========== ====== ============ ============ =======
tt_cold    1.5    +3.0         +0.3         1
tt_room    1.5    +2.8         +0.1         1
tt_hot     1.5    +2.6         +0.2         1
ss_cold    1.5    +4.0         +1.2         1
ss_room    1.5    +3.6         +0.9         1
ss_hot     1.5    +3.2         +0.7         1
ff_cold    1.5    +1.9         -0.8         1
ff_room    1.5    +1.8         -0.7         1
ff_hot     1.5    +1.8         -0.4         1
sf_cold    1.5    +3.6         +0.8         1
sf_room    1.5    +3.7         +0.9         1
sf_hot     1.5    +3.8         +1.2         1
fs_cold    1.5    +1.7         -0.8         1
fs_room    1.5    +1.2         -1.1         1
fs_hot     1.5    +0.5         -1.2         1
ss_cold    1.425  +5.0         +2.3         1
sf_cold    1.425  +4.4         +1.7         1
ff_hot     1.425  +2.7         +0.6         1
fs_hot     1.425  +1.5         -0.1         1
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

The loop is still proportional, so a mismatch between the replica and the main
loads moves the output common mode in the same way that the corners used to. The
replica load ``xnlr`` is a single small device, and its spread dominates. With
mismatch the output common mode is far outside 10 mV:

================================ ======= ======= ==============
run                              samples at a    others (mV)
                                         rail
================================ ======= ======= ==============
extracted, tt_room, 5d417e8      40      1       -132 to +122
schematic, tt, 2149b48           10      2       -38 to +42
schematic, tt, first cell        10      1       -59 to +105
================================ ======= ======= ==============

The extracted run is ``signoff sim signoff/opamp.toml startup --samples 40 --corner
tt_room``. The schematic runs are ``tests/test_opamp_mismatch.py`` (a DC servo, ten
fixed seeds), the last one on the first cell's netlist (commit d19bd9c).

The first cell was no better. None of the op-amp's rows runs mismatch, but the
integrator will, so this stands as a miss (``misses:opamp_cm_mismatch``). The fix
needs DC gain ahead of the point where the load currents disagree, for example a
slow integrating trim of ``nr`` beside the present fast path, with the current range
to cover at least four sigma. The schematic test sets ``mult`` equal to ``m``,
because the kit scales a device's mismatch by its ``mult`` and the netlist writes
fingers as ``m``. Extracted netlists have one device per finger and need no such
change.

Low-supply crossings
--------------------

The start-up and loop benches run at 1.425 V at ``ss_cold``, ``sf_cold``, ``ff_hot``
and ``fs_hot`` as the rows ``crossing_startup``, ``crossing_loop_gain``,
``crossing_phase_margin`` and ``crossing_phase_margin_cm`` of
``signoff/opamp.toml``. ``sf_cold`` had no working point at 1.425 V before the
replica bias and now starts up like the other corners.

The figures are the worst over the four networks, extracted, from the same
sign-off run (commit 2149b48).

========== ========= ========= ========= ======= =======
corner     loop gain PM        PM, CM    supply  started
           (dB)      (deg)     (deg)     (mA)
========== ========= ========= ========= ======= =======
ss_cold    70.5      72.8      80.1      1.130   1
sf_cold    69.9      71.2      76.3      1.092   1
ff_hot     63.7      73.6      86.5      1.250   1
fs_hot     58.6      77.1      86.5      1.271   1
========== ========= ========= ========= ======= =======

The loop gain at ``fs_hot`` and 1.425 V is short of 60 dB and is on the pending
list. The second stage's pfet cascodes run out of room there, because ``vbpk`` is
set by a diode at a fixed current and does not follow the cascode's own VSG.

Faults
------

``miller_shrink`` divides the width of xrp and xrn by four. Before the fault was
wired in, the draft netlist was simulated with the loop bench at five corners.
The phase margin fell from 67 to 75 deg to 0 to 24 deg, a shift of 43 to 75 deg.
A fourfold Rz of about 2.2 kohm puts a pole 1/(Rz C1) near 230 MHz, close to the
crossover. ``pair_drain_short`` adds a metal bar between o1p and o1n in the layout
generator. LVS must fail.

Layout
------

``layout/opamp.tcl`` draws every device with the PDK's Magic generators and routes
them in rows. Each terminal goes up or down on its own metal2 stub to a metal3 track
in the channel, with metal4 trunks for nets that span channels. The input pair is
an ABBA row with a dummy finger at each end, and every matched pair is mirrored
about the centre line. A p+ ring tied to ``vss`` surrounds the cell. The cell is
118.1 um by 144.3 um. The error pair's vcm halves sit in the row of the
second-stage devices, next to ``o1``, and ``xe2`` and its tail sit in the bottom
row between the sense resistors. The extraction of commit 2149b48 still shows one
asymmetry that matters: inp carries 28.9 fF of wiring and inn 26.6 fF, because
their metal4 stubs take different paths to the bottom edge.

Sign-off results
----------------

These are the extracted figures of ``signoff run signoff/opamp.toml`` on commit
2149b48 over the 15 corners of the specification, beside those of the first cell
(commit b3fffdb).

============================== ========= ============ ============ =========
row                            limit     worst        first cell   status
============================== ========= ============ ============ =========
loop gain                      >= 60 dB  61.9 fs_hot  61.1 fs_hot  met
phase margin                   >= 60 deg 69.7 sf_cold 69.6 sf_cold met
common-mode phase margin       >= 60 deg 82.2 sf_cold 62.5 sf_cold met
settling, 0.4 V to 0.1 %       <= 10 ns  9.41 fs_hot  9.42 fs_hot  met
supply current                 <= 2.0 mA 1.277 fs_hot 1.28 fs_hot  met
start-up (1 or 0)              >= 1      1            0            met
cm_swing (own row)             10 mV     0.016 fs_hot 0.015 sf_hot met
crossing_startup               >= 1      1            none         met
crossing_loop_gain             >= 60 dB  58.6 fs_hot  none         pending
crossing_phase_margin          >= 60 deg 71.2 sf_cold none         met
crossing_phase_margin_cm       >= 60 deg 76.3 sf_cold none         met
area (stretch)                 none      17113 um2    14284 um2    measured
============================== ========= ============ ============ =========

Every row of the first cell is met at least as well, but the margins of the
binding rows are the same as before and thin: 1.9 dB of loop gain at ``fs_hot``,
0.6 ns of settling at ``fs_hot`` and 9.7 deg of phase margin at ``sf_cold``. The
Miller capacitors were set so that settling and phase margin both stay at least at
the first cell's figures. On the schematic the two move together along one line
whatever Cc, Rz or the pfet cascode's size, and only a larger second stage moved
that line a little. The common-mode figures are in the section above. The
own row ``cm_swing`` shows the common-mode shift with the outputs 0.4 V apart.

Reproducing the numbers
-----------------------

``make`` rebuilds the netlist and the layout. ``signoff run signoff/opamp.toml``
gives the extracted figures. The operating points come from
``ngspice -b doc/opamp_points.sp``, after the corner's ``.lib`` and ``.temp`` lines
are added at the top of the deck.
