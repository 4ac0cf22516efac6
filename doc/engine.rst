Sizing engine
=============

The engine carries the companding integrator's feedback factor and loads in two
forms. The paper's form follows section III of "Syllabic companding
switched-capacitor baseband filter for WLAN 802.11a/g" and serves the proof of
its power figures. The block form describes our own network, switch by switch,
and is what the op-amp and the network will be sized against. Both work per
side in fF (``truscale/equations.py`` and ``truscale/network.py``).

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
``cpo``) are inputs too. ``cin`` will come from the device tables once the
op-amp is sized by the engine.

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
========================================= ================================================

The ngspice comparison uses CIa and CIb of different size and nonzero parasitics,
so a swapped or dropped capacitor shows. With CIb read as CIa, or with Cos in
series with Cin left out of x, the comparison failed in a trial run at commit
f6f4dad, as it should.
