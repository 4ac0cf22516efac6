* behavioural fully differential op-amp with the ports of the opamp cell, for testing the benches
.param model_a0=1000 model_f1=200k model_f2=400meg model_ro=1k model_cin=100f model_rsense=100k
.param model_acm0=100 model_fc1=1meg model_fc2=400meg model_cm_offset=0 model_cm_sign=1
.param model_rsense_n={model_rsense}

* the trim's steering resistor nodes s1 and s2, model_trim_drop apart, and a
* stand-in for the kit resistor that the mismatch bench copies (1 kohm per um)
.param model_trim_drop=0
.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 sub l=1
r r0 r1 {l*1k}
.ends

.subckt opamp vdd vss inp inn outp outn senp senn vcm ibias
rbias vdd ibias 10k
cinp inp vss {model_cin}
cinn inn vss {model_cin}

* differential gain, two poles
gd1 vss d1 inp inn 1m
rd1 d1 vss {model_a0/1m}
cd1 d1 vss {1m/(2*3.141592653589793*model_f1*model_a0)}
gd2 vss d2 d1 vss 1m
rd2 d2 vss 1k
cd2 d2 vss {1/(2*3.141592653589793*model_f2*1k)}

* common-mode sense and error amplifier, two poles
rsp senp cmo {model_rsense}
rsn senn cmo {model_rsense_n}
vcm_offset vcm_target vcm dc {model_cm_offset}
gc1 vss c1 vcm_target cmo {model_cm_sign*1m}
rc1 c1 vss {model_acm0/1m}
cc1 c1 vss {1m/(2*3.141592653589793*model_fc1*model_acm0)}
gc2 vss c2 c1 vss 1m
rc2 c2 vss 1k
cc2 c2 vss {1/(2*3.141592653589793*model_fc2*1k)}

* outputs behind their own resistance
ecm cmi vcm c2 vss 1
eop ep cmi d2 vss 0.5
eon en cmi d2 vss -0.5
rop ep outp {model_ro}
ron en outn {model_ro}

vtrim s1 s2 dc {model_trim_drop}
rtrim s2 vss 1k

* the trim's integrator node, which the benches give a starting guess
rvt vt vss 1meg
.ends
