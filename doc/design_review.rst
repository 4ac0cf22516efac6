Design review
=============

The plan was reviewed before any design work, and the project keeps the result
here. Each row gives the failing case as the reviewers worked it, its severity,
what was done about it and the test or run that covers it now. A row whose
covering part is not built yet names that part, and the part stands on
``signoff/pending``. The first review's numbers were hand estimates. The second
review's cases were found by reading the plan. Where we ran a simulation for a
case, the row says which.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - With an nfet input pair the first-stage output sat 0.7 to 1.2 V up, where a
       triode nfet with its gate at vdd has no overdrive. Rz grows to tens of
       kilohms and the phase margin collapses.
     - high
     - pfet input pair, so the compensation node sits at one nfet VGS. Our first
       sizing still left an nfet_01v8_lvt only 0.02 V of overdrive at ss, -20 C,
       so the nulling device is the native nfet_03v3_nvt (0.86 V or more at five
       corners, ``doc/opamp.rst``).
     - the op-amp's ``phase_margin`` row at 15 corners, extracted; the engine's
       overdrive test comes with the engine's sizing (pending)
   * - R2
     - CIb and the damping capacitor sampled the phi1 output, which carries the
       op-amp offset, and returned it to x. About 2.5 mV at 3 sigma.
     - high
     - Nothing that returns charge to x samples the phi1 output.
     - the integrator's ``offset`` row, not built yet (network cell, mismatch
       bench)
   * - R3
     - Halving scaled the state but not that cycle's damping and input charge.
     - high
     - phiu clears CIb, half the previous selection transfers, and doubling takes
       two cycles.
     - the integrator's ``halve_error`` and ``double_error`` rows, not built yet
   * - R4
     - The doubling cycle ran at beta = 1/6, so the op-amp was sized for the wrong
       beta and no bench held that configuration.
     - high
     - The doubling cycle keeps only the previous selection on x and half of Cd in
       the feedback.
     - the op-amp loop bench holds both doubling networks (``dbl1``, ``dbl2``) and
       the op-amp's ``loop_gain`` and ``phase_margin`` rows cover them; the
       integrator's rows are not built yet
   * - R5
     - A pfet second stage could not put the second pole at 2.5 times the
       crossover within the current budget.
     - high
     - nfet second stage. Its pole is 292 to 330 MHz against a crossover of 125 to
       168 MHz in the hand calculation.
     - the op-amp's ``phase_margin`` and ``supply_current`` rows; the engine's
       prediction check is not built yet
   * - R6
     - Three planted faults were aimed at rows that cannot see them.
     - high
     - Each fault is aimed at the row that sees it, with the specification's own
       target as a second entry. ``miller_shrink`` was simulated before it was
       wired in (a shift of 43 to 75 deg).
     - the ``faults`` check on ``signoff/opamp.toml``; the network faults are not
       built yet
   * - R7
     - The phi1 load left out the damping capacitor, 20 to 32 % low.
     - medium
     - The damping capacitor no longer loads phi1. The op-amp benches take every
       network from the sizes file.
     - the op-amp loop bench's four networks; ``tests/test_network.py``, which
       holds the engine's phi1 and phi2 loads against a hand calculation at
       g2 = 1 and 2 and against an ngspice AC run of the same network
   * - R8
     - lvt transmission gates at 0.75 V are off at ss, -20 C.
     - high
     - x and the op-amp input sit at vcmi = 0.45 V, where single nfet switches
       have about 1 V of gate drive.
     - the network cell and the ``offset`` row, not built yet
   * - R9
     - The CI run would not fit in 60 minutes on two cores.
     - medium
     - Shorter mismatch and settle runs from preloaded states, start-up on the
       op-amp alone.
     - ``.ci/run`` prints its own run time on every landing
   * - R10
     - The op-amp's locked row named a figure that no bench printed.
     - medium
     - The op-amp has its own decks, which print the names of its own table.
     - ``signoff run signoff/opamp.toml``, whose spec check reads every row

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - The phi1 output carries the op-amp offset (w + Vos), and the plan let the
       next stage sample it in phi1.
     - high
     - The next stage samples in phi2, so its array is part of the phi2 load. The
       op-amp's phi2 networks carry that load (``cnext``). The integrator's port
       table must state that the output is valid in phi2.
     - the op-amp loop and settle benches; ``review:next_stage_phase`` on the
       pending list until the integrator is built
   * - 2
     - Four periods from a zero state reach only 74 % of the settled output, so an
       offset read by dividing by the DC gain reads low (130 uV shows as 96 uV).
     - high
     - The mismatch bench must settle the offset, for example from two successive
       normal cycles, before dividing by the DC gain.
     - the integrator's ``offset`` row, not built yet (its pending row says so)
   * - 3
     - Nothing holds back a second update that follows a doubling too soon.
     - medium
     - The port table must state that updates come two periods apart and that the
       gain code changes only with its update. A bench with two doublings at
       minimum spacing is needed.
     - ``review:update_spacing`` on the pending list
   * - 4
     - The gain code is not registered, so the selection can change inside phi1,
       and the update rows run with the input at vcm, where a wrong selection does
       not show.
     - high
     - Register the gain code outside phi1, and run the doubling and halving
       measurements with a nonzero input too.
     - ``review:gain_code_register`` and the ``double_error`` and ``halve_error``
       rows on the pending list
   * - 5
     - A comparator decision that lands after phiu leaves CIb uncleared in a
       halving cycle.
     - high
     - The comparator row must hold a setup time before phiu rises, not just a
       decision inside the gap.
     - ``comparator:spec:decision_time`` on the pending list (release 3)
   * - 6
     - A differential-difference pair with its inputs at 0.75 V is fully steered
       by 0.2 V per side at ss, -20 C, so the common-mode loop loses its gain at
       the required swing.
     - high
     - The outputs are averaged by resistors and compared with vcm in one pair.
       ``doc/opamp_cm_swing.sp`` held the outputs 0.4 V apart at five corners, and
       the output common mode moved by less than 0.01 mV.
     - the project's own ``cm_swing`` row in ``signoff/opamp.toml`` (at most
       10 mV of common-mode shift with the outputs 0.4 V apart, 15 corners,
       extracted) and the op-amp's ``phase_margin_cm`` row

Review of the op-amp changes
----------------------------

The op-amp work changed the plan in seven places: no pfet cascode in the first
stage, a cascoded second stage, the native nulling device, the resistive
common-mode sense with its own ports, the next stage sampling in phi2, the
currents and capacitors of the first sizing, and the four bench networks. A
reviewer who had no part in the design got only the requirements, the plan and
that list of changes. The reviewer chose device sizes of its own that reproduce
the stated figures, so its numbers bound ours but are not ours. The reviewer also
found that in this PDK's library the ``sf`` section makes the pfet slow and the
nfet fast, and ``fs`` the reverse, so the slowest pfet corner is ``sf_cold``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - T1
     - At fs, 85 C the pair's drain sits within 13 to 36 mV of its saturation
       edge, and the loop gain came to 47 to 60 dB in the reviewer's sizing.
     - high
     - Our pair (W 96 um, L 0.7 um, body at vdd) keeps 0.10 V of drain margin
       at ``fs_hot``, and the cascoded second stage carries the gain. The first
       cell's extracted loop gain was 61.1 dB at ``fs_hot``. With the longer pfet
       cascode it is 68.1 dB there and 64.8 dB at 1.425 V (``doc/opamp.rst``,
       sign-off results).
     - the op-amp's ``loop_gain`` row at 15 corners
   * - T2
     - Sized at the slow and cold corner, the crossover at 85 C is too low to
       settle 6.9 time constants in 9 ns.
     - high
     - gm1 is 1.15 mS at ``fs_hot`` with a 280 uA tail. The slow settling there
       came from the native nulling device's spread, not from gm1. With half of
       the nulling branch a poly resistor the extracted settling is 6.8 ns at
       worst over the 15 corners (``doc/opamp.rst``, settling and loop gain at
       fs_hot).
     - the op-amp's ``settling`` row at 15 corners
   * - T3
     - The current that the common-mode feedback must supply varies over the
       corners, so the output common mode sits from +117 to -89 mV off vcm in the
       reviewer's sizing, and at sf, -20 C with 1.425 V there is no operating point.
     - high
     - Confirmed in our first cell (+86 to -50 mV over five corners). Four
       attempts at a higher DC gain failed on stability or start-up. The loads
       now follow a replica of the tail (next review), and the start-up row is met.
     - the op-amp's ``startup`` and ``crossing_startup`` rows, ``doc/opamp_cm_swing.sp``
   * - T4
     - The tail headroom is smallest at ``sf_cold``, not ss, and it vanishes at
       1.425 V. The plan's crossing at ss, -20 C and 1.425 V misses this case.
     - medium
     - Our tail keeps 41 mV over its VDSsat at ``sf_cold`` and 1.5 V. The crossing
       at sf, -20 C and 1.425 V is added to the crossings study.
     - ``study:crossings`` on the pending list
   * - T5
     - Beta in the first doubling cycle is 0.21 to 0.26 with the Cos factor, or
       0.16 to 0.19 if the whole array stays on x, below the plan's 0.3 to 0.35.
     - medium
     - Our ``dbl1`` network keeps the previous selection and CIb on x, with Cos and
       the op-amp's own Cin, which gives about 0.22. Whether the unselected units
       stay on x in a doubling cycle is a decision for the network cell.
     - the op-amp loop bench's ``dbl1`` network; the network cell (pending)
   * - T6
     - Cos = 600 fF equalises beta between the phases only for Cin near 110 fF.
       With our pair's 220 to 290 fF it is off by 8 to 13 %.
     - low
     - The engine now solves Cos for equal beta with Cin and the parasitics as
       inputs. It gives 600.9 fF for Cin = 110 fF, which confirms the finding,
       and 682.6 fF for Cin = 250 fF (``doc/engine.rst``). The bench networks
       keep 600 fF from the sizes file until the engine sizes the op-amp and the
       network with Cin from its tables.
     - ``tests/test_network.py`` for the solution; ``engine:opamp_sizing`` and
       ``integrator:cells:network`` on the pending list for the cell's value

Review of the replica-biased common-mode feedback
-------------------------------------------------

The op-amp's common-mode feedback and the bias of its first-stage loads were
changed to meet the start-up row (``doc/opamp.rst``, common-mode feedback). A
reviewer who had no part in the change got only the requirements, the plan and a
description of the change with its schematic netlist (commit 5d417e8), and ran its
own ngspice decks on it. Later sizing steps (``vbpk`` from ``vbnc``, a 460 uA second
stage, a 57 uA error-pair tail and 0.53 pF Miller capacitors) came after the review
and are in commit 2149b48. The reviewer found the nominal claims sound: the output
common mode within -4 to +5 mV of ``vcm`` at the 15 corners and the 1.425 V crossings,
no false operating point with the error pair in triode or reversed, a common-mode
loop that defines both stages, start-up from either rail, and a symmetric 18 fF
added to each input by the replica.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - With device mismatch the loop runs out of range. The error pair carries
       only the difference between the tail's half and the loads, and the spread
       of that difference (mostly the single small replica load and the two-unit
       replica tail) is about 5 uA. In the reviewer's 40 seeds, 2 ended at a rail
       at tt, 27 C and 7 at ss, -20 C with 1.425 V, and the others spread by a
       sigma of 46 to 58 mV.
     - high
     - Confirmed and not fixed. Extracted, 40 samples at ``tt_room`` gave one
       sample at a rail and -132 to +122 mV for the others, and the first cell
       was no better. The fix needs DC gain ahead of the loads (a slow trim of
       ``nr`` beside the fast path) and more range. It is listed as a miss.
     - ``tests/test_opamp_mismatch.py`` (strict xfail), ``misses:opamp_cm_mismatch``
       and the op-amp's mismatch rows on the pending list
   * - D2
     - The error-pair tail and the ``vbpk`` bias followed ``nr``, so they starved
       when the input common mode rose. At sf, -20 C with the inputs pulled to
       1.06 V by CI at start-up, the outputs sat at 1.49 V for about 2 us.
     - medium
     - ``vbpk`` is now mirrored from ``vbnc``. The error-pair tail still follows the
       replica. In the integrator the op-amp inputs return to ``vcmi`` in every
       phi1, which breaks that state, but no bench starts the integrator with
       floating inputs yet.
     - ``review:opamp_input_cm_start`` on the pending list, for the integrator's
       start-up bench
   * - D3
     - ``vbpk`` is low, so the upward output swing is small at the hot corners (20
       mV of headroom on the pfet cascode above ``vcm`` at fs, 85 C, 1.425 V), and
       the open-loop gain falls with a 0.4 V output step.
     - medium
     - ``vbpk`` still comes from a diode at a fixed current. The pfet cascode is
       now 1 um long and 56 fingers wide, which raised the crossing's extracted
       loop gain from 58.6 dB to 64.8 dB at ``fs_hot``, 1.425 V. A wider ``vbpk``
       diode lowered it on the schematic, so the diode was left as it is.
     - the op-amp's ``crossing_loop_gain`` row (met)
   * - D4
     - At sf, -20 C and 1.425 V the tail is in triode at the nominal input common
       mode, and its current falls as the input common mode rises.
     - medium
     - The replica follows the tail, so the cell keeps its working point. The
       crossing rows hold start-up, loop gain and both phase margins there.
       Settling at the crossings is not a row yet.
     - the ``crossing_*`` rows of ``signoff/opamp.toml``; ``study:crossings``
   * - D5
     - The netlist writes fingers as ``m`` with ``mult`` = 1, and the kit scales
       mismatch by ``mult``, so a schematic Monte Carlo gives each group the spread
       of one finger (input-pair offset sigma 7.65 mV instead of 2.97 mV).
     - medium
     - No change to the netlist, whose form LVS matches. Sign-off mismatch runs
       use the extracted netlist, which has one device per finger. The project's
       own schematic mismatch test sets ``mult`` equal to ``m``.
     - ``tests/test_opamp_mismatch.py::test_netlist_keeps_mult_and_m_equal``

Review of the nulling branch and the output-stage sizing
--------------------------------------------------------

The op-amp's margin work changed the plan's nulling device. Two reviewers who had
no part in it each got only the requirements, the plan and a description of the
change with the schematic netlists before and after, and ran their own ngspice
decks with their own loads. The first saw an intermediate step, in which a poly
resistor alone replaced the native device and every pfet current source was 2 um
long. The second saw the change as committed (native device and poly resistor in
series, pfet sources back at 1 um, pfet cascodes 1 um by 56 fingers, a smaller
common-mode error pair). Rows E1 to E9 are the first review's findings, and F1 to
F7 the second's. The reviewers' phase margins come from their own benches and
compare before with after. They are not the sign-off figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - The requirements name a triode NMOS in series with the Miller capacitor,
       and the fault "Miller triode device shrunk fourfold". A poly resistor alone
       removes both.
     - high
     - The native triode device stays, at half its old resistance (4 um by 2
       fingers), with a 2.1 um poly resistor in series. ``miller_shrink`` divides
       its width by four, and the schematic phase margin falls to 40.0 deg at
       ``ss_hot``.
     - the ``miller_shrink`` fault of ``signoff/opamp.toml``; LVS shows both
       devices
   * - E2
     - A poly resistor does not follow gm2, which falls by about 24 % from cold
       to hot. In the reviewer's bench, with the resistors and capacitors low,
       the phase margin at ss, 85 C fell from 63.1 to 53.9 deg.
     - high
     - With the native device in series the branch rises by 34 % from
       ``sf_cold`` to ``fs_hot``. On the schematic the worst phase margin at
       ``ss_hot`` with both passives low is 65.3 deg, and the worst over all the
       passive corners run is 64.1 deg (``sf_cold``, both low).
     - the ``phase_margin`` row at the passive corners of ``signoff/opamp.toml``,
       ``sf_cold`` with both low among them; ``ss_hot`` with both low ran on the
       schematic only
   * - E3
     - The 15 corners of the specification never move the resistors or the MIM
       capacitors, and the op-amp benches hold the network capacitors at their
       sized values while Cc moves with the cap corner.
     - medium
     - Three passive corners run in every sign-off, and the doc gives the full
       set of ten from one extracted run (``doc/opamp.rst``, passive corners). Scaling the bench's
       network with the cap corner made both rows easier on the schematic:
       settling 6.8 ns instead of 8.3 ns at ``fs_hot`` with both high, phase
       margin 66.6 deg instead of 64.1 deg at ``sf_cold`` with both low. The
       benches therefore keep the sized network, the harder case.
     - the passive corners of ``signoff/opamp.toml``
   * - E4
     - With 2 um pfet sources the ``ibias`` node carries four times the gate area,
       and start-up after a fast ramp takes about twice as long.
     - medium
     - The pfet sources went back to 10 um by 1 um units. Our own start-up bench
       had also failed at ``sf_cold`` with them.
     - the ``startup`` and ``crossing_startup`` rows
   * - E5
     - The pfet current source lost headroom with 2 um units and a larger
       cascode under the old ``vbpk`` diode.
     - medium
     - Not applicable to the 1 um units. At 1.425 V the current source keeps
       90 mV or more over VDSsat and the cascode 147 mV or more at the four
       extremes (operating points in ``doc/opamp.rst``).
     - the ``crossing_loop_gain`` row
   * - E6
     - The 0.35 um second-stage device lowers o1 by up to 15 mV and leaves the
       first-stage nfet cascode about 50 mV over VDSsat at 85 C.
     - low
     - Accepted. The loop-gain rows hold at the hot corners with 8 dB to spare.
     - the ``loop_gain`` row at 15 corners
   * - E7
     - The resistor's body follows whatever lies under it, and over n-well it
       would not be ``vss``.
     - low
     - The resistors sit over the p-substrate in the row of the Miller
       capacitors, inside the cell's p+ ring, mirrored about the centre line.
     - LVS and DRC of the op-amp
   * - E8
     - Resistor mismatch is about 1.3 % between the sides.
     - low
     - None needed. The effect on phase margin is below 0.5 deg by the
       reviewer's estimate.
     - none
   * - E9
     - The tail sits at its saturation edge at sf, -20 C and 1.425 V.
     - medium
     - Unchanged. This is finding D4 above.
     - the ``crossing_*`` rows
   * - F1
     - The fourfold fault now fails the phase-margin row at only a few corners
       (in the reviewer's bench ss, 85 C and the three fs corners). A sign-off
       over fewer corners could miss it.
     - high
     - The gate runs the fault at every corner, and on our schematic it fails
       with 20 deg to spare at ``ss_hot``. A second fault entry on settling was
       not added because it would lengthen CI by about ten minutes.
     - the ``miller_shrink`` fault at all corners
   * - F2
     - The poly resistor carries 30 to 60 % of the nulling branch but is not a
       device the requirements name, so the named fault probes only part of it.
     - medium
     - Recorded here as a deviation from the plan. The triode device the
       requirements name is still in series with Cc.
     - this row
   * - F3
     - At 2.1 um the resistor is under one square long, so its contact
       resistance carries most of its corner spread (307 to 450 ohm).
     - medium
     - Not changed. Two parallel 5.4 um segments would bring the spread from
       about 19 % to 14 %. The passive corners cover the present spread.
     - the passive corners of ``signoff/opamp.toml``
   * - F4
     - The plan still names a triode nfet_01v8_lvt, uses the native device only
       in switches, has no resistor in the engine's tables or corners, and calls
       the second stage plain common source.
     - medium
     - The plan is not ours to edit. ``doc/opamp.rst`` describes the cell as
       built. The engine's tables and its nulling prediction need the resistor
       model with its contact resistance and corners.
     - ``engine:tables`` and ``engine:predictions`` on the pending list
   * - F5
     - The native device needs its own marker layers and spacing to the low
       voltage n-well, and its body is the bare substrate under o1.
     - medium
     - The kit's generator draws the markers and its own ring, and DRC passes.
       The substrate coupling is common to both sides.
     - DRC and LVS of the op-amp
   * - F6
     - The ``vbpk`` diode is still 0.5 um long while the cascode is 1 um, so the
       bias no longer tracks the cascode. The current source keeps 62 to 142 mV
       over VDSsat in the reviewer's sweep, least at fs, -20 C and 1.425 V.
     - low
     - Not changed. The crossing loop gain is 64.8 dB extracted.
     - the ``crossing_loop_gain`` row
   * - F7
     - The smaller error pair doubles the common-mode crossover and raises its
       offset, by the reviewer's estimate from 0.6 to 1.3 mV sigma.
     - low
     - The common-mode margin is 74 deg or more, extracted, and least at
       ``sf_cold`` and 1.425 V. The output common
       mode under mismatch is already a listed miss, dominated by the replica
       load (finding D1).
     - ``phase_margin_cm`` row; ``misses:opamp_cm_mismatch``


Review of the common-mode feedforward
-------------------------------------

The common-mode phase margin came out lower after the margin work, and we added
two MIM capacitors from ``cmo`` to the first-stage cascode sources ``bp`` and
``bn`` (``doc/opamp.rst``, common-mode loop compensation). A reviewer who had no
part in it got the requirements, the plan, a description of the change and the
schematic netlists before and after, with 76 fF capacitors and 140 um sense
resistors, and ran its own ngspice decks with its own loads (schematic only, 560
loop runs over 15 corners, two supplies, four networks and the resistor and MIM
corners, plus step, start-up and noise runs at three to five corners). Rows G1 to
G7 are its findings. The fixes were the two changes that followed, sense
resistors of 70 um and capacitors of 40 fF. The figures in the fix column are our
own schematic runs (``doc/opamp.rst`` gives the decks), not the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - The capacitors add 151 fF to ``cmo``, so the sense capacitors pass less of
       a fast output movement. The common-mode crossover fell from 24.7 to
       17.1 MHz at its worst (ss, 85 C, 1.425 V) and the least phase margin
       inside the band from 76.1 to 69.1 deg, near 0.7 MHz.
     - medium
     - Capacitors of 40 fF instead of 76 fF. At ``ss_hot`` and 1.425 V (int
       network) the crossover is 20.3 MHz against 25.0 MHz without the
       capacitors, and the least in-band margin 73.8 deg against 79.5 deg.
     - ``phase_margin_cm`` and ``crossing_phase_margin_cm``; the crossover and
       the in-band margin are not rows
   * - G2
     - Every common-mode disturbance leaves a larger slow tail through the
       sense resistors. After a 0.4 V differential step the output common mode
       took 19.5 to 31.5 ns to come within 1 mV, against 12.8 to 16.5 ns.
     - medium
     - Partly fixed. The 70 um sense resistors halve the tail's time constant,
       and the smaller capacitors shorten the recovery. It is 19.7 ns at
       ``ss_cold`` and 25.7 ns at ``fs_hot`` (1.425 V) against 15.3 and 18.5 ns at
       commit c0909f8. No row asks for common-mode recovery, and the
       differential settling row is unchanged.
     - ``cm_swing`` row; the recovery figure only in ``doc/opamp.rst``
   * - G3
     - Start-up after a 20 ns supply ramp took 70 to 135 ns longer, and at ss
       and sf, -20 C, 1.425 V it no longer ended within 1 us (1018 and 1049 ns).
     - medium
     - The 70 um sense resistors make start-up faster than before: in our hold
       bench on the schematic the outputs stay within 10 mV from 678 ns
       (``ss_cold``) and 699 ns (``sf_cold``) after the ramp starts, against 884
       and 898 ns at commit c0909f8.
       A new row runs the start-up bench with a 20 ns ramp at the four 1.425 V
       extremes and wants the band from 0.8 us to 1 us after the ramp.
     - ``crossing_startup_fast_ramp`` row
   * - G4
     - Not caused by the change. With the op-amp inputs held only by
       capacitors, the loop latches after a supply ramp with the outputs near
       ``vdd`` and the inputs at 1.1 to 1.4 V, before and after.
     - medium
     - Not fixed in the op-amp. The integrator must reset its op-amp inputs to
       ``vcmi`` at power-up. This is finding D2 again.
     - ``review:opamp_input_cm_start`` on the pending list
   * - G5
     - Noise of the sense resistors reaches ``bp`` and ``bn``. The output
       common-mode noise rose by about 27 %, the differential noise did not
       change, even with the two capacitors 5 % apart.
     - low
     - None needed. The capacitors are drawn alike and mirrored about the
       centre line.
     - LVS of the op-amp; no noise bench
   * - G6
     - The change closes no failing row, and its gain shows only at the
       crossover.
     - low
     - The change answers the margin issue, which asks that no op-amp row end
       lower than before. The crossover and the in-band margin are now in
       ``doc/opamp.rst`` beside the phase margins, from our own decks. The
       sign-off benches do not print them.
     - none
   * - G7
     - Not caused by the change. In the reviewer's doubling network (feedback
       factor about 0.21) the 0.4 V step took 13.0 to 17.4 ns to 0.1 %, before
       and after.
     - low
     - The op-amp's settle bench runs the int network only. The integrator's
       settle bench must run the doubling phases with the network cell's own
       feedback factor.
     - ``integrator:spec:settling`` on the pending list

Review of the sign-off forms
----------------------------

The plan was changed so that every configuration runs in a short CI form and a
release form at every corner, and so that the op-amp's common-mode feedback must
hold under mismatch with rows of its own. One reviewer who had no part in the
change got the requirements, the plan, the locked files, the two work items and
the op-amp's last sign-off table, and hunted failures at limits, errors, mode
changes and budgets. Rows C1 to C5 are its findings, worked by reading and
arithmetic on the measured run costs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - At the measured run costs (loop 80 s, settle 70 s, start-up 10 s) the CI
       form's cases, the mismatch samples and ``miller_shrink`` came to about 23
       minutes on two cores against the op-amp's 12-minute share.
     - high
     - The loop bench holds one op-amp and searches its crossings on whole
       vectors, and the settle bench takes both steps on one op-amp with a
       shorter window and a coarser long run (``doc/opamp.rst``, bench length).
       A loop run now costs about 15 s and a settle run about 22 s pinned to
       two cores (commit 66696b0).
     - the CI time pinned to two cores, in ``doc/budget.rst`` and in every
       closing note
   * - C2
     - A doubling cycle settles at a lower feedback factor, and the
       ``double_error`` row runs with mismatch at ``tt_room`` only in CI, so a
       design near its limit there passes CI and fails at ``fs_hot``.
     - high
     - The integrator's mismatch bench also runs without mismatch at every
       corner of both forms as rows of our own.
     - the integrator's ``offset_nominal``, ``double_error_nominal`` and
       ``halve_error_nominal`` rows, not built yet
   * - C3
     - The locked pending list had no room for the op-amp's mismatch rows, a
       miss seen only in the release form had no key, and both forms wrote the
       same report folder.
     - medium
     - The lock allows ``opamp:spec:mismatch_*``. Each configuration is named
       ``NAME-$form``, so each form has its own report folder and a
       release-only miss is listed as ``NAME-release:spec:ROW``.
     - ``signoff run`` in both forms (the lock check passes, and the reports
       land in ``build/signoff/opamp-ci/`` and ``opamp-release/``)
   * - C4
     - Mismatch rows that asked for the start-up band in every sample would
       fail a design that meets 20 mV at 3 sigma, and a bare operating point
       finds rails that a ramp does not.
     - medium
     - The op-amp's mismatch rows read a ramped start-up, with a window of
       their own and a row for the share of the correction range used.
     - the op-amp's mismatch rows, which the present cell fails and which
       stand on the pending list (``doc/opamp.rst``, mismatch rows)
   * - C5
     - ``miller_shrink`` was caught at ``fs_hot`` by only 0.4 deg, and its clear
       catch at ``ss_hot`` is a release corner. Cases moved to the release form
       would have vanished.
     - medium
     - The faults group was run in the CI form before the split landed. The CI
       form keeps ``fs_hot`` with both passives high, where the fault gives
       52.05 deg, 7.9 deg under the row. Each form includes its own file of
       project corners and rows, and the release form runs every case of
       commit d860203.
     - the ``faults`` check in CI, and the fault table in ``doc/opamp.rst``

Review of the slow common-mode trim
-----------------------------------

A slow, bounded trim of the first-stage loads was tried beside the fast
common-mode path (``doc/opamp.rst``, slow trim study). A reviewer who had no part
in it got the requirements, the plan, a description of the change, the schematic
netlists before and after (the version that takes the trim current from ``nr``,
with a high_po steering resistor and the ``vbpk`` branch at four times its
current) and the benches, and ran its own schematic decks at the cold and hot
corners at 1.425 V (start-up with floating inputs and with the inputs held at
either rail, 30-seed mismatch at ``ss`` and ``fs``, supply rejection, the
common-mode loop alone and range sweeps of ``vt``). Rows H1 to H5 are its
findings. The trim did not go into the cell, because it also took settling at
``fs_hot`` with both passives high to 10.33 ns, so none of the findings is fixed
yet. Each stands for the next attempt.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - H1
     - With the op-amp inputs floating on their capacitors, the cell still
       latches after a supply ramp at ss and sf, -20 C, 1.425 V, and the trim
       drives ``vt`` to the rail, so the latch is deeper (supply 0.06 to
       0.08 mA against 0.16 to 0.82 mA before).
     - high
     - None yet. The next attempt needs a power-on reset that holds the inputs
       at ``vcmi`` and ``vt`` at ``vcm`` until the supply and bias are up, or a
       clamp on ``vt``. The integrator's own reset of its op-amp inputs (D2, G4)
       is still needed.
     - ``review:opamp_input_cm_start`` on the pending list
   * - H2
     - With the inputs held at ``vdd`` and then released, the trim winds up and
       the outputs take 1.2 to 1.4 us to come within 10 mV of ``vcm`` at -20 C,
       against 0.42 to 0.48 us without it.
     - medium
     - None yet, as H1.
     - the mismatch rows on the pending list
   * - H3
     - The steering pair's sources sit only about 0.15 V above ground at ss,
       -20 C, so one side runs out at +6.2 uA while the other reaches -9.9 uA,
       and the bench's range figure, read from the drop across the steering
       resistor, printed 27 % where the currents give 44 %.
     - medium
     - None yet. The steering needs room for the resistor's full drop (a
       smaller resistor at the same tail current), or the bench must read the
       share against each side's own end value. The bench in the cell prints
       no range figure until the cell has a trim.
     - ``mismatch_range`` and ``crossing_mismatch_range`` on the pending list
   * - H4
     - The capacitor from ``vt`` to ``vdd`` puts half of any supply ripple on
       ``vt``, and the supply reaches the output common mode at about 0 dB
       from 1 to 20 MHz at ss, -20 C (-33.5 to -17.8 dB before).
     - medium
     - None yet. Both capacitors should return to ``vss``, with ``vt`` preset
       at power-up (see H1).
     - no row asks for supply rejection
   * - H5
     - With the trim the common-mode loop is conditionally stable: its phase
       reaches -174 deg near 300 kHz while its gain is still 57 dB. The margins
       at unity gain were fine and common-mode kicks of 300 uA settled in
       30 ns.
     - low
     - None yet. A resistor in series with the ``vt`` capacitors makes the slow
       path proportional and integral.
     - ``phase_margin_cm`` and ``crossing_phase_margin_cm``

The trim that went into the cell (commit 8024475) answers H3, with both steering
drains at pfet diodes, and H4, with its capacitor returned to ``vbnc``. H1, H2
and H5 stand in the review below as J3 and J1.

Reviews of the landed slow trim
-------------------------------

Two reviewers who had no part in the trim each got the requirements, the plan,
a description of the change with its diff, and the schematic netlists before
and after, and ran their own ngspice decks on the schematic. The first saw an
intermediate version (rows J1 to J8): the capacitor already on ``vbnc`` and the
steering reference on ``vbnc``, but a 50 kohm steering resistor, the ``vt`` side
sinking from ``nr`` directly, 2/2 um trim amplifier inputs at about 0.13 uA
with no enable, and the benches' ``cmo`` guess only. The second saw the change
as committed in 8024475 (rows K1 onwards). The reviewers' figures come from
their own decks and are schematic figures, not the sign-off's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - J1
     - The slow path crosses the fast one near 1 MHz, about twenty times below
       the common-mode crossover. From 10 kHz to 300 kHz the common-mode phase
       sits at -174 to -175 deg with 70 to 110 dB of gain (before the trim it
       never went below -106 deg above unity gain), so the loop is
       conditionally stable. With the inputs held at ``vdd`` for 3 us and then
       released into 100 kohm, the output common mode swung from +675 to
       +750 mV down to -713 to -729 mV once and settled 1.34 to 2.20 us after
       the release (0.10 to 0.47 us before). No lasting cycling was seen.
     - high
     - None. A slower trim, which would push the region down, failed the 20 ns
       supply ramp at ``ss_cold`` in our runs, and a series resistor with
       ``xct`` was not tried. The loop bench now takes margins as principal
       values, so a loop near -360 deg at 10 Hz reads its true margin.
     - the 5 us no-cycling runs in ``doc/opamp.rst`` (mismatch rows);
       ``review:opamp_cm_overload`` on the pending list for a recovery row
   * - J2
     - With ``vt`` forced, the ``vt`` side ran out of headroom at the hot
       corners, because ``s1`` climbed to ``nr``: it could lower the loads by
       only 3.8 uA at ``ff_hot`` (raising them reached 9.5 to 11.2 uA
       everywhere), while the bench's range reading at that limit was 40 %.
     - high
     - Fixed. The ``vt`` side now sinks from ``nr`` through a pfet and an nfet
       mirror, so both steering drains sit near 0.9 V. Our forced-``vt`` sweep
       of the committed version gives 9.2 to 12.4 uA each way at every corner
       and a reading of 90 to 110 % at the ends.
     - ``mismatch_range``, ``crossing_mismatch_range``; the range table in
       ``doc/opamp.rst`` (slow trim)
   * - J3
     - Start-up: with floating inputs the cell reached its working point at
       every corner, but at -20 C the output common mode swung to -355 to
       -457 mV before it settled, 0.39 to 0.59 us after the ramp (0.12 to
       0.19 us before). With the inputs held at ``vdd`` and released onto
       their capacitors only, the cell latched before and after the change,
       and the trim drove ``vt`` to ``vdd`` (deeper). Released into 100 kohm
       it recovered, slowly (J1).
     - high for the wind-up, the latch is older
     - The trim amplifier is now enabled through ``xso`` only once ``vbpk`` is
       down, so it cannot wind up while the second stage is still off after a
       ramp. No clamp on ``vt``. The latch with the inputs at ``vdd`` needs the
       integrator's reset of its op-amp inputs (D2, G4).
     - ``startup``, ``crossing_startup``, ``crossing_startup_fast_ramp``;
       ``review:opamp_input_cm_start`` on the pending list
   * - J4
     - The trim amplifier's own offset sets most of the common-mode spread
       (sigma 4.2 to 4.3 mV at ``ss_cold`` and ``fs_hot``), and without
       mismatch the common mode sits 3.7 to 4.5 mV high at the cold corners,
       probably from the unequal drain voltages in the trim amplifier.
     - medium
     - Partly. The input pair went from 2/2 to 2/4 um. Four times the area in
       both input pair and mirror halved the spread but failed the 20 ns ramp
       (``doc/opamp.rst``, attempts). The systematic part stays (+1.6 mV at
       ``tt_room``, +3.6 mV at ``ss_cold``, 1.425 V).
     - ``mismatch_cm``, ``crossing_mismatch_cm``
   * - J5
     - Supply ripple to the output common mode: -37.8 to -39.4 dB at low
       frequency (-34.8 to -37.8 dB before), but near 1 MHz -24.0 dB at
       ``sf_cold`` against -42.7 dB before, and 1.4 to 2 dB worse at the hot
       corners. ``vbnc`` carries the same ripple as before.
     - low
     - None. No row asks for supply rejection.
     - none
   * - J6
     - The differential path looks unchanged in the loop bench on the
       schematic (loop gain 63.1 to 80.3 dB, phase margin 69.5 to 84.2 deg).
     - low
     - None needed. Extracted, the loop gain at ``fs_hot`` moved from 66.7 to
       64.6 dB (``doc/opamp.rst``, sign-off results).
     - ``loop_gain``, ``phase_margin``
   * - J7
     - ``vbnc`` now carries ``xct``'s bottom plate, whose parasitic appears on
       ``vbnc`` after extraction. Its settling and kick were not simulated.
     - low
     - None. The sign-off runs on the extracted netlist.
     - every sign-off row
   * - J8
     - A forced-``vt`` DC sweep of the reviewer's at ``tt_room`` landed on a
       false solution with the outputs below ground, because the benches'
       guesses do not act on a DC sweep.
     - low
     - None needed in the sign-off benches, which use transients and
       operating points only.
     - none
   * - K1
     - With the op-amp inputs floating on the hold network's capacitors (no DC
       path), 25 us runs after 1 us and 20 ns ramps: at ``ss_cold``, 1.425 V
       (both ramps), ``sf_cold``, 1.5 V (1 us ramp) and ``sf_cold``, 1.425 V
       (both ramps) both outputs swing together between about 0.02 V and the
       supply with a period of 0.6 to 1.7 us for the whole run, and ``vt``
       between 0.86 and 1.25 V. Every case at ``ff_hot`` and ``fs_hot`` starts
       within 0.41 us. Before the change, one of the eight cold cases latched
       (``sf_cold``, 1.425 V, 20 ns) and two kept a working point 12.8 and
       18.2 mV off ``vcm``. With the trim frozen at mid-scale the fast loop
       latched in seven of the eight, so the latch of D2 and G4 is still
       there and the trim turns it into a cycle.
     - high
     - None in this change. The input pair and its replica starve when a high
       output common mode couples the floating inputs up through cia, and the
       op-amp cannot pull them back without a DC path. The integrator's reset
       of its op-amp inputs must cover this, and its start-up bench must run
       with floating inputs. Our own test at ``ss_cold``, 1.425 V, 1 us ramp
       ends 725 mV from ``vcm`` after 10 us (12.8 mV before the change).
     - ``tests/test_opamp_float_start.py`` (strict xfail) and
       ``misses:opamp_float_start``; ``review:opamp_input_cm_start``
   * - K2
     - With the inputs held at ``vdd`` through 100 ohm for 3 us and then
       released into 100 kohm, ``vt`` winds up to 1.42 to 1.50 V at the cold
       corners and 1.20 to 1.35 V hot, and the outputs take 1.57 to 1.88 us
       (cold) and 0.45 to 0.99 us (hot) to come within 10 mV. ``vbpk`` keeps its
       working value during an overload, so the enable acts on the supply ramp
       only. After a 20 ns ramp ``vt`` starts at 0.21 to 0.23 V at ``ss_cold``
       and runs up to 1.44 to 1.49 V before it settles. With the inputs held
       at ``vss`` there is no wind-up.
     - medium
     - None. A clamp of ``vt`` to the span it needs around ``vbnc`` was not
       tried. The 20 ns ramp row is met at every corner it runs at.
     - ``review:opamp_cm_overload``; ``crossing_startup_fast_ramp``
   * - K3
     - The common-mode return ratio has 132 to 137 dB at DC at the cold
       corners, a 4 to 5 dB peak near 3 kHz, and a phase between -160 and
       -178 deg from 10 kHz to 1 MHz while the gain falls from 118 to 35 dB.
       At ``ff_hot`` and ``fs_hot`` the phase rises through +180 deg at 25 and
       56 kHz and sits near +270 deg at the crossover, which the
       principal-value margin reads as 86 to 89 deg. A phase that rises by
       180 deg suggests right half-plane poles in the measured ratio, likely
       through the input common-mode path over cia that the probe does not
       break, so a margin read at unity gain does not settle stability there.
       Transients at the hot corners settle.
     - medium
     - None. A common-mode step and overload transient with limits on
       overshoot and settling, or a Nyquist count in the loop bench, would
       cover it.
     - ``review:opamp_cm_overload``
   * - K4
     - Under mismatch on the schematic (``mult`` set to ``m``, 30 samples) the
       output common mode is -9.2 to +17.5 mV (mean -+ 3 sigma) at
       ``ss_cold``, 1.425 V, -10.6 to +12.5 mV at ``fs_hot`` and -9.7 to
       +14.2 mV at ``fs_hot``, 1.425 V, and equals ``cmo`` less ``vcm`` sample by
       sample, so the trim amplifier's offset sets it, with a systematic
       +3.6 mV at ``ss_cold``, 1.425 V. Every sample kept its working point,
       the net trim current had a sigma of about 1 uA and ``vt`` - ``vbnc``
       a sigma of 36 mV.
     - medium
     - None further (J4). The extracted rows leave 6.4 mV of margin at
       ``ss_cold``, 1.425 V.
     - ``mismatch_cm``, ``crossing_mismatch_cm``
   * - K5
     - ``range_pct`` follows the steering pair's split more than the net trim
       current (correlation about -0.77 over the samples), mostly because of
       the mismatch of the steering tails. Near mid-scale it moves about 12.5 %
       per uA of net current, near the ends 6 to 7 %, and full scale reads 97
       to 101 % cold and 110 to 112 % hot, because the bench's 5 uA reference
       does not follow the cell's tails.
     - low to medium
     - None. The row's 50 % still stands for about half of the available
       current at every corner (range table in ``doc/opamp.rst``). Printing the
       net current needs a way to read it in the extracted netlist.
     - ``mismatch_range``, ``crossing_mismatch_range``
   * - K6
     - The trim's range, +9.1 to +11.1 uA and -9.9 to -12.4 uA into ``nr``,
       drives the output common mode to either rail, while mismatch needs
       about +-3 uA at 3 sigma. At mid-scale the common mode sits 9.8 to
       16.3 mV below ``vcm`` without mismatch. Headroom is fine at every
       corner.
     - low
     - None. The range rows' 50 % limit sets the range from below, and a
       smaller range would cut the wind-up of K1 and K2 but not end it.
     - ``mismatch_range``
   * - K7
     - Supply ripple to the output common mode is flat to 100 kHz at -34.0 to
       -40.3 dB (-34.8 to -37.6 dB before), 2 dB worse than before only at
       ``fs_hot``, and within about 2 dB of before above 1 MHz.
     - low
     - None. No row asks for supply rejection.
     - none
   * - K8
     - The differential path meets its rows on the schematic: loop gain
       65.7 dB at ``fs_hot`` (63.1 dB at 1.425 V), phase margin at least
       69.5 deg, common-mode margin at least 75.4 deg, supply 1.13 to
       1.33 mA.
     - information
     - None needed.
     - the sign-off rows
   * - K9
     - ``tests/test_opamp_mismatch.py`` runs seeds 1 to 10, while its comment
       says seed 15 lands 10.1 mV off ``vcm``. A known failing case must stay
       in as a listed miss.
     - medium, process
     - Fixed. Seed 15 is a test of its own, a strict xfail, and stands on the
       pending list.
     - ``misses:opamp_cm_mismatch_seed15``

The second reviewer did not run extracted netlists, the passive or release
corners, the settle and cmswing benches, noise, layout or LVS, or the inputs
released from a rail with no DC path.

Review of the engine-sized op-amp's error-pair share
----------------------------------------------------

The plan keeps the auxiliary circuits at the hand-sized cell's ratios. The
engine-sized cell departs from it in one place: its error pair sinks a fifth of
each first-stage branch instead of a tenth, with the replica's cascode and load
wider by 1/0.8 (``doc/opamp.rst``, common-mode feedback). One fresh reviewer who
had only the requirements and the plan reviewed that change, with the figures of
the cell's two sign-off forms, and ran nothing. L1 to L6 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - At a fixed gm/ID the pair's offset and its tail's copy error cost twice
       the share of the trim's range. The range in use already reaches -46 %
       and the common mode +17.0 mV against 20 mV, and no corner was given.
     - medium
     - Both figures are mean -+ 3 sigma of 30 samples. The worst are at
       ``sf_cold`` and 1.425 V, which the CI form now runs; the release form
       runs ``tt_room``, ``sf_cold`` and ``ss_cold`` at 1.425 V. The other
       corners and the same seeds on a cell with the hand ratio were not run.
     - ``crossing_mismatch_cm``, ``crossing_mismatch_range`` and their
       ``_ss_cold`` rows in the release form
   * - L2
     - With the fast loop stronger, the error that the slow trim integrates is
       smaller and the trim slower, which the start-up window and the mismatch
       bench's fixed read time depend on.
     - medium
     - Start-up from a 1 us and a 20 ns ramp came into the band at every corner
       of the release form. The rerun of one sample with twice the settling
       time was not done.
     - ``startup``, ``crossing_startup``, ``crossing_startup_fast_ramp``; the
       rerun is open
   * - L3
     - The start-up fix was shown at one corner, one ramp and nominal devices,
       and the MIM high corner adds capacitance on o1.
     - medium
     - The fast-ramp start-up at ``ss_cold`` and 1.425 V is a row in both forms,
       and the release form runs it at the four extremes. The passive corners,
       other ramps and the mismatch samples at that start-up were not run, and
       the integrator's start-up bench is not built.
     - ``crossing_startup_fast_ramp``; the rest open, the integrator's
       start-up with its cell (``integrator:cells:integrator``)
   * - L4
     - The plan's sentence on the auxiliary ratios no longer holds, a share
       found by trial is fragile, and the engine must know the 0.8 split and
       the error pair's own headroom.
     - medium
     - The sizes file records ``error_pair_to_branch = 0.2`` and the design note
       gives the reason. The engine's model carries the loads at 0.8 of the
       branch, and the prediction check's test amplifier sinks the error
       share from o1. The error pair's own devices keep the hand cell's size,
       and the engine does not check their headroom or set the share from the
       o1 capacitance. The plan's sentence is in a shared file that this
       project does not edit.
     - ``tests/test_sizing.py`` (copy ratios), ``truscale check opamp``; the
       rest open
   * - L5
     - The error pair's drains load o1, so the first-stage gain falls, and the
       integrator's configurations were not run.
     - medium
     - The loop gain's worst is 65.36 dB at ``fs_hot`` and 62.58 dB at
       ``fs_hot`` and 1.425 V, with ``ff_hot`` at 1.425 V run in the release
       form. The integrator is not built.
     - ``loop_gain``, ``crossing_loop_gain``; the integrator's rows on
       ``signoff/pending``
   * - L6
     - Supply current and noise were not reported with the change.
     - low
     - The supply current's worst is 1.449 mA at ``fs_hot`` against 2.0 mA.
       Noise is a stretch row of the integrator and was not run.
     - ``supply_current``; ``integrator:spec:noise``

The reviewer found the replica's widening consistent and the common-mode margin,
the settling and the offset effect acceptable.
