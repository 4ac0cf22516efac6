* opamp loop gain and phase margins by Tian probe at the outputs, differential and common mode
.include opamp_network.inc

.param vcm=0.75 vcmi=0.45 ibias=10u rdc=1e12
.csparam cs={cs} cia={cia} cib={cib} cd={cd} coffset={coffset} cnext={cnext} rdc={rdc}

* One side of the feedback network, out on the network side of the probe and g
* the op-amp input that this side returns to. The control block sets it to each
* network in turn:
*   hold  out -(cia)- g -(coffset)- vcmi
*   int   out -(cia+cib+cd)- x -(4cs)- vcm, x -(coffset)- g, cnext on out
*   dbl1  out -(cia+cd/2)- x -(2cs+cib)- vcm, x -(coffset)- g, cnext on out
*   dbl2  out -(cia+cd/2)- x -(2cs)- vcm, x -(coffset)- g, cnext+cib on out
* The amplifier's operating point does not depend on these capacitors, so one
* op-amp serves all four. ngspice parses a deck with four extracted op-amps
* about ten times slower than one.
* The 1e12 resistors only set the floating nodes' DC level. In the hold network
* x is cut off from g (no series capacitor) and keeps its 1e12 resistor: with
* 1e15 there, the AC solve of an engine-sized cell at fs_hot and 1.425 V came out
* at -94.7 dB with no phase margin, while 1e12 gave 66.5 dB and 78.7 deg.
.subckt side out g vcm vcmi
chold out g {cia}
cground g vcmi {coffset}
cfeedback out x 0
carray x vcm 0
coffset x g 0
cnext out vcm 0
rx x vcmi 1e15
rg g vcmi {rdc}
.ends

* references
vcm vcm 0 {vcm}
vcmi vcmi 0 {vcmi}

* probe stimulus
* A differential run drives the two sides in opposite phase, a common-mode run in phase.
vdm_v dm_v 0 dc 0 ac 0
vcm_v cm_v 0 dc 0 ac 0
vdm_i dm_i 0 dc 0 ac 0
vcm_i cm_i 0 dc 0 ac 0
einject_vp inject_vp 0 poly(2) dm_v 0 cm_v 0 0 1 1
einject_vn inject_vn 0 poly(2) dm_v 0 cm_v 0 0 -1 1
einject_ip inject_ip 0 poly(2) dm_i 0 cm_i 0 0 1 1
einject_in inject_in 0 poly(2) dm_i 0 cm_i 0 0 -1 1

* Each probe is a series source from the network side (b) to the op-amp output (a)
* and a current source into the network side. senp and senn sit on the network
* side, so the common-mode loop is broken by the same probe.
vdd vdd 0 {vdd}
ibias ibias 0 {ibias}
xamp vdd 0 inp inn ap an bp bn vcm ibias opamp

* The kit's xhigh_po model loses resistance above a few hundred volts, and the
* operating point can land on such a solution (cmo near -7e14 V in one
* schematic run at fs_hot with the slow trim), or overflow on the way to it.
* The guesses start the solver near the sense point's and the trim node's
* working values, and are then released.
.nodeset v(xamp.cmo)={vcm} v(xamp.vt)=1.0
eprobe_p bp ap inject_vp 0 1
eprobe_n bn an inject_vn 0 1
gprobe_p 0 bp inject_ip 0 1
gprobe_n 0 bn inject_in 0 1
xside_p bp inn vcm vcmi side
xside_n bn inp vcm vcmi side

.control
op
let supply_current_ma = -1000*i(vdd)
print supply_current_ma

* networks hold, int, dbl1 and dbl2 in turn
foreach net 1 2 3 4
  let hold = 0
  let ground = 0
  let feedback = 0
  let array = 0
  let series = coffset
  let output = cnext
  let open = rdc
  if $net = 1
    let hold = cia
    let ground = coffset
    let series = 0
    let output = 0
  end
  if $net = 2
    let feedback = cia + cib + cd
    let array = 4*cs
  end
  if $net = 3
    let feedback = cia + cd/2
    let array = 2*cs + cib
  end
  if $net = 4
    let feedback = cia + cd/2
    let array = 2*cs
    let output = cnext + cib
  end
  alter @c.xside_p.chold[capacitance] = hold
  alter @c.xside_n.chold[capacitance] = hold
  alter @c.xside_p.cground[capacitance] = ground
  alter @c.xside_n.cground[capacitance] = ground
  alter @c.xside_p.cfeedback[capacitance] = feedback
  alter @c.xside_n.cfeedback[capacitance] = feedback
  alter @c.xside_p.carray[capacitance] = array
  alter @c.xside_n.carray[capacitance] = array
  alter @c.xside_p.coffset[capacitance] = series
  alter @c.xside_n.coffset[capacitance] = series
  alter @c.xside_p.cnext[capacitance] = output
  alter @c.xside_n.cnext[capacitance] = output
  alter @r.xside_p.rx[resistance] = open
  alter @r.xside_n.rx[resistance] = open

  * voltage and current injection, differential then common mode
  alter vdm_v acmag=1
  ac dec 40 10 10g
  set dm_voltage = $curplot
  alter vdm_v acmag=0
  alter vdm_i acmag=1
  ac dec 40 10 10g
  set dm_current = $curplot
  alter vdm_i acmag=0
  alter vcm_v acmag=1
  ac dec 40 10 10g
  set cm_voltage = $curplot
  alter vcm_v acmag=0
  alter vcm_i acmag=1
  ac dec 40 10 10g
  set cm_current = $curplot
  alter vcm_i acmag=0

  * Tian's loop gain from 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)
  * Tv is minus the voltage returned to the op-amp outputs over the voltage on the
  * network side, and Ti the current into the op-amp outputs over the current into
  * the network. The two sides are subtracted for the differential loop and added
  * for the common-mode loop.
  foreach mode 0 1
    if $mode = 0
      set voltage_run = $dm_voltage
      set current_run = $dm_current
      set sign = -1
    else
      set voltage_run = $cm_voltage
      set current_run = $cm_current
      set sign = 1
    end
    setplot $voltage_run
    let va = v(ap) + $sign*v(an)
    let vb = v(bp) + $sign*v(bn)
    let tv = -va/vb
    setplot $current_run
    let ia = i(eprobe_p) + $sign*i(eprobe_n)
    let ib = v(inject_ip) + $sign*v(inject_in) - ia
    let ti = ia/ib
    let tv = {$voltage_run}.tv
    let tloop = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = db(tloop)
    let phase_deg = 180/pi*cph(tloop)

    * A loop that starts in the left half-plane is positive feedback, so its
    * phase is counted from -180 and every crossing shows a negative margin.
    if phase_deg[0] gt 90
      let phase_deg = phase_deg - 360
    end

    * least margin over every unity-gain crossing, as whole-vector operations
    * because a point-by-point loop in the control language costs about a minute
    let count = length(gain_db)
    let g0 = gain_db[0,count-2]
    let g1 = gain_db[1,count-1]
    let p0 = phase_deg[0,count-2]
    let p1 = phase_deg[1,count-1]
    let crossed = (g0 ge 0) ne (g1 ge 0)
    let ratio = g0/(g0 - g1 + (1 - crossed)*1e9)
    let crossing = 180 + p0 + ratio*(p1 - p0)

    * Each margin is taken as its principal value. With the slow trim the
    * common-mode loop can already sit near -360 deg at 10 Hz and rise through
    * its zeros, which would otherwise read 360 deg high.
    let crossing = crossing - 360*floor((crossing + 180)/360)
    let margin = vecmin(crossed*crossing + (1 - crossed)*1e9)

    * DC loop gain at 10 Hz, the first point, where the 1e12 resistors still
    * move it by less than 0.01 dB. A loop that never crosses unity has no margin.
    if $mode = 0
      let loop_gain_db = gain_db[0]
      print loop_gain_db
      if margin gt 1e8
        echo phase_margin_deg = nan
      else
        let phase_margin_deg = margin
        print phase_margin_deg
      end
    else
      if margin gt 1e8
        echo phase_margin_cm_deg = nan
      else
        let phase_margin_cm_deg = margin
        print phase_margin_cm_deg
      end
    end
  end
end
.endc
.end
