* opamp working point and output common mode after a supply ramp, one mismatch sample a run
.include opamp_network.inc

.param vcm=0.75 vcmi=0.45 ibias=10u
.param tramp=200n tread=1.5u window=50m
.csparam tread={tread} window={window} target={vcm}

* Hold network with a differential DC path. The ideal sources return the
* outputs' difference with the capacitors' ratio and hold the inputs' common mode
* at vcmi, so the differential loop is that of the hold phase from DC up. The
* outputs then sit apart by the input offset over the feedback factor.
.param beta={cia/(cia + coffset)} rdc=100k

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vcm vcm 0 {vcm}
vcmi vcmi 0 {vcmi}

* An ideal 10 uA sink would pull the ibias pin far below ground while the supply
* is low, so this one runs out of headroom below about 0.2 V like a mirror would.
bbias ibias 0 i={ibias}*(1 - exp(-max(v(ibias), 0)/50m))

xamp vdd 0 inp inn outp outn outp outn vcm ibias opamp

* Full-scale drop of the trim's steering resistor: a kit resistor of the cell's
* length (trim_l, from opamp_network.inc) carrying one steering tail's nominal
* 5 uA. With the whole of both tails on one side, the cell's resistor carries
* 5 uA and drops this much.
.param trim_tail=5u
itrim 0 trim_ref {trim_tail}
xtrim trim_ref 0 0 sky130_fd_pr__res_high_po_0p35 l={trim_l}

efb_p fb_p vcmi poly(2) outp 0 outn 0 0 {-beta/2} {beta/2}
efb_n fb_n vcmi poly(2) outp 0 outn 0 0 {beta/2} {-beta/2}
rdc_p inp fb_p {rdc}
rdc_n inn fb_n {rdc}
cia_p outp inn {cia}
coffset_p inn vcmi {coffset}
cia_n outn inp {cia}
coffset_n inp vcmi {coffset}
cnext_p outp vcm {cnext}
cnext_n outn vcm {cnext}

.control
* The run starts from the powered-off state. With mismatch, the operating point
* at vdd = 0 can land on a false solution of the kit's xhigh_po model, with
* hundreds of volts inside the sense resistors' segments.
tran 1n $&tread 0 1n uic
meas tran outp_v find v(outp) at=$&tread
meas tran outn_v find v(outn) at=$&tread
meas tran inp_v find v(inp) at=$&tread
meas tran inn_v find v(inn) at=$&tread
meas tran s1_v find v(xamp.s1) at=$&tread
meas tran s2_v find v(xamp.s2) at=$&tread
meas tran full_v find v(trim_ref) at=$&tread

* output common mode, input offset and the working point
let cm_mv = 1000*((outp_v + outn_v)/2 - target)
let offset_mv = 1000*(inp_v - inn_v)
let alive = abs(outp_v - target) lt window and abs(outn_v - target) lt window
* share of the trim's range in use, positive when the trim lowers the loads'
* current (the steering pair's sense side carries more than half)
let range_pct = 100*(s1_v - s2_v)/full_v
print cm_mv
print offset_mv
print alive
print range_pct
.endc
.end
