CI time budget
==============

CI must end within 60 minutes on a machine with two cores. Every configuration
therefore runs its CI form in CI (tt_room, ss_cold, ff_hot, sf_cold and fs_hot,
and the project cases that hold a row's worst figure or that a fault needs), and
the release form runs every corner outside CI (``README.md``, sign-off forms).
The hour is shared out as follows, on two cores.

=========================== ======== ===================================================
part                        share    state
=========================== ======== ===================================================
engine, venv and pytest     6 min    8.4 min measured at commit d777495, over
                                     its share (venv, device tables, sizing,
                                     pytest, the proof and the prediction
                                     check); 5.3 min before the wider fingers
op-amp                      12 min   built, 17.0 min measured at commit
                                     d777495 with the engine-sized cell, over
                                     its share (about 8.5 min with the
                                     hand-sized cell at commit a78fc3b)
integrator                  30 min   not built
comparators                 6 min    not built
room left                   6 min
=========================== ======== ===================================================

Measured cost
-------------

The figures come from ``.ci/run`` in a clean clone of commit eea06af with an
empty ``HOME``, pinned to two cores with ``taskset -c 0,1`` on an 8-core machine.
It ended in 765 s (12.7 min) at 175 % CPU. The release form ran on the other six
cores at the same time, so the runs' costs may be a little high. A run's cost is
the time from the start of its ngspice deck to the end of its log, while signoff
kept both cores busy, so it is close to the core-seconds that the run takes. The
wall times are those that ``.ci/run`` and ``signoff`` print.

=============== ========================================= ====== ========= ==========
group           what runs                                 runs   cost per  wall on
                                                                 run (s)   two cores
=============== ========================================= ====== ========= ==========
build           ``make venv`` (pip from PyPI)             1      49        49 s
build           ``make`` (netlist and layout)             1      4         4 s
tests           pytest (44 tests and the listed miss)     1      53        53 s
checks          drc, lvs, pex of ``opamp``                3      8
spec            loop bench                                9      20.1
spec            settle bench                              9      24.6
spec            start-up bench                            10     9.6
spec            cmswing bench                             7      7.1
spec            mismatch bench, 30 samples at two         60     8.4       537 s
                corners
faults          ``pair_drain_short``: layout, LVS         1      5
faults          ``miller_shrink``: rebuild, extraction,   7      14        120 s
                loop bench at the CI corners
total                                                                      765 s
=============== ========================================= ====== ========= ==========

The spec runs add up to 1 053 core-seconds, which two cores take in about 530 s.
signoff printed 14, 6 and 5 s for drc, lvs and pex. ``pair_drain_short`` ends
after about 5 s. ``miller_shrink`` then runs its seven loop runs two at a time.
They took 13 to 46 s each on the wall clock while the fault's copy was rebuilt
and extracted beside them, and 14 s is the loop bench's cost on a free core.

The op-amp's own share is ``make`` and ``signoff run``: about 663 s, or 11.0
minutes of its 12. The mismatch rows take 506 core-seconds of it. The cases of
the CI form are 7 corners (the five locked ones with ``sf_cold`` and ``fs_hot`` at
their passive corners) for every bench but the mismatch bench, the loop bench at
``fs_hot`` and ``sf_cold`` at 1.425 V, the settle bench at ``ff_hot`` at 1.425 V
and at ``fs_hot`` with both passives high at 1.425 V, the start-up bench at
``ss_cold`` and ``sf_cold`` at 1.425 V and once with a 20 ns ramp, and the
mismatch bench's 30 samples at ``tt_room`` and at ``ss_cold`` at 1.425 V.

With the slow trim (commit 6230391) ``.ci/run`` in a clean clone, pinned to two
cores with nothing else running on the machine, ended in 749 s at 166 % CPU:
venv 38 s, ``make`` 2 s, pytest 49 s (49 tests and two listed misses, of which
the floating-input start-up takes about 20 s), spec 500 s and faults 158 s, which
puts the op-amp's share at about 660 s, 11.0 minutes of its 12. The costs per
run in the table above were not measured again for this commit.

Commit 66696b0, the same CI without the mismatch rows, took 438 s pinned to two
cores with nothing else on the machine (spec 243 s, faults 98 s). At commit
d860203, before the two forms, the CI took 3 559 s pinned to two cores (loop 80 s
and settle 70 s a run, 22 runs each). The loop bench lost its control-language
loop and three of its four op-amps, and the settle bench one of its two
op-amps, its 40 ns window and most of its long run (``doc/opamp.rst``, bench
length).

With the device tables (commit d1d1323) ``.ci/run`` in a clean clone, pinned to
two cores with nothing else running on the machine, ended in 1 010 s: venv 45 s,
``make tables`` 143 s (270 tables, 282 core-seconds of ngspice and table
writing), ``make`` 2 s, pytest 64 s (101 tests and two listed misses), spec
538 s and faults 216 s. The engine's part (venv, tables, pytest) is 252 s, 4.2
minutes of its 6. The op-amp did not change since commit 6230391, yet its spec
and faults took 754 s against 658 s there, which puts its share at about 12.7
minutes in this run. We take that as the spread of two-core runs on this machine
and did not look for another cause.

With the companding equations and the proof (commit 089cf6d) ``.ci/run`` in a
clean clone, pinned to two cores with nothing else running on the machine, ended
in 713 s: venv 32 s, ``make tables`` 123 s, ``make`` 3 s, pytest 62 s (181 tests
and two listed misses), the proof under a second, spec 351 s and faults 138 s.
The equations' 75 tests take about 2 s of that, and the ngspice run among them
well under a second. The engine's part (venv, tables, pytest, proof) is 217 s,
3.6 minutes of its 6.

With the engine's op-amp sizing (commit a78fc3b) ``.ci/run`` in a clean clone,
pinned to two cores with nothing else on those cores, ended in 816 s: venv 39 s,
``make tables`` 166 s (270 tables in 145 s, the two bias diodes' 30 in 18 s and the
passives), ``make`` 28 s (of which the sizing 22.7 s on two processes), pytest
77 s (289 tests and two listed misses), the proof and the prediction check about
5 s, drc, lvs and pex 15 s, spec 360 s and faults 138 s. The engine's part
(venv, tables, sizing, pytest, proof and check) is about 315 s, 5.3 minutes of
its 6. The pfet_table_for_nfet fault adds two prediction checks of about 4 s each
to the faults. A plain grid search over the same tables ran on one core on the
machine's other cores at the same time.

With the engine's bias-charge and loop-gain steps (commit 38fcc18) the pinned
clean clone ended in 900 s: venv 30 s, ``make tables`` 165 s, ``make`` 31 s (of
which the sizing 25.4 s on two processes), ``make test`` 674 s with pytest 74 s,
spec 413 s and faults 179 s. The release form ran on the machine's other six
cores at the same time, which is likely why spec and faults took longer than at
a78fc3b; the op-amp did not change between the two.

With the engine's wider pfet fingers and the 1.425 V crossings as requirements
(commit 0a49577) the pinned clean clone ended in 1006 s: venv 45 s, ``make
tables`` 242 s (105 more tables for the 8, 12 and 10 um pfet fingers), ``make``
49 s (of which the sizing 41.4 s on two processes), ``make test`` 670 s with
pytest 95 s, spec 405 s and faults 161 s. Our trial runs of the engine's cells
used the other six cores for part of that time. The engine's part (venv,
tables, sizing, pytest, proof and check) came to about 440 s, 7.3 minutes, past
its 6-minute share; the op-amp's spec and faults stayed within theirs. The whole
still ends well inside CI's hour, and the share will be looked at again when the
cell is rebuilt from the engine's sizes.

With the cell rebuilt from the engine's sizes (commit d777495) the pinned clean
clone, with the machine otherwise idle, ended in 1528 s: venv 42 s, ``make
tables`` 293 s, ``make`` 66 s (of which the sizing 55.2 s on two processes),
pytest 120 s, drc, lvs and pex 28 s, spec 704 s and faults 290 s. The op-amp's
part (drc, lvs, pex, spec and faults) came to about 1 020 s, 17.0 minutes
against its 12-minute share, and the engine's part to about 8.4 minutes
against 6. The whole is 25.5 minutes, inside CI's hour. The op-amp's spec took
405 s in the run of commit 0a49577 with the hand-sized cell. The engine-sized
cell's extracted netlist is larger, and its CI form runs one more case (``ff_hot``
with both passives low, where ``crossing_settling_passive`` is worst). Bringing
the two parts back inside their shares is open.

CI builds the device tables at all 15 corners and not only at the five of the CI
form, as this page once planned. The whole set takes 143 s on two cores, and the
sizing picks its worst corners among all 15.

Parts to come
-------------

Each part adds its line to the table above when it lands.

============================== ===================================================
part                           planned cost on two cores
============================== ===================================================
integrator                     its CI form, with the Monte Carlo rows at
                               ``tt_room`` (20 samples each)
comparators                    decision time in the gap and the 40-run offset
                               Monte Carlo
============================== ===================================================

The release form of the op-amp (``make signoff-release``) is not part of CI. It
took 271 s on eight cores on commit 66696b0 (spec 187 s, faults 83 s), and 475 s
on six cores on commit eea06af with the mismatch rows (spec 364 s, faults
110 s), beside the pinned CI run above.
