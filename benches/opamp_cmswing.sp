* opamp output common mode with the outputs 0.4 V apart
.param vcm=0.75 vcmi=0.45 ibias=10u

* An ideal differential feedback of 0.3 holds the inputs at vcmi in common mode
* and walks the outputs apart as vspread ramps to 0.4 V, so only the op-amp's own
* common-mode feedback sets the output common mode.
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vcmi vcmi 0 {vcmi}
ibias ibias 0 {ibias}
vspread target 0 pwl(0 0 200n 0 1.2u 0.4)
egp gp vcmi poly(2) target 0 outp outn 0 0.15 -0.15
egn gn vcmi poly(2) target 0 outp outn 0 -0.15 0.15
xamp vdd 0 gp gn outp outn outp outn vcm ibias opamp

* The kit's xhigh_po model loses resistance above a few hundred volts, and the
* operating point can land on such a solution (cmo near -7e14 V in one
* schematic run at fs_hot with the slow trim), or overflow on the way to it.
* The guesses start the solver near the sense point's and the trim node's
* working values, and are then released.
.nodeset v(xamp.cmo)={vcm} v(xamp.vt)=1.0

.control
* The walk is a transient because a DC sweep of this loop can land on a false
* solution with the outputs below ground.
tran 1n 1.5u
let common = (v(outp) + v(outn))/2
let spread = v(outp) - v(outn)
meas tran balanced find common at=190n
meas tran apart find common at=1.5u
meas tran spread_v find spread at=1.5u
let cm_shift_mv = 1000*(apart - balanced)
print cm_shift_mv
.endc
.end
