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
engine, venv and pytest     6 min    venv and pytest 1.5 min measured, engine not built
op-amp                      12 min   built, 5.8 min measured
integrator                  30 min   not built
comparators                 6 min    not built
room left                   6 min
=========================== ======== ===================================================

Measured cost
-------------

The figures come from ``.ci/run`` in a clean clone of commit 66696b0 with an
empty ``HOME``, pinned to two cores with ``taskset -c 0,1`` on an 8-core machine.
It ended in 438 s (7.3 min) at 164 % CPU. A run's cost is the time from the start
of its ngspice deck to the end of its log, while signoff kept both cores busy,
so it is close to the core-seconds that the run takes. The wall times are those
that ``.ci/run`` and ``signoff`` print.

=============== ========================================= ====== ========= ==========
group           what runs                                 runs   cost per  wall on
                                                                 run (s)   two cores
=============== ========================================= ====== ========= ==========
build           ``make venv`` (pip from PyPI)             1      46        46 s
build           ``make`` (netlist and layout)             1      4         4 s
tests           pytest (39 tests and the listed miss)     1      46        46 s
checks          drc, lvs, pex of ``opamp``                3      7
spec            loop bench                                9      15.2
spec            settle bench                              9      22.2
spec            start-up bench                            10     9.4
spec            cmswing bench                             7      5.9       243 s
faults          ``pair_drain_short``: layout, LVS         1      5
faults          ``miller_shrink``: rebuild, extraction,   7      14        98 s
                loop bench at the CI corners
total                                                                      438 s
=============== ========================================= ====== ========= ==========

The spec runs add up to 471 core-seconds, which two cores take in about 240 s.
signoff printed 13, 5 and 4 s for drc, lvs and pex. The times it prints add up
to more than the 342 s that the whole ``signoff run`` took, so some of its checks
overlap.
``pair_drain_short`` ends after 5 s. ``miller_shrink`` then runs its seven loop
runs two at a time, 97 s in all. They took 8 to 38 s each on the wall clock
while the fault's copy was rebuilt and extracted beside them, and 14 s is the
loop bench's cost on a free core.

The op-amp's own share is ``make`` and ``signoff run``: 346 s, or 5.8 minutes of
its 12. The cases of the CI form are 7 corners (the five locked ones
with ``sf_cold`` and ``fs_hot`` at their passive corners) for every bench, the
loop bench at ``fs_hot`` and ``sf_cold`` at 1.425 V, the settle bench at ``ff_hot``
at 1.425 V and at ``fs_hot`` with both passives high at 1.425 V, and the start-up
bench at ``ss_cold`` and ``sf_cold`` at 1.425 V and once with a 20 ns ramp.

At commit d860203, before the two forms, the same CI took 3 559 s pinned to two
cores (loop 80 s and settle 70 s a run, 22 runs each). The loop bench lost its
control-language loop and three of its four op-amps, and the settle bench one of
its two op-amps, its 40 ns window and most of its long run (``doc/opamp.rst``,
bench length).

Parts to come
-------------

Each part adds its line to the table above when it lands.

============================== ===================================================
part                           planned cost on two cores
============================== ===================================================
op-amp mismatch rows           2 x 30 samples of a ramped start-up of about 1.5 us,
                               near 9 s a sample, about 4.5 min. With today's
                               5.8 min this stays inside the op-amp's 12
device tables                  3 devices x 6 lengths x the 5 CI corners, 90 DC
                               sweeps. ``make tables`` builds all 15 corners
integrator                     its CI form, with the Monte Carlo rows at
                               ``tt_room`` (20 samples each)
comparators                    decision time in the gap and the 40-run offset
                               Monte Carlo
============================== ===================================================

The release form of the op-amp (``make signoff-release``) took 271 s on eight
cores on commit 66696b0 (spec 187 s, faults 83 s) and is not part of CI.
