Device tables
=============

The sizing engine works from measured device behaviour. For each device it may
use, each channel length on a short grid and each corner of the integrator's
specification, one ngspice run sweeps the gate voltage of a single transistor at
a set of drain and bulk voltages and records what the model reports at every
point. The engine then reads gm/ID, fT, intrinsic gain and the device's
capacitances back by interpolation.

``make tables`` (``truscale tables``) builds them into ``build/tables/``, one
compressed CSV per device, L and corner, named like
``nfet_01v8_lvt_l0.5_ss_cold.csv.gz``. They are built and not committed. Each run
has its own folder under ``build/tables/runs/`` with its deck (``sweep.sp``),
``.spiceinit`` and log, and runs with one ngspice thread. The runs are spread
over the usable cores (``-j`` sets the number). The command prints one line per
table with its run time and a total at the end, and it keeps a table that is newer
than the generator (``truscale/tables.py``), the corners file and the kit's model
files and whose header matches the run it would make. ``--device``, ``--length`` and ``--corner`` pick a subset, and ``--force``
rebuilds. ``--width`` sweeps another finger width (see below).

Sweeps
------

=============== ====================================== =================================
device          L (um)                                 note
=============== ====================================== =================================
nfet_01v8_lvt   0.15, 0.25, 0.35, 0.5, 1, 2
pfet_01v8_lvt   0.35, 0.5, 0.75, 1, 1.5, 2              0.35 um is the shortest allowed
nfet_03v3_nvt   0.5, 0.55, 0.6, 0.7, 0.8, 0.9           the kit's models end at 0.908 um
=============== ====================================== =================================

Every device is one finger 5 um wide. It is given the diffusion of one finger
on each side, a strip that reaches 0.29 um beyond the gate (``DIFFUSION`` in
``truscale/tables.py``), so that the model reports the junction capacitances of
that strip:

=========== ====================== ===========================
parameter   value                  at W = 5 um
=========== ====================== ===========================
ad, as      W × 0.29 um            1.45 um²
pd, ps      2 (W + 0.29 um)        10.58 um
=========== ====================== ===========================

The kit sets ``.option scale=1u``, so the subcircuit takes these in um and um²
(an operating point with ``show`` on the instance prints ``ad = 1.45e-12`` and
``pd = 1.058e-05``). A device of nf fingers has its drains on the even contacts,
as ``layout/parts.tcl`` places them, and so nf // 2 + 1 drain strips and
(nf + 1) // 2 source strips. The engine scales ``cdb`` and ``csb`` by those
counts. The kit's defaults stand for the other instance parameters.

The native device has no model beyond L = 0.908 um in this kit, and ngspice
stops on L = 1 um, so its grid ends at 0.9 um.

============ ================================================================
voltage      points
============ ================================================================
VGS          0 to the corner's supply (1.5 V) in 10 mV steps, 151 points
VDS          0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 1, 1.25, 1.5 V
VSB          0, 0.15, 0.3, 0.45, 0.6, 0.75 V
============ ================================================================

The pfet is swept with its source at ground, its gate and drain negative and its
bulk positive, and its table holds magnitudes. The VSB grid reaches 0.75 V
because the triode nulling device has its source near one second-stage VGS above
ground. VDS is dense below 0.3 V, where a device leaves saturation. With a first
grid of 11 VDS and 3 VSB points and plain linear interpolation, the lookup missed
the separate simulation below by 15 % in gain at the edge of saturation (pfet,
ff_hot, VDS = 0.25 V) and by 6 % in ID in weak inversion.

The corners are the 15 of the integrator's specification, read from the
``[[corner]]`` entries of ``signoff/integrator.release.limits.toml``. That file is
the release form of the integrator's table and holds every corner, and
``signoff/integrator.limits.toml`` refers to it. A corner sets the kit's process
section and ``.temp``.

Each run loads the lines of its process section of the kit's
``combined/sky130.lib.spice`` rather than a ``.lib`` line, with the include paths
made absolute. ngspice reads every section of that library for a ``.lib`` line,
which took 4 s a run here, and the section's own lines load in 0.2 s. A test holds
both forms to the same operating point to nine digits.

Other finger widths and lengths
-------------------------------

The kit's models are binned in W, so a 5 um table does not scale to another
finger width. At tt_room, VGS = 0.7 V and VDS = 0.6 V, ID/W is:

============================ ========= ========= =========
device, L                    W = 1 um  W = 5 um  W = 8 um
============================ ========= ========= =========
nfet_01v8_lvt, L = 0.15 um   9.39      14.8      16.9 uA/um
pfet_01v8_lvt, L = 0.75 um   3.00      2.40      2.32 uA/um
============================ ========= ========= =========

These were read with ``Tables("/tmp/idw").table(device, length, "tt_room",
width).at("id_w", vgs=0.7, vds=0.6)`` from tables built by
``truscale tables --out /tmp/idw --device DEVICE --length L --corner tt_room
--width W --vds 0.3,0.6 --vsb 0,0.6``.

A table of another finger width is built on request, for example::

    truscale tables --device nfet_01v8_lvt --width 8 --length 0.7

Its file name carries the width after L (``nfet_01v8_lvt_l0.7_w8_tt_room.csv.gz``),
and 5 um tables keep their plain names. A length given with ``--length`` is swept
even when it is off the device's standard grid, for every chosen device whose
model bins cover it. The bins span these ranges, with a bin for every L and W
inside them, and both are checked before any run:

============== ================ ===============
device         L (um)           W (um)
============== ================ ===============
nfet_01v8_lvt  0.15 to 20.2     0.42 to 1010
pfet_01v8_lvt  0.35 to 20.2     0.42 to 1010
nfet_03v3_nvt  0.5 to 0.908     0.42 to 101
============== ================ ===============

``make tables`` builds only the 5 um tables.

Columns
-------

Each file begins with one header line that names its generator, the kit, the
device, L, W, the corner, its process, temperature and supply, and the VDS and
VSB grid, for example (the small table of the unit tests)::

    # generated by truscale tables (truscale/tables.py): kit=sky130 device=nfet_01v8_lvt l=0.5 w=5 nf=1 corner=tt_room process=tt temp=27 vdd=1.5 vds=0.1,0.3,0.6,1 vsb=0,0.2

A line of column names follows, and then one row per (VSB, VDS, VGS) point in that
order.

========= ====== ===========================================================
column    unit   content
========= ====== ===========================================================
vsb       V      bulk-to-source reverse bias
vds, vgs  V      drain and gate voltage against the source
id        A      drain current
gm        S      transconductance
gds       S      output conductance
gmb       S      body transconductance
vth       V      the model's threshold, in the device's own sense
cgg       F      gate capacitance, intrinsic plus the gate overlaps
cgs, cgd  F      gate-source and gate-drain capacitance, each with its overlap
cdb, csb  F      drain-bulk and source-bulk junction capacitance of one strip
cdg       F      the drain charge's gate derivative (transcapacitance), as a
                 magnitude
gm_id     1/V    gm/ID
id_w      A/um   drain current per um of width
ft        Hz     gm / (2π cgg)
gain      V/V    gm/gds
========= ====== ===========================================================

ngspice reports a BSIM4 device's intrinsic charge derivatives (``cgg``, ``cgs``,
``cgd``) and its overlap capacitances (``cgso``, ``cgdo``, ``cgbo``) apart. We add
them, because for an nfet the overlaps are a large part of the gate. For
nfet_01v8_lvt at L = 0.15 um and VGS = VDS = 0.6 V, the intrinsic part is
3.10 fF, the sum is 5.68 fF and a 1 MHz AC measurement of the gate current gave
5.67 fF. That probe and the same one on the two other devices (within 0.7 %) were
decks of ours that are not committed. The committed check below covers fT the
same way.

``cdb`` and ``csb`` are the model's ``capbd`` and ``capbs``, the junction
capacitances of the diffusion alone, stored as magnitudes. They depend on the
junction's reverse bias (VDS + VSB for the drain, VSB for the source). The
intrinsic drain-bulk and source-bulk charge derivatives are not in them. At the
drain in saturation the intrinsic part is 1 % of the junction or less, but at the
source of a conducting device it was 18 % of ``capbs`` for nfet_01v8_lvt at
L = 0.15 um, VGS = 0.7 V and VDS = 0.6 V (``cbs`` against ``capbs`` at an
operating point, a probe deck of ours, not committed).

``cdg`` is the model's ``cdg``, stored with its sign turned so that it is
positive in saturation. It delays the drain current of a device driven at its
gate, i_d = (gm - jω cdg) v_gs, which puts a right-half-plane zero at
gm / (2π cdg). For the engine's input pair (pfet_01v8_lvt, 11 fingers of 5 um at
L = 0.75 um, tt_room) it is 50 fF against a cgs of 136 fF, and the zero near
2.3 GHz costs about 5 degrees at 200 MHz. The sizing engine uses it in its open
loop (``doc/engine.rst``). An AC run of the same finger with its gate driven and
its drain held gives the drain current's quadrature part as cdg plus cgd. At
tt_room, VGS = 0.7 V and VDS = 0.6 V it came to 5.55 fF for nfet_01v8_lvt at
L = 0.5 um against 5.53 fF from the table, and to 6.00 fF for pfet_01v8_lvt at
L = 0.75 um against 5.99 fF (``tests/test_tables_sim.py``, within 2 %).

The native device's threshold is near zero. At tt_room it is −0.19 to −0.07 V in
the kit's model bin below L = 0.6 um and +0.04 to +0.11 V from 0.6 um up, so the
device is already in moderate inversion at VGS = 0. Its swept gm/ID peaks at 6 to
26 1/V at tt_room, depending on L, VDS and VSB, and at about 11 1/V at the hot
corners.

Reading the tables
------------------

``truscale.lookup.Tables`` reads the tables on demand and returns any column at a
VGS or a gm/ID, a VDS and a VSB:

.. code-block:: python

    from truscale.lookup import LEAST, Tables

    tables = Tables()
    tables.lookup("nfet_01v8_lvt", "tt_room", 0.5, "ft", gm_id=12, vds=0.6, vsb=0)
    tables.worst("pfet_01v8_lvt", 1.0, "ft", LEAST, gm_id=12, vds=0.4)

``worst`` returns the corner where a column is least (``LEAST``) or greatest
(``GREATEST``) at a point, with its value, over every corner or a given list.

``Tables.table(device, length, corner, width=5.0)`` returns one table, and
``Tables.current`` gives the drain current of a device of several fingers from the
table of its finger width:

.. code-block:: python

    tables.current("nfet_01v8_lvt", "tt_room", 0.15, 8.0, 3, vgs=0.7, vds=0.6)

This is the table's ID times the number of fingers. Asking for a width that has
no table stops with an error that names the width and the command that builds
it. A 5 um table is never used in its place.

The interpolation is linear on the (VSB, VDS, VGS) grid (scipy's
``RegularGridInterpolator``). Currents, conductances, fT and gain are interpolated
in their logarithm, because they change by decades in weak inversion and steeply
at the edge of saturation. At a gm/ID the
lookup first finds VGS on the branch above the gm/ID peak, where gm/ID falls as
VGS rises, and then reads the column there. L must be one of the swept lengths,
or a length whose table was built with ``--length``.

A point outside the swept VGS, VDS or VSB range, or a gm/ID above the peak or
below the value at the top of the sweep, stops with an error that names the
range. So do a missing, truncated or garbled table, and a table whose header
names another kit, device, L, W or corner than the one asked for. A table
written before the junction columns were added has no ``cdb`` and ``csb``. It
stops with an error that says so, and ``make tables`` rebuilds it.

Against a separate simulation
-----------------------------

``tests/test_tables_sim.py`` biases each device at six points, off the grid in
VGS, VDS and VSB, in a deck of its own that loads the kit with its ``.lib`` line.
It takes ID from the operating point and gm, Cgg and gds from the small-signal
drain and gate currents at 1 MHz, and compares gm/ID, ID/W, fT and gain with the
lookup at the same VGS. It also looks VGS up from the simulated gm/ID. The
limits are 3 % for gm/ID, ID/W and fT, 5 % for gain and 10 mV for VGS. The
figures below come from that test at commit d2f0653.

============= === ======= ================= ======= ======= ======= ======= ========
device        L   corner  VGS, VDS, VSB (V) gm/ID   ID/W    fT      gain    VGS back
============= === ======= ================= ======= ======= ======= ======= ========
nfet_01v8_lvt 0.5 tt_room 0.555, 0.5, 0.1   −0.06 % −0.15 % −0.38 % −0.20 % −0.2 mV
nfet_01v8_lvt 0.5 ss_cold 0.725, 0.35, 0.3  +0.50 % −0.18 % −0.12 % −2.10 % +0.9 mV
pfet_01v8_lvt 1   tt_room 0.485, 0.4, 0.1   −0.28 % −0.26 % −0.97 % −0.41 % −1.3 mV
pfet_01v8_lvt 1   ff_hot  0.655, 0.25, 0.3  +0.43 % −0.02 % +0.21 % +0.02 % +1.4 mV
nfet_03v3_nvt 0.6 tt_room 0.255, 0.15, 0.1  +1.08 % −0.15 % +0.58 % +0.10 % +2.0 mV
nfet_03v3_nvt 0.6 sf_cold 0.405, 0.7, 0.3   +1.23 % −0.14 % +0.49 % −0.86 % +4.3 mV
============= === ======= ================= ======= ======= ======= ======= ========

The largest differences are 1.23 % in gm/ID, 0.26 % in ID/W, 0.97 % in fT, 2.10 %
in gain and 4.3 mV in VGS. The simulated gm includes the drop across the kit's
source resistance, which the model's own gm leaves out. For nfet_01v8_lvt at
L = 0.15 um and VGS = VDS = 0.6 V that made 0.4 % (a probe deck of ours, not
committed). We have not checked how much of the native device's 1.2 % in gm/ID
it explains.

Widths and junctions against a simulation
------------------------------------------

Two more tests in ``tests/test_tables_sim.py`` build small tables of their own
(tt_room, VDS 0.3 and 0.6 V, VSB 0 and 0.6 V) and compare them with decks that
load the kit's tt section.

The first takes the operating point of a device of three fingers (``nf=3``, W
three times the finger width) at VGS = 0.7 V and VDS = 0.6 V. ``Tables.current``
from the table of the finger width must be within 3 % of it, and the 5 um table
scaled to the same width must miss it by more than 3 %.

The second drives the drain of the swept instance, with the same diffusion, by a
1 MHz AC source while gate, source and bulk are held, and takes the drain-bulk
capacitance from the imaginary part of the bulk current. At VGS = 0.7 V,
VDS = 0.6 V and VSB = 0, ``cdb`` must be within 3 % of it. The limit is far
tighter than a factor of 2 and leaves room for the intrinsic drain-bulk term. The
test also holds ``csb`` at VSB = 0.6 V to ``cdb`` at VDS = 0.6 V within 1 %,
because the two strips are alike and see the same reverse bias.

The figures below were printed by
``.venv/bin/pytest tests/test_tables_sim.py -q -s -k "fingers or junction"``.

============== ======= ========== ============= ============ ================
device         L (um)  fingers    simulated ID  table        5 um, scaled
============== ======= ========== ============= ============ ================
nfet_01v8_lvt  0.15    3 × 8 um   406.79 uA     +0.00 %      −12.53 %
pfet_01v8_lvt  0.75    3 × 1 um   8.9858 uA     −0.00 %      −19.75 %
============== ======= ========== ============= ============ ================

============== ======= ============ ============ ========
device         L (um)  cdb, table   cdb, AC      error
============== ======= ============ ============ ========
nfet_01v8_lvt  0.5     2.115 fF     2.129 fF     −0.66 %
pfet_01v8_lvt  1       2.203 fF     2.210 fF     −0.33 %
============== ======= ============ ============ ========

The current agrees exactly because VGS and VDS lie on the table's grid and the
``nf=3`` device is binned by its finger width, so it carries three times the
current of one finger. ``csb`` at VSB = 0.6 V equalled ``cdb`` at VDS = 0.6 V to
four digits for both devices.

Corners
-------

At a fixed gm/ID, fT ranks the corners by speed. At gm/ID = 12 1/V and
VDS = 0.6 V, ss_hot is the slowest and ff_cold the fastest corner of
nfet_01v8_lvt (L = 0.5 um), and fs_hot and sf_cold are the slowest and fastest of
pfet_01v8_lvt (L = 1 um). The native device (L = 0.7 um), at gm/ID = 5 1/V, ranks
fs_hot slowest and sf_cold fastest.

Note that in this kit the sf section gives the nfets a lower threshold and the
pfet a higher one. At gm/ID = 12 1/V and VDS = 0.6 V the VGS of nfet_01v8_lvt
(L = 0.35 um) is 0.632, 0.672 and 0.711 V at sf_room, tt_room and fs_room, and
that of pfet_01v8_lvt (L = 1 um) is 0.706, 0.553 and 0.391 V. The pfet's fT at a
fixed gm/ID is still highest at sf, so a corner that is slow for one figure is
not always slow for another. The engine picks the worst corner for each
requirement from the tables rather than from the section names.

Pictures
--------

The plots show the three figures against gm/ID at VDS = 0.6 V and VSB = 0 for the
shortest, middle and longest L, at tt_room (solid) and at the slowest (dashed)
and fastest (dotted) corner by the ranking above. The weak-inversion tail below
1 nA/um and 1 MHz is cut. They were made by ``make plots`` (which runs
``doc/plot_tables.py``) at commit d2f0653, from the tables of that commit.

.. figure:: tables/nfet_01v8_lvt.png

   nfet_01v8_lvt at ss_hot, tt_room and ff_cold (``make plots`` at d2f0653).

.. figure:: tables/pfet_01v8_lvt.png

   pfet_01v8_lvt at fs_hot, tt_room and sf_cold (``make plots`` at d2f0653).

.. figure:: tables/nfet_03v3_nvt.png

   nfet_03v3_nvt at fs_hot, tt_room and sf_cold (``make plots`` at d2f0653).

Build time
----------

At commit d2f0653, ``make tables`` from an empty ``build/tables`` took 61 s as a
whole process on this 8-core machine (330 s user, 33 s system) and 157 s pinned
to two cores with ``taskset -c 0,1`` (281 s user, 25 s system). The 270 tables
take 206 MB. In ``.ci/run`` from a clean clone of commit d1d1323 the stage took
54 s on eight cores and 143 s pinned to two.

After the junction columns were added, ``make tables`` rebuilt all 270 tables
in 42 s on this machine (254 s user, 20 s system), and they take 215 MB.

Unit tests
----------

``tests/cases/nfet_01v8_lvt_l0.5_tt_room.csv.gz`` is a small table of
nfet_01v8_lvt at L = 0.5 um and tt_room for the unit tests, built by the same
generator on a reduced grid. ``make tables`` builds it into ``build/fixture/``,
apart from the full set because the builder leaves its run folder beside the
table, and ``signoff`` holds the committed copy to that build (``[[rebuilt]]`` in
``signoff/opamp.toml``). After a change to the generator it is renewed with::

    make tables
    cp build/fixture/nfet_01v8_lvt_l0.5_tt_room.csv.gz tests/cases/
