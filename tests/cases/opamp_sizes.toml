# Valid op-amp sizes (um, fF) for the reader tests, which change one value at a time
kit = "sky130"

# Units: um for w and l, fF for capacitors. nf is the number of parallel fingers, each w wide.

[supply]
vdd = 1.5
vcm = 0.75
vcmi = 0.45
ibias_ua = 10.0

# Integrator capacitors seen by the op-amp, per side
[network]
cs = 350.0
cia = 437.5
cib = 437.5
cd = 350.0
cos = 600.0
cnext = 700.0

# Bias
[device.xpb]
kind = "pfet_01v8_lvt"
w = 10.0
l = 1.0
nf = 1

[device.xpbc]
kind = "pfet_01v8_lvt"
w = 10.0
l = 1.0
nf = 1

[device.xnbc]
kind = "nfet_01v8_lvt"
w = 0.6
l = 2.0
nf = 1

[device.xpbk]
kind = "pfet_01v8_lvt"
w = 0.5
l = 0.5
nf = 4

[device.xnbk]
kind = "nfet_01v8_lvt"
w = 0.6
l = 2.0
nf = 4

# Replica of one first-stage half: two tail units, pair and cascode at the main devices' current density
[device.xptr]
kind = "pfet_01v8_lvt"
w = 10.0
l = 1.0
nf = 2

[device.xp1r]
kind = "pfet_01v8_lvt"
w = 6.86
l = 0.7
nf = 1

[device.xp2r]
kind = "pfet_01v8_lvt"
w = 6.86
l = 0.7
nf = 1

[device.xncr]
kind = "nfet_01v8_lvt"
w = 2.57
l = 0.5
nf = 1

[device.xnlr]
kind = "nfet_01v8_lvt"
w = 4.0
l = 0.5
nf = 1

# First stage
[device.xpt]
kind = "pfet_01v8_lvt"
w = 10.0
l = 1.0
nf = 28

[device.xp1]
kind = "pfet_01v8_lvt"
w = 8.0
l = 0.7
nf = 12

[device.xp2]
kind = "pfet_01v8_lvt"
w = 8.0
l = 0.7
nf = 12

[device.xnc1]
kind = "nfet_01v8_lvt"
w = 6.0
l = 0.5
nf = 3

[device.xnc2]
kind = "nfet_01v8_lvt"
w = 6.0
l = 0.5
nf = 3

[device.xnf1]
kind = "nfet_01v8_lvt"
w = 4.16
l = 0.5
nf = 6

[device.xnf2]
kind = "nfet_01v8_lvt"
w = 4.16
l = 0.5
nf = 6

# Second stage
[device.xn2p]
kind = "nfet_01v8_lvt"
w = 8.0
l = 0.35
nf = 12

[device.xn2n]
kind = "nfet_01v8_lvt"
w = 8.0
l = 0.35
nf = 12

[device.xnk2p]
kind = "nfet_01v8_lvt"
w = 8.0
l = 0.5
nf = 12

[device.xnk2n]
kind = "nfet_01v8_lvt"
w = 8.0
l = 0.5
nf = 12

[device.xpk2p]
kind = "pfet_01v8_lvt"
w = 12.0
l = 1.0
nf = 56

[device.xpk2n]
kind = "pfet_01v8_lvt"
w = 12.0
l = 1.0
nf = 56

[device.xp2p]
kind = "pfet_01v8_lvt"
w = 10.0
l = 1.0
nf = 46

[device.xp2n]
kind = "pfet_01v8_lvt"
w = 10.0
l = 1.0
nf = 46

# Compensation
[device.xrp]
kind = "nfet_03v3_nvt"
w = 4.0
l = 0.5
nf = 2

[device.xrn]
kind = "nfet_03v3_nvt"
w = 4.0
l = 0.5
nf = 2

[device.xrzp]
kind = "res_high_po_2p85"
l = 2.1

[device.xrzn]
kind = "res_high_po_2p85"
l = 2.1

[device.xccp]
kind = "cap_mim_m3_1"
w = 14.5
l = 14.5

[device.xccn]
kind = "cap_mim_m3_1"
w = 14.5
l = 14.5

# Common-mode feedback
[device.xrsp]
kind = "res_xhigh_po_0p35"
l = 140.0

[device.xrsn]
kind = "res_xhigh_po_0p35"
l = 140.0

[device.xcsp]
kind = "cap_mim_m3_1"
w = 8.5
l = 8.5

[device.xcsn]
kind = "cap_mim_m3_1"
w = 8.5
l = 8.5

[device.xcfp]
kind = "cap_mim_m3_1"
w = 6.0
l = 6.0

[device.xcfn]
kind = "cap_mim_m3_1"
w = 6.0
l = 6.0

[device.xet]
kind = "nfet_01v8_lvt"
w = 3.8
l = 0.5
nf = 3

[device.xe1p]
kind = "nfet_01v8_lvt"
w = 8.0
l = 1.0
nf = 2

[device.xe1n]
kind = "nfet_01v8_lvt"
w = 8.0
l = 1.0
nf = 2

[device.xe2]
kind = "nfet_01v8_lvt"
w = 8.0
l = 1.0
nf = 4

[device.xpd]
kind = "pfet_01v8_lvt"
w = 2.0
l = 0.5
nf = 1

# Slow trim: steering bias, integrator and steering pair
[device.xptb]
kind = "pfet_01v8_lvt"
w = 10.0
l = 1.0
nf = 1

[device.xnbt]
kind = "nfet_01v8_lvt"
w = 2.0
l = 0.5
nf = 4

[device.xit]
kind = "nfet_01v8_lvt"
w = 0.42
l = 1.0
nf = 1

[device.xi1]
kind = "nfet_01v8_lvt"
w = 2.0
l = 4.0
nf = 1

[device.xi2]
kind = "nfet_01v8_lvt"
w = 2.0
l = 4.0
nf = 1

[device.xil1]
kind = "pfet_01v8_lvt"
w = 0.6
l = 4.0
nf = 1

[device.xil2]
kind = "pfet_01v8_lvt"
w = 0.6
l = 4.0
nf = 1

[device.xct]
kind = "cap_mim_m3_1"
w = 22.0
l = 22.0

[device.xs1]
kind = "nfet_01v8_lvt"
w = 4.0
l = 0.5
nf = 2

[device.xs2]
kind = "nfet_01v8_lvt"
w = 4.0
l = 0.5
nf = 2

[device.xts1]
kind = "nfet_01v8_lvt"
w = 2.0
l = 0.5
nf = 2

[device.xts2]
kind = "nfet_01v8_lvt"
w = 2.0
l = 0.5
nf = 2

[device.xrs]
kind = "res_high_po_0p35"
l = 30.0

[device.xpm1]
kind = "pfet_01v8_lvt"
w = 5.0
l = 1.0
nf = 4

[device.xpm2]
kind = "pfet_01v8_lvt"
w = 5.0
l = 1.0
nf = 4

# Trim steering, second side through two mirrors
[device.xpm3]
kind = "pfet_01v8_lvt"
w = 5.0
l = 1.0
nf = 4

[device.xpm4]
kind = "pfet_01v8_lvt"
w = 5.0
l = 1.0
nf = 4

[device.xnm1]
kind = "nfet_01v8_lvt"
w = 2.0
l = 0.5
nf = 2

[device.xnm2]
kind = "nfet_01v8_lvt"
w = 2.0
l = 0.5
nf = 2

# Trim amplifier bias, enabled once vbpk is down
[device.xso]
kind = "pfet_01v8_lvt"
w = 2.0
l = 0.5
nf = 1

[device.xpto]
kind = "pfet_01v8_lvt"
w = 2.0
l = 1.0
nf = 1

[device.xnbo]
kind = "nfet_01v8_lvt"
w = 2.0
l = 0.5
nf = 1
