Sizing engine
=============

The engine carries the companding integrator's feedback factor and loads in two
forms. The paper's form follows section III of "Syllabic companding
switched-capacitor baseband filter for WLAN 802.11a/g" and serves the proof of
its power figures. The block form describes our own network, switch by switch,
and is what the op-amp is sized against (below) and the network will be. Both
work per side in fF (``truscale/equations.py`` and ``truscale/network.py``).

Paper form
----------

``PaperStage`` is a ladder stage whose sampling capacitors are all Cs and whose
integrating capacitor is CI. It gives beta in phi1 and phi2 (equations 1 and 2),
the loads in both phases (equations 3 and 4), Cos (equation 6) and the same stage
without companding (equations 7 and 8). An intermediate stage has g1 and g2 up
to 2, and the input stage g1 up to 4.

Dummies hold beta equal over the gain states. At g1 the summing node gets
(g1_max - g1) Cs of dummy capacitance, so equation 2 sees g1_max units in every
state, and equation 6 is taken at g1_max. With Cs = 500 fF and CI = 2.5 Cs an
intermediate stage has beta = 5/11 = 0.4545 in both phases and Cos = 750 fF.
Without the dummies, beta of the input stage would be 0.556, 0.455 and 0.333 at
g1 = 1, 2 and 4.

Block form
----------

``Network`` holds one side's capacitors: the unit array (u1 = u2 = Cs, u3 = 2 Cs),
the halving dummy (h1 = h2 = Cs), CIa, CIb, the damping halves (Cd/2 each), Cos
and the next stage's array ``cnext``. The op-amp's input capacitance ``cin`` and
the parasitics at x, at the op-amp input and at the output (``cpx``, ``cpa``,
``cpo``) are inputs too. When the engine sizes the op-amp, ``cin`` is the input
pair's cgg from the device tables at each corner and ``cpa`` a 10 fF wiring
estimate.

Each configuration lists the capacitors between the output and x, the charged
and dummy capacitors on x, and what else hangs on the output.

============= ========================== ======================== ================
configuration feedback (output to x)     on x besides Cos         on the output
============= ========================== ======================== ================
hold          CIa, to the op-amp input   (x at vcmi)              nothing else
g1, g2, g4    CIa, CIb, Cd1, Cd2         whole array              cnext
halve2        CIa, CIb, Cd1, Cd2         u1, u3, h1               cnext
halve4        CIa, CIb, Cd1, Cd2         u3, h1, h2               cnext
double1_g1    CIa, Cd1                   u1, CIb                  cnext
double1_g2    CIa, Cd1                   u1, u2, CIb              cnext
double2_g1    CIa, Cd1                   whole array              cnext, CIb
double2_g2    CIa, Cd1                   whole array              cnext, CIb
============= ========================== ======================== ================

The suffix of an update cycle is the g1 it starts from. The dummy roles are kept
in one table (``DUMMIES``). For example, at g1 = 1 the units u2 and u3 sampled
``vcm`` and sit on x uncharged, and in a halving from g1 = 4 both halves of the
halving dummy replace u1 and u2. In the second doubling the previous selection
transfers and the other units are dummies, as in the charge-plan model, which
gives the plan's 4 Cs on x.

In phi2 the op-amp input sees Cos in series with Ca = Cin + Cpa, so

    beta = Cf / (Cf + Cx + Cos Ca / (Cos + Ca)) * Cos / (Cos + Ca)

where Cf is the feedback and Cx the capacitance on x with Cpx. In the hold phase
beta = CIa / (CIa + Cos + Ca). The load is Cpo, what else hangs on the output, and
Cf in series with everything from x to ground (CIa in series with Cos + Ca in the
hold phase).

``Network.with_equal_beta()`` solves Cos for beta(hold) = beta(g4). Beta in the
hold phase falls as Cos grows and beta in phi2 rises, so the root is unique.
Without Cin it is CIa times the array over Cf, 437.5 x 1400 / 1225 = 500 fF. With
Cin = 110 fF it is 600.9 fF, which is the op-amp review's finding that the present
600 fF matches only an input capacitance near 110 fF.

``truscale feedback --cin 250`` prints every configuration from the ``[network]``
table of ``sizes/opamp.toml``. At commit 5daf90e, with no parasitics:

============= ======== =========== ======= ========== =========
configuration feedback on x (fF)   beta    match to   load (fF)
              (fF)                         g4 (%)
============= ======== =========== ======= ========== =========
hold          437.5    \-          0.3398  +10.09     288.8
g1, g2, g4    1225.0   1400.0      0.3087  0          1389.3
halve2        1225.0   1400.0      0.3087  0          1389.3
halve4        1225.0   1400.0      0.3087  0          1389.3
double1_g1    612.5    787.5       0.2743  -11.15     1074.5
double1_g2    612.5    1137.5      0.2244  -27.29     1117.8
double2_g1    612.5    1400.0      0.1975  -36.01     1578.6
double2_g2    612.5    1400.0      0.1975  -36.01     1578.6
============= ======== =========== ======= ========== =========

Cos for equal beta is 682.6 fF there, with beta 0.3193 in both phases. With the
plan's Cos of 690 fF the engine gives 0.32, 0.28, 0.23 and 0.20 for the normal,
the two first-doubling and the second-doubling cycles, as in the plan's table.

Shifts of the planned faults
----------------------------

The network's faults are not wired in yet. The engine gives the beta shift that
each should cause, at the values above (Cos = 600 fF, Cin = 250 fF).

==================================== ========================================
fault                                shift
==================================== ========================================
dummy role of u2 removed at g1 = 1   beta at g1 = 1 rises by 14.3 %
dummy role of u3 removed at g1 = 1   beta at g1 = 1 rises by 33.3 %
second halving dummy (h2) removed    beta in ``halve4`` rises by 14.3 %, no
                                     other configuration moves
Cos halved to 300 fF                 beta in the hold phase rises by 30.4 %,
                                     in phi2 it falls by 21.6 %
==================================== ========================================

Power overhead
--------------

When beta falls by a factor x, the first stage needs x^2 times the current for
the same noise and settling, and when the load rises by y the second stage needs
y times its current. For an op-amp whose first stage takes a share s of the
power, the overhead is s x^2 + (1 - s) y. The paper takes the second stage as
dominant, so s = 0 by default.

x is the ratio of beta without companding (equation 7) to beta with it, and y
the ratio of the phi1 load at g2 = 2 (equation 3) to the load without
companding (equation 8). For the whole filter we count five integrators:

- With an expansion op-amp (section III), each integrator pays the overhead and
  the expansion op-amp costs one plain op-amp, so the filter's overhead is
  (5 o + 1) / 5.
- With non-inverting delay elements (section IV), each integrator and the
  expansion op-amp cost one plain op-amp, and each of the five delay elements
  drives the phi1 load of equation 3 and costs y, so the overhead is
  (5 + 1 + 5 y) / 5.

The saving is the ideal 16 (12 dB of dynamic range) over the overhead.

Proof
-----

``truscale proof`` (also ``make proof``, and run by ``make test``) recomputes the
paper's figures from Cs = 500 fF and CI = 2.5 Cs and fails if any lies outside
its tolerance. At commit 5daf90e it printed:

==================================== ======== ===== ========== ===========
figure                               truscale paper difference  section
==================================== ======== ===== ========== ===========
x^2, first-stage current             1.494    1.5   -0.4 %     III
y, second-stage current              2.455    2.5   -1.8 %     III
overhead of one op-amp               2.455    2.5   -1.8 %     III
overhead with the expansion op-amp   2.655    2.7   -1.7 %     III
saving with the expansion op-amp     6.027    5.9   +2.2 %     III
overhead with delay elements         3.655    3.7   -1.2 %     IV
saving with delay elements           4.378    4.3   +1.8 %     IV
==================================== ======== ===== ========== ===========

Every figure is held within 3 % of the paper's. The paper gives two digits and
rounds y to 2.5 before it computes the overheads, so its savings are 16/2.7 and
16/3.7. Our unrounded savings therefore come out about 2 % higher. In fractions
the figures are x^2 = 121/81, y = 27/11 and overheads of 146/55 and 201/55.

Op-amp sizing
-------------

``truscale size opamp`` sizes the op-amp's signal path from the device tables for
the network of ``sizes/opamp_network.toml`` and writes a complete sizes file.
``make`` runs it into ``build/rebuilt/sizes/opamp.toml`` and generates the netlist
and the bench values from it beside; ``make update`` copies the three over the
committed ``sizes/opamp.toml``, ``netlist/opamp.spice`` and
``benches/opamp_network.inc``, and signoff's ``[[rebuilt]]`` holds the committed
copies to the ones CI builds. The cell is drawn from these sizes since commit
86d35ec; the trials that led there are at the end of this section. The network
is that of the hand-sized cell (Cs = 350 fF, CI = 2.5 Cs, Cd = Cs, Cos = 600 fF,
next stage 2 Cs), and the engine takes beta and the load of every configuration
of the block form at every case, with Cin the pair's cgg at that case.

The model
~~~~~~~~~

The engine works on one side of the differential half circuit
(``truscale/amplifier.py``). Every signal-path device is drawn in fingers of the
tables' width, 5 um, because the kit's models are binned in W. At tt, 27 C,
VGS = 0.7 V and VDS = 0.6 V, ID/W of nfet_01v8_lvt at L = 0.15 um is 9.39, 14.8
and 16.9 uA/um at W = 1, 5 and 8 um, so a 5 um table scaled to another finger
width would be off by up to 37 %. The two bias diodes that set the cascode gates
keep the signed-off cell's geometry (vbnc from a 0.6 um by 2 um nfet at 10 uA, vbpk
from four 0.5 um by 0.5 um pfets at 40 uA), and ``make tables`` sweeps those two
widths at every corner as well. ``tests/test_amplifier.py`` runs the vbnc diode in
ngspice at the engine's VGS and gets its 10 uA within 3 %, and ``doc/tables.rst``
gives the same check for an 8 um and a 1 um finger.

At each of the 15 corners the engine solves the operating point from the tables
at an input common mode of 0.45 V and the output at ``vcm``. The pfet sources copy
the reference diode's VSG, and their current follows their own VDS, which is how
the tail loses current at the cold corners. The tail and the pair are solved
together, the second stage from the output down and up, and the cascode sources
from the bias diodes. The loads carry the branch less the error pair's share.
Resistors and MIM capacitors come from ``build/tables/passives.csv``, one ngspice
run for each of the kit's passive corners (low, nominal and high) at -20, 27 and
85 C. A case is a corner with its passives at one of those, 45 in all, and the
passive corners follow the specification's pairing (resistors and capacitors both
low or both high).

The node capacitances come from the tables too. The gate capacitances include the
overlaps, the junctions are the ``cdb`` and ``csb`` columns of a 5 um strip
(drains on every other contact, nf/2 + 1 strips), and the pair's transcapacitance
is the ``cdg`` column. Wiring is an estimate: 20 fF on o1, 20 fF on the output,
5 fF on the node between the nulling resistor and Cc, and 10 fF at the op-amp
input. Each output also carries the sense network, about 150 fF and one sense
resistor to ``cmo``, which is an AC ground for differential signals.

The small-signal model has four nodes per side: o1, the node between the nulling
branch and Cc, the output, and the second stage's cascode source. The nulling
branch is the native device's triode resistance (1/gds at VDS = 25 mV, its gate at
``vdd`` and its source at o1) plus the poly resistor. From this the engine
predicts:

=================== ===========================================================
figure              how
=================== ===========================================================
gm of each device   the tables at the device's operating point
GBW                 gm1 / (2π Cc)
second pole         gm2 Cc / (2π (C1 C2 + Cc (C1 + C2)))
nulling zero        1 / (2π Cc (1/gm2 - Rz)), negative in the left half plane
phase margin        the open loop beta A(jω) of the four-node model
settling            the closed loop's step response to 0.1 %, plus the time
                    lost to slewing where the linear response would need more
                    than one branch current into Cc or more than the
                    second-stage current into the output
loop gain           beta gm1 R1 gm2 R2, with cascode resistances from the tables
=================== ===========================================================

Against the test amplifier below (the engine's design at tt_room, commit
e6a4e65) the model's open loop has 2.2 degrees less phase lag than ngspice at
100 MHz and 4.1 degrees less at 200 MHz, with the magnitude within 3 %. In a trial
run before the transcapacitance and the cascode node were in the model, the
difference on an earlier design was 18 degrees at 200 MHz.

Sizing
~~~~~~

The targets are the rows less the errors that the engine's predictions showed
against the hand-sized cell's extracted benches (below):

=================== ========= ======== ===========================================
requirement         row       target   sized by
=================== ========= ======== ===========================================
settling            10 ns     9.5 ns   first-stage current at the slowest case
phase margin        60 deg    64 deg   second-stage current at the case of least
                                       margin, with Rz following gm2
loop gain           60 dB     62.0 dB  the second stage's input device, widened
                                       until the gain holds in the op-amp's four
                                       bench networks at every case
supply current      2.0 mA    2.0 mA   the least of all designs that meet the rest
bias charge         none      300 ns   the sources' density and length: the 10 uA
                                       reference must bring the ibias line to its
                                       working point within 300 ns
headroom            none      0 V      VDS at least 2 ID/gm for every device, at
                                       every corner
nulling overdrive   none      0.15 V   the native device at every corner
nulling spread      none      1.35     greatest over least branch resistance over
                                       the corners, passives nominal
=================== ========= ======== ===========================================

The procedure (``truscale/sizing.py``) is:

1. A first design at tt_room from a starting gm/ID for each class: cascodes 14,
   loads 10, second stage 12 and pfet cascode 10, with the pair's gm/ID and Cc
   given.
2. The headroom at its worst corner. The device with the least margin moves the
   width that lifts it: the tail's margin rises as the pair widens, the pair's
   drain margin as the second stage widens (o1 falls), and each cascode's width
   trades its own margin against the device below it. A width that would have to
   move both ways stops the engine with the device and the corner.
3. Rz at the typical case: (1 + C2/Cc)/gm2 for the heaviest load of any
   configuration, half of it native (whole fingers) and the rest poly.
4. The case that settles slowest and the case of least phase margin, found by
   evaluating every case. For each second-stage current on a scan from 0.4 to 2.6
   times the present one, the least first stage that settles within the target at
   the slowest case. Settling is not monotonic in the first-stage current (the
   margin falls as the crossover rises), so the scale is scanned upwards and the
   first crossing refined. Of the designs whose margin holds at the weak case, the
   one of least supply current is kept. Steps 2 to 4 repeat until the design no
   longer changes.
5. The check over all 45 cases and every configuration of the block form (hold,
   g1, g2, g4, both halvings and the four update cycles). The settling target is
   held in the normal phi2 states only. The loop gain is held in the op-amp's own
   bench networks (hold, int, dbl1 and dbl2), where its rows are measured.

   The integrator's settling row covers the doubling cycles too, and there
   the op-amp as now sized misses 10 ns, because the loop's crossover scales
   with beta (0.20 to 0.27 in the doubling cycles, 0.31 in the normal phase).
   In our runs of the op-amp's settle bench on the extracted cell of commit
   64eecd5, with the network and the drive changed to each doubling, the slower
   step took 9.73 ns at tt_room and 11.87 ns at fs_hot in the first doubling
   from g1 = 2 (the loop bench's dbl1 network), and 10.03 and 12.76 ns in the
   second doubling (4 cs on x, cnext + cib on the output), against 6.09 and
   7.58 ns in the int network. Both miss at ff_hot as well and stay under
   9.1 ns at ss_cold and sf_cold. The loop bench's dbl2 network puts 2 cs on x
   and settles within 7.9 ns at those five corners, so it does not stand for
   the second doubling.

Between steps 2 and 3 the loop gain is lifted where it falls short: the second
stage's input device is widened by a tenth at a time, which lowers o1 and so gives
the pair more VDS, and the headroom step runs again after each widening.

Every requirement is held at the 15 corners with the passives nominal, low and
high, and at the specification's low-supply crossings: the four extremes at
1.425 V with the same three passive corners (``fs_hot_vdd_1.425`` and so on), 57
cases in all. The pfets are drawn in fingers of 8 um (pair), 12 um (cascode) and
10 um (sources), and ``make tables`` sweeps those widths at every corner; the
nfets keep 5 um. The pfet cascode's L is tried from 1.5 um.
Each of these came from a trial cell (below, "Toward the engine-sized cell").
Before them, the loop gain target was 61.5 dB in every configuration of the
block form, the bias line had no requirement, the engine sized at 1.5 V only and
every finger was 5 um wide. The native nulling device is drawn in 3 um fingers
and the sources may be 0.75 um long, and Cc is tried from 14 um (below).

The lengths come first: pair L 0.75 or 1 um, pfet cascode 1.5, 2 or 1 um, pfet
sources 0.75 or 1 um with 1 or 2 reference fingers of 10 um for the 10 uA, in
that order, each sized at a pair gm/ID of 8 and Cc of 14 um until every
requirement holds. With those lengths the engine then tries Cc of 13, 12 and
15 um and a pair gm/ID of 7, 9 and 10, one at a time, and keeps the design of
least supply current. Any requirement that no design meets stops the command
with the requirement and the case, and nothing is written. For example
``truscale size opamp --lengths 0.75,1.5,1,1 --settling-ns 2`` stops with
``settling: 2 ns is not reached at fs_hot_rhi_chi_vdd_1.425``.

The run at commit e6a4e65 took 37.1 s on one core. Three length sets fell short
of loop gain at fs_hot_rlo_clo (60.1 to 61.3 dB), one of them also of the nulling
spread (1.40), before the fourth met every requirement. The worst cases were:

=================== ================== ========== ======== ===========================
requirement         worst case         figure     target   where
=================== ================== ========== ======== ===========================
phase margin        sf_hot_rlo_clo     65.2 deg   64       g1 (every phi2 state alike)
loop gain           fs_hot_rlo_clo     62.19 dB   61.5     second doubling
settling            fs_hot_rhi_chi     9.41 ns    9.5      g1
supply current      fs_hot             1.437 mA   2.0
headroom            sf_cold            8 mV       0        the tail
nulling overdrive   fs_cold            0.80 V     0.15
nulling spread      ss_hot / ff_cold   1.328      1.35
=================== ================== ========== ======== ===========================

These are the corners that the plan expects: the margin is least with both
passives low, settling slowest at fs, 85 C with both high, and the loop gain
least where both stages lose gain, hot. The tail's headroom is least at sf_cold,
where the hand-sized cell's tail has only 41 mV over its saturation voltage. The
engine found them by evaluating every case, not by name.

The engine's sizes beside the hand sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========== ============ ========= =========== ======== ===========================================
device      engine       engine L  hand        hand L   why they differ
            W x fingers  (um)      W x fingers (um)
=========== ============ ========= =========== ======== ===========================================
xpb         5 x 4        1.5       10 x 1      1        the engine halves the sources' current
                                                        density and lengthens them for the tail's
                                                        headroom and the second stage's gain
xpt         5 x 64       1.5       10 x 28     1        154 uA against 264 uA: a smaller pair
                                                        keeps Cin, and so beta, up
xp1         5 x 11       0.75      8 x 12      0.7      gm/ID 9.4 at tt_room against 10.1; L on
                                                        the tables' grid
xnc1        5 x 4        0.5       6 x 3       0.5      less branch current
xnf1        5 x 2        0.5       4.16 x 6    0.5      less branch current
xn2p        5 x 17       0.35      8 x 12      0.35     569 uA against 428 uA: the second pole
                                                        carries the margin that the smaller Cc
                                                        needs
xnk2p       5 x 30       0.5       8 x 12      0.5      follows the second-stage current
xpk2p       5 x 147      1         12 x 56     1        follows the second-stage current
xp2p        5 x 240      1.5       10 x 46     1        as xpb
xrp         5 x 1        0.5       4 x 2       0.5      one finger is the least native share
xrzp        L 5.06       -         L 2.1       -        Rz of 1195 ohm at tt_room against 678 ohm,
                                                        for the smaller Cc
xccp        11 x 11      -         14.5 x 14.5 -        249 fF against 429 fF
=========== ============ ========= =========== ======== ===========================================

The engine trades first-stage current for second-stage current: 1.437 mA at its
worst case against a prediction of 1.284 mA for the hand cell (1.324 mA in the
hand cell's extracted sign-off), because it holds the phase margin and the loop
gain at all 45 cases with 4 degrees and 1.5 dB of room for the prediction
errors. The currents above are both the engine's figures at tt_room.

The auxiliary circuits keep the signed-off cell's ratios: a replica of a seventh
of one half and an error pair that sinks a tenth of each branch. At commit
e6a4e65 they were drawn in whole fingers, so in this design the replica's load
and the error pair's tail came to one finger each, half of a load of two fingers,
and the error pair sank a fifth of the branch. They are now drawn by width (below,
"Toward the engine-sized cell"). The sizes file records both the intended and the
drawn ratios, and the engine's model uses the drawn share. The bias branches,
the sense and feedforward capacitors and the trim keep their hand sizes.

Predictions
~~~~~~~~~~~

In the g4 network, from the run at commit e6a4e65:

=============== ====== ====== ===== ====== ====== ====== ====== ====== ====== ======== ======
case            gm1    gm2    Cc    Rz     GBW    p2     zero   fc     PM     settling supply
                (mS)   (mS)   (fF)  (ohm)  (MHz)  (MHz)  (MHz)  (MHz)  (deg)  (ns)     (mA)
=============== ====== ====== ===== ====== ====== ====== ====== ====== ====== ======== ======
tt_room         0.725  7.532  249   1195   464    330    -603   153    72.4   5.04     1.386
fs_hot          0.601  6.953  249   1392   385    304    -513   118    75.7   7.33     1.437
fs_hot_rhi_chi  0.601  6.953  282   1493   339    321    -418   107    80.5   9.41     1.437
fs_hot_rlo_clo  0.601  6.953  218   1285   440    286    -641   131    70.3   4.14     1.437
sf_cold         0.786  8.123  249   1052   503    355    -689   170    71.8   4.21     1.334
sf_hot_rlo_clo  0.673  6.844  218   1159   493    279    -722   156    65.2   4.60     1.391
=============== ====== ====== ===== ====== ====== ====== ====== ====== ====== ======== ======

Test amplifier
~~~~~~~~~~~~~~

``truscale check opamp`` (``make engine-check``, run by ``make test``) generates
the engine's own amplifier at one case and simulates it in ngspice
(``truscale/testamp.py``). It is one side of the signal path with the engine's
fingers, the two bias diodes fed from bench current sources, and the reference.
The tail node and the bias nodes, which carry no differential signal, are held by
1 F bench capacitors, and a bench loop on the loads' gate, open above a nanohertz,
holds the output at ``vcm``. The error pair's share is a bench current sink on o1,
and the output carries the network load of g4 as a capacitor.

The amplifier run prints gm of each device at the operating point and \|A\| f at
10 MHz as GBW. For the second pole a second run puts Cc straight from o1 to the
output, the form that the expression describes, and drives o1 with an AC current,
so that the pair's transcapacitance stays out. Three poles and a right-half-plane
zero are fitted to its sweep from 10 Hz to 1 GHz (the fit must describe every
point within 0.1 in the natural log), and the second pole is compared with the
expression evaluated without the native device's capacitance on o1. Every figure
must agree within 25 %. A figure that ngspice does not print once, an unreadable
sweep, a fit that does not describe it, or a case that the engine cannot predict
fails the check.

At commit 96e7bd1, on the engine's sizes of commit e6a4e65:

=========== ============= ============= ========= ============= ============= ========
figure      tt_room       ngspice       error     fs_hot        ngspice       error
=========== ============= ============= ========= ============= ============= ========
gm xp1      0.7248 mS     0.7266 mS     -0.2 %    0.6012 mS     0.6025 mS     -0.2 %
gm xnc1     0.9453 mS     0.9491 mS     -0.4 %    0.8776 mS     0.88 mS       -0.3 %
gm xnf1     0.7293 mS     0.7312 mS     -0.3 %    0.6784 mS     0.679 mS      -0.1 %
gm xn2p     7.532 mS      7.545 mS      -0.2 %    6.953 mS      6.978 mS      -0.4 %
gm xnk2p    8.22 mS       8.238 mS      -0.2 %    7.52 mS       7.56 mS       -0.5 %
gm xpk2p    5.932 mS      5.94 mS       -0.1 %    5.052 mS      5.069 mS      -0.3 %
gm xp2p     5.513 mS      5.519 mS      -0.1 %    4.679 mS      4.706 mS      -0.6 %
GBW         463.9 MHz     449.4 MHz     +3.2 %    384.8 MHz     352.5 MHz     +9.2 %
p2          334.1 MHz     326 MHz       +2.5 %    308.4 MHz     315.8 MHz     -2.3 %
=========== ============= ============= ========= ============= ============= ========

The largest error is GBW at fs_hot, +9.2 %. There the first stage's output
resistance is low (the pair works at 0.31 V of VSD), and its conductance adds to
the Miller path's, so \|A\| f falls short of gm1 / (2π Cc). The engine's own open
loop gives 354 MHz there at 10 MHz.

Two earlier forms of the bench were wrong and are worth knowing. With the bias
nodes left to their diodes, the half circuit's pfet cascode gates moved with the
signal, which the differential circuit cancels, and the second pole came out
25 % low. And ngspice's pole-zero analysis of the transistor deck returned the
same pole pair at 1e8 rad/s some 50 times, so the poles come from the fit.

Against the hand cell's benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``truscale predict opamp --sizes sizes/opamp.toml --case tt_room --case fs_hot``
evaluates the hand-sized cell with the engine's model, for the four networks of
the op-amp's own loop bench. The hand cell's widths and lengths are off the
tables' grid, so tables were built for them at the corners below
(``truscale tables --device pfet_01v8_lvt --length 0.7 --width 8 --corner tt_room
--corner fs_hot`` and likewise for each signal-path device). The benches are the
extracted cell of commit 63afad6 in the CI form. The engine's figures are from
commit e6a4e65.

===================== ========= ========= ======= ========= ========= =======
network and corner    PM        PM        error   gain      gain      error
                      engine    bench             engine    bench
                      (deg)     (deg)     (deg)   (dB)      (dB)      (dB)
===================== ========= ========= ======= ========= ========= =======
hold, tt_room         86.9      83.3      +3.6    79.2      76.9      +2.3
int, tt_room          73.6      71.8      +1.8    78.3      75.0      +3.3
dbl1, tt_room         80.3      78.8      +1.5    75.5      72.1      +3.4
dbl2, tt_room         73.5      72.0      +1.5    77.8      74.2      +3.6
hold, fs_hot          87.7      84.3      +3.4    69.9      69.2      +0.7
int, fs_hot           76.4      74.6      +1.8    68.8      67.5      +1.3
dbl1, fs_hot          82.1      80.7      +1.4    66.0      64.6      +1.4
dbl2, fs_hot          76.4      74.9      +1.5    68.2      66.8      +1.4
int, sf_cold_rlo_clo  67.3      65.8      +1.5    80.3      76.3      +4.0
===================== ========= ========= ======= ========= ========= =======

==================== =============== ================ ==========
corner               settling engine settling bench   error
                     (ns)            (ns, both signs)
==================== =============== ================ ==========
tt_room              4.96            5.96, 5.75       -17 %, -14 %
fs_hot               7.29            6.02, 6.89       +21 %, +6 %
fs_hot_rhi_chi       9.32            9.48, 9.50       -2 %
sf_cold_rlo_clo      4.44            6.96, 6.98       -36 %
==================== =============== ================ ==========

The engine is optimistic by 1.4 to 3.6 degrees of phase margin and by 0.7 to
4.0 dB of loop gain (1.4 dB at most where the gain is least, at fs_hot), which is
where the targets' room comes from. The settling time is close at the slowest
case, fs_hot with both passives high, and off by up to 36 % elsewhere. The
engine's step response is a linear one of a four-node model, and the bench's
0.1 % band catches the last ring of a step that also moves the common mode, so
the engine's settling figure is trusted at the slowest case only.

Run time and a plain grid search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``truscale size opamp`` prints its own run time. It runs the attempts of each
step side by side on the usable cores, with every table read before the workers
fork, and the outcome is the one that a run in order gives. In the pinned CI run
of commit a78fc3b it took 22.7 s on two cores.

``truscale size opamp --grid-search`` then runs a plain grid search over the same
tables and requirements, and prints both run times. The grid holds every length
set of the engine, the same four pair gm/ID values and four Cc sizes, a branch
current of 60 to 200 uA in 20 uA steps and a second-stage current of 200 to
700 uA in 50 uA steps, 33 792 points. Each point starts from the same first design
with the same Rz rule and is checked at every case in the cases' own order,
stopping at its first miss. For the comparison the engine runs on one core as
well. At commit e6a4e65 on one core each:

=================== ============ ================= =============================
search              run time     designs checked   least supply current
=================== ============ ================= =============================
engine              37.1 s       33 evaluations    1.437 mA
grid                1 710.5 s    33 792 points,    1.444 mA
                                 14 meet every
                                 requirement
=================== ============ ================= =============================

The grid search took 46.2 times as long and found a design 0.5 % worse in
current. It is coarser than the engine in the stage currents, and its widths are
those of the first design, without the engine's headroom steps.

The pfet_table_for_nfet fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/pfet_table_for_nfet.patch`` makes the engine read the pfet table
for every nfet of the signal path. It is a ``[[fault]]`` of
``signoff/opamp.toml`` whose command is ``make engine-check`` and whose text is
``prediction check: FAIL``. Before it was wired in, the check on a patched copy
at commit eff6d51 gave gm of xnc1, xnf1, xn2p and xnk2p 50 to 60 % low and the
second pole 55 % low at tt_room, and no operating point at fs_hot. At commit
96e7bd1 the same run gives 50.1 to 59.8 % and 54.9 % low, and at fs_hot the
misread first-stage cascode's source does not settle. ``signoff run
signoff/opamp.toml --only faults`` caught it at commit eff6d51, with
miller_shrink and pair_drain_short, and CI runs it on every landing.

Toward the engine-sized cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three trial cells were drawn from the engine's sizes before the cell was
rebuilt from them. Their sizes were written under ``build/`` and not committed,
and the figures here come from those runs. Our own runs of signoff's bench decks
before the third trial used ngspice without signoff's start-up file, which sets
``ngbehavior=hsa``; that changes the mismatch draw, so the mismatch samples of the
first two trials below are not the samples that signoff draws, though their loop,
settle and start-up figures agreed with signoff's where both were run. From the
third trial on, our runs used signoff's start-up file.

**First trial.** The engine of commit 5640ab1, with the pair rounded up to twelve
fingers, because the layout draws the pair A B B A with a dummy at each end and
even groups (``lay::pair``), so each side takes a multiple of four fingers. The
engine now rounds the pair so. The layout generator drew the cell as it stood:
550.9 um by 184.8 um, DRC and LVS clean, extraction passed. The CI form of
``signoff run signoff/opamp.toml`` then met 10 of its 21 rows. It missed:

========================== ========================== ================ ======
row                        case                       figure           limit
========================== ========================== ================ ======
settling                   fs_hot_rhi_chi             10.45 ns         10
startup                    ss_cold                    outputs at       band
                                                      0.72 to 1.09 V
crossing_startup (and the  ss_cold, 1.425 V           not started      band
fast ramp)
crossing_loop_gain         fs_hot, 1.425 V            59.15 dB         60
crossing_settling_passive  fs_hot_rhi_chi, 1.425 V    10.63 ns         10
mismatch_alive, _cm        tt_room                    sample 5 lost,   every,
                                                      117 mV           20 mV
crossing_mismatch_alive,   ss_cold, 1.425 V           23 of 30 lost,   every,
_cm, _range                                           -1326 mV, 65 %   20 mV,
                                                                       50 %
========================== ========================== ================ ======

The miller_shrink fault's patch no longer applied to the new sizes file. Reading
the runs gave three causes, and the engine was corrected for two of them:

- The replica's cascode and load were copied at a seventh of the branch, but the
  loads carry the branch less the error pair's tenth. The replica therefore set
  the loads to sink the whole branch, and both common-mode loops spent their
  range on it. The copies are now drawn at the intended ratio by width (whole
  fingers where they come within 1 %, else the nearest count of narrower fingers,
  at least 0.5 um), with the replica's cascode and load at a seventh over 0.9. In
  the schematic of the first trial with this correction, start-up at ss_cold came
  up at 1.5 V and at 1.425 V, and four of six mismatch samples at ss_cold and
  1.425 V held their working point (samples 4 and 5 did not).
- The ibias line. The sources were 2.5 uA fingers at L 1.5, so 544 source and
  reference fingers, 4 190 um2 of gate, hung on the 10 uA reference. In the
  mismatch bench at ss_cold and 1.425 V (200 ns ramp) the ibias node was still at
  0.78 V at 0.6 us and 0.685 V at 0.8 us. vbnc came up only between 0.6 and
  0.8 us and kicked the trim's ``vt`` up through Ct, and the trim, slow at -20 C,
  had not recovered when the bench read the outputs at 1.5 us. The hand cell
  (1 252 um2) reached its working ibias by 0.25 us in the same bench. The engine
  now has a requirement for it: the gate charge of every device on ibias, cgg
  integrated from VGS = 0 to the reference's VSG at VDS = 0.3 V, over the 10 uA,
  at most 300 ns at every corner. The estimate is 234 ns for the hand cell and
  751 ns for the first trial at ss_cold, against the 0.25 us and the more than
  0.8 us seen in the bench. 300 ns leaves the trim about 1 us after the bias is
  up before the mismatch bench reads, and the start-up band begins 0.8 us after
  the ramp.
- Wiring. The engine predicted 9.43 ns at fs_hot_rhi_chi; the trial's schematic
  gave 8.26 ns and its extracted cell 9.34 and 10.45 ns. The extracted wiring is
  much more than the engine's estimates: 180 fF on each output (estimate 20 fF),
  379 fF on the pfet cascode's source (not in the model), 40 fF at each input
  (10 fF) and 39 fF on o1 (20 fF); the hand cell's are 154, 174, 37 and 43 fF. With
  the measured wiring as the estimates, no length set of the engine met every
  requirement (phase margin at sf_hot_rlo_clo), so the estimates were left as
  they are and this is an open weakness of the model.

**The low-supply crossings.** The engine's model now has the specification's
low-supply cases: the four extremes at 1.425 V, each with the passives nominal,
low and high (``fs_hot_vdd_1.425`` and so on). Against the first trial's
extracted benches at fs_hot and 1.425 V it gave 59.7 dB in dbl1 where the bench
gave 59.15 dB. Sized with these 12 cases as requirements, no design in the
engine's space met them. A grid of our own over every length set, pair gm/ID 8
and 9, Cc of 12, 13.5 and 15 um, branch currents of 80 to 170 uA and second-stage
currents of 350 to 650 uA (each point with the headroom step and Rz, checked at
every case) came closest at 49 to 58 dB of loop gain at fs_hot_rlo_clo and
1.425 V, against the 61 dB target, and the best point of half the length sets
also missed settling there (12.4 to 17.4 ns). The hand cell, whose fingers of 8
to 12 um lie outside the engine's 5 um set, is predicted 63.2 dB in dbl1 at fs_hot
and 1.425 V. So the engine sizes at 1.5 V and
prints the 12 low-supply cases beside, as not required.

**Second trial.** The engine with the first corrections (commit 07811eb): 1.279 mA at fs_hot, bias charge 247.5 ns at sf_cold, phase margin 64.6 deg
at sf_hot_rlo_clo, loop gain 61.4 dB (bench dbl1 at fs_hot_rlo_clo) and settling
9.46 ns at fs_hot_rhi_chi. Its sources are 5 uA fingers at L 1, the pair 20
fingers of 5 um at L 0.75, the tail 190 uA, Cc 12 um and the second stage 510 uA
a side. At 1.425 V the engine prints 57.5 dB of loop gain and 9.91 ns of settling.
The benches on its schematic (not extracted):

======================================== ============================ ===========
bench and case                           figure                       row
======================================== ============================ ===========
loop, fs_hot, 1.5 V                      dbl1 61.3 dB, int 64.1 dB    60 dB
loop, fs_hot, 1.425 V                    dbl1 57.4 dB, int 60.3 dB    60 dB
settle, fs_hot_rhi_chi                   8.51 ns both signs           10 ns
startup, ss_cold                         started                      started
mismatch, ss_cold, 1.425 V, samples 4,   held, common mode -5.6 to    20 mV
5, 9 and 13                              +3.9 mV
======================================== ============================ ===========

The corrections answer the start-up and the mismatch samples, but the loop gain
at fs_hot and 1.425 V is 2.6 dB short of its row in the schematic, where the
engine predicted 57.6 dB.

**Finger widths.** The hand cell is predicted 63.2 dB there and the second trial
57.6 dB. Taking the hand cell's signal path into 5 um fingers of the same total
widths cost 3.8 dB in the engine's model, and putting back one device at a time
gave back 1.9 dB for the pair (8 um fingers), 1.4 dB for the pfet cascode
(12 um) and 0.9 dB for the sources (10 um): the kit's models are binned in W, and
the wider pfet fingers have more output resistance at the same L. With those
widths and the 12 low-supply cases as requirements, the engine found designs
again, but only with Cc of 13 um or more, so Cc is now tried from 13 um.

**Third trial and its variants.** With a pfet cascode at L 1 (1.384 mA), the
extracted CI form met 19 of 21 rows. The output common mode rang from rail to
rail through the start-up from a 20 ns ramp at ss_cold and 1.425 V, in the
schematic as well, and the loop gain at fs_hot and 1.425 V came to 59.88 dB
(engine 62.1 dB, schematic 61.49 dB). The extraction's 1.6 dB there is the
input-to-o1 coupling of the op-amp note (14.5 fF from ``inp`` to ``o1p`` along a
pair of 28 fingers of 8 um). With the cascode at L 1.5 the fast-ramp start-up
came up in the schematic but not in the extracted cell. With the loop gain target
at 62 dB (L 1.5, 77 fingers of 12 um, 1.381 mA) the extracted CI form met 20 of
21 rows, with 67.9 dB at fs_hot and 63.7 dB at fs_hot and 1.425 V, settling
8.89 ns at fs_hot_rhi_chi and 1.402 mA. It missed only the fast-ramp start-up.
In the schematic that start-up came up once the error pair sank 15 % or 20 % of
each branch instead of a tenth. Extracted (our own runs of the bench deck as
signoff writes it, after ``signoff run --only pex`` on a scratch copy), 15 % was
still 51 mV under ``vcm`` at 0.82 us, and 20 % held the band (0.743 to 0.753 V),
so the engine now copies the load for a fifth of each branch.

**The nulling branch.** ``miller_shrink`` was not caught: with the triode devices at a quarter width the
extracted phase margins of the third trial rose at every CI corner (62.2 to
67.7 deg at sf_cold_rlo_clo, 74.9 to 84.6 deg at fs_hot_rhi_chi), and at
fs_cold with both passives high too. In this design a larger nulling resistance
helps. A schematic scan of the poly resistor at those two corners:

============ ========================== ==========================
poly L (um)  sf_cold_rlo_clo, least PM  fs_hot_rhi_chi, least PM
============ ========================== ==========================
4.02 (sized) 59.7 deg                   73.8 deg
8            63.1 deg                   78.8 deg
12           65.3 deg                   82.8 deg
16           56.6 deg (hold)            30.0 deg (hold)
============ ========================== ==========================

So the Rz rule (cancel the second pole at the heaviest load, half native) leaves
Rz well under the value of greatest margin, and the fault moves it towards that
value. A cell with Rz near the top of that curve would gain margin and would make
the fault visible, because a fourfold triode device would carry it past the edge.
The engine's model puts the edge lower: its worst margin falls from 68 deg at
8 um to 43 deg at 10 um, at fs_cold_rhi_chi, while the extracted loop bench there
with the fault, whose nulling resistance is about that of 10 um, gave 82 deg or
more.

On the design with the fifth (extracted, our runs as above), a 10 um poly
resistor raised the least margin at sf_cold_rlo_clo from 62.3 to 68.0 deg, and
with the fault the hold network fell to 48.5 deg there and 18.5 deg at
fs_hot_rhi_chi, so the fault was caught; but settling at fs_hot_rhi_chi went
from 8.32 and 8.94 ns to 13.06 and 13.02 ns, past the 10 ns row, as the engine's
model also predicts (11.8 ns at 9 um). A longer resistor is therefore not the
answer. The difference from the hand cell lies in the native device's share of
the nulling branch: the rule asks for half, but in whole 5 um fingers the
native device came to two fingers and 230 of 831 ohm at tt_room (28 %), where
the hand cell's is about 41 % (282 of 685 ohm). A fourfold native device then takes the branch to
1.8 times its value instead of about 2.2 times. One finger would give 55 % but a
nulling spread of 1.45 over the corners, past the engine's 1.35.

**The engine-sized cell.** The native device is now drawn in 3 um fingers, and
``make tables`` sweeps nfet_03v3_nvt at that width. The sources may also take L
0.75 um, and Cc is tried from 14 um. The engine (commit 86d35ec) then chose
sources of 10 uA a finger at L 0.75, a pair of 24 fingers of 8 um at L 0.75 on a
260 uA tail, a second stage of 530 uA a side with a pfet cascode of 75 fingers of
12 um at L 1.5, Cc of 14 um and a native device of three 3 um fingers (260 of
759 ohm at tt_room) with 3.12 um of poly. It predicts 1.407 mA at fs_hot, a bias
charge of 191.6 ns, 64.86 deg at ff_cold_rlo_clo, 64.42 dB at fs_hot_rlo_clo and
1.425 V, and 9.47 ns at fs_hot_rhi_chi and 1.425 V. The CI form of that cell met
all 21 rows and caught all three faults, ``miller_shrink`` included (op-amp note,
sign-off results).

Checks
------

========================================= ================================================
what                                      held against
========================================= ================================================
x^2                                       a hand calculation from equations 2 and 7
                                          (``tests/test_proof.py``)
the other proof figures                   their fractions by hand, and a value just
                                          outside each tolerance, on both sides, which
                                          must fail
paper-form beta, loads and Cos            hand values (``tests/test_equations.py``)
block-form beta of the plan               the plan's table (0.32, 0.28, 0.23, 0.20)
block-form loads at g2 = 1 and 2          a hand calculation (``tests/test_network.py``)
block-form beta and load in ``hold``,     an ngspice AC run of the same capacitors,
``g2`` and ``double1_g2``                 drawn switch by switch in
                                          ``tests/cases/network_ac.sp``, within 0.01 %
Cos for equal beta                        500 fF by hand without Cin, and equal beta
                                          with Cin and parasitics
dummy roles                               removing any one moves beta in its own
                                          configuration only, by more than 5 %
op-amp gm, GBW and second pole            the engine's test amplifier in ngspice, within
                                          25 % (``truscale check opamp``)
op-amp open loop and settling of the      an ngspice run of the same small-signal
model                                     circuit, within 0.2 % and 0.2 degrees, and
                                          0.05 ns (``tests/test_amplifier.py``)
op-amp phase margin, loop gain and        the hand-sized cell's extracted benches, no
settling                                  bar (above)
a drain current at another finger width   an ngspice operating point within 3 %
the check's own verdicts                  a figure just outside 25 % on either side,
                                          missing, repeated or garbled figures, an
                                          unreadable sweep, and the largest error and
                                          the worst case picked in both orders
                                          (``tests/test_testamp.py``,
                                          ``tests/test_sizing.py``)
========================================= ================================================

The ngspice comparison uses CIa and CIb of different size and nonzero parasitics,
so a swapped or dropped capacitor shows. With CIb read as CIa, or with Cos in
series with Cin left out of x, the comparison failed in a trial run at commit
f6f4dad, as it should.
