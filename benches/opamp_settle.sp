* opamp settling of a 0.4 V differential output step in the integration network
.include opamp_network.inc

.param vcm=0.75 vcmi=0.45 ibias=10u rdc=1e12
.param swing=0.4 tolerance=1e-3
.param tstep=2n trise=20p twindow=16n tlong=2u
.csparam tstep={tstep} twindow={twindow} tolerance={tolerance} tlong={tlong}

* far-plate step of the input array that moves each output by swing/2
.param drive={swing/2*(cia+cib+cd)/(4*cs)}
.csparam drive={drive} trise={trise}

.subckt int_network out g far vcm vcmi
cf out x {cia+cib+cd}
carray x far {4*cs}
coffset x g {coffset}
cnext out vcm {cnext}
rx x vcmi {rdc}
rg g vcmi {rdc}
.ends

* references
vcm vcm 0 {vcm}
vcmi vcmi 0 {vcmi}

* One op-amp takes the rising and then the falling step on outp, because
* ngspice parses a deck with two extracted op-amps about three times slower.
vdd vdd 0 {vdd}
ibias ibias 0 {ibias}
xamp vdd 0 inp inn outp outn outp outn vcm ibias opamp

* The kit's xhigh_po model loses resistance above a few hundred volts, and the
* operating point can land on such a solution (cmo near -7e14 V in one
* schematic run at fs_hot with the slow trim), or overflow on the way to it.
* The guesses start the solver near the sense point's and the trim node's
* working values, and are then released.
.nodeset v(xamp.cmo)={vcm} v(xamp.vt)=1.0
xnet_p outp inn farp vcm vcmi int_network
xnet_n outn inp farn vcm vcmi int_network
vfarp farp vcm pulse(0 {-drive} {tstep} {trise} {trise} 1 2)
vfarn farn vcm pulse(0 {drive} {tstep} {trise} {trise} 1 2)

.control
let stop = tstep + twindow
foreach sign 1 -1
  let up = $sign*drive
  let down = -up
  alter @vfarp[pulse] = [ 0 $&down $&tstep $&trise $&trise 1 2 ]
  alter @vfarn[pulse] = [ 0 $&up $&tstep $&trise $&trise 1 2 ]

  * The final value comes from a long run with a coarse step, which lands within
  * a few microvolts of a 1 ns step and takes a tenth of the time.
  tran 5n $&tlong 0 5n
  let out = v(outp) - v(outn)
  let from = tlong - 100n
  meas tran start find out at=1.5n
  meas tran final avg out from=$&from to=$&tlong
  set long = $curplot

  * settling window at a fixed 10 ps step
  tran 10p $&stop 0 10p
  let out = v(outp) - v(outn)
  let final = {$long}.final
  let band = tolerance*abs(final - {$long}.start)
  let outside = abs(out - final) - band
  let count = length(outside)
  if outside[count - 1] gt 0
    * a step still outside the band at the end reports the whole window
    let settling_ns = twindow*1e9
    echo settling window ended outside the band for the step of sign $sign
  else
    meas tran leave when outside=0 cross=last
    let settling_ns = (leave - tstep)*1e9
  end
  print settling_ns
end
.endc
.end
