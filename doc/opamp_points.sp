* op-amp operating points for the design note
.param corner_note=0
.include ../netlist/opamp.spice

* inputs held at the input common mode, sense ports on the outputs
vdd vdd 0 1.5
vcm vcm 0 0.75
vinp inp 0 0.45
vinn inn 0 0.45
ibias ibias 0 10u
rsp outp senp 1
rsn outn senn 1
xop vdd 0 inp inn outp outn senp senn vcm ibias opamp

* a copy of one nulling branch beside the cell, with its native device's
* source held at o1p, for the branch's resistance at the corner
eo1 o1copy 0 xop.o1p 0 1
vrz zcopy o1copy 50m
xrzcopy zcopy ycopy 0 sky130_fd_pr__res_high_po_2p85 l=2.1
xrcopy ycopy vdd o1copy 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=1 m=2

.control
op
let supply_ma = -1000*i(vdd)
print supply_ma
let rz_ohm = -0.05/i(vrz)
print rz_ohm
foreach node outp xop.o1p xop.tail xop.tailr xop.bp xop.br xop.nr xop.cp xop.dp xop.vbnc xop.vbpk xop.etail xop.ed xop.zp
  print v($node)
end
echo "xp1 id=$&@m.xop.xxp1.msky130_fd_pr__pfet_01v8_lvt[id] vgs=$&@m.xop.xxp1.msky130_fd_pr__pfet_01v8_lvt[vgs] vds=$&@m.xop.xxp1.msky130_fd_pr__pfet_01v8_lvt[vds] vth=$&@m.xop.xxp1.msky130_fd_pr__pfet_01v8_lvt[vth] vdsat=$&@m.xop.xxp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] gm=$&@m.xop.xxp1.msky130_fd_pr__pfet_01v8_lvt[gm] gds=$&@m.xop.xxp1.msky130_fd_pr__pfet_01v8_lvt[gds] cgg=$&@m.xop.xxp1.msky130_fd_pr__pfet_01v8_lvt[cgg]"
echo "xpt id=$&@m.xop.xxpt.msky130_fd_pr__pfet_01v8_lvt[id] vgs=$&@m.xop.xxpt.msky130_fd_pr__pfet_01v8_lvt[vgs] vds=$&@m.xop.xxpt.msky130_fd_pr__pfet_01v8_lvt[vds] vth=$&@m.xop.xxpt.msky130_fd_pr__pfet_01v8_lvt[vth] vdsat=$&@m.xop.xxpt.msky130_fd_pr__pfet_01v8_lvt[vdsat] gm=$&@m.xop.xxpt.msky130_fd_pr__pfet_01v8_lvt[gm] gds=$&@m.xop.xxpt.msky130_fd_pr__pfet_01v8_lvt[gds] cgg=$&@m.xop.xxpt.msky130_fd_pr__pfet_01v8_lvt[cgg]"
echo "xnc1 id=$&@m.xop.xxnc1.msky130_fd_pr__nfet_01v8_lvt[id] vgs=$&@m.xop.xxnc1.msky130_fd_pr__nfet_01v8_lvt[vgs] vds=$&@m.xop.xxnc1.msky130_fd_pr__nfet_01v8_lvt[vds] vth=$&@m.xop.xxnc1.msky130_fd_pr__nfet_01v8_lvt[vth] vdsat=$&@m.xop.xxnc1.msky130_fd_pr__nfet_01v8_lvt[vdsat] gm=$&@m.xop.xxnc1.msky130_fd_pr__nfet_01v8_lvt[gm] gds=$&@m.xop.xxnc1.msky130_fd_pr__nfet_01v8_lvt[gds] cgg=$&@m.xop.xxnc1.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "xnf1 id=$&@m.xop.xxnf1.msky130_fd_pr__nfet_01v8_lvt[id] vgs=$&@m.xop.xxnf1.msky130_fd_pr__nfet_01v8_lvt[vgs] vds=$&@m.xop.xxnf1.msky130_fd_pr__nfet_01v8_lvt[vds] vth=$&@m.xop.xxnf1.msky130_fd_pr__nfet_01v8_lvt[vth] vdsat=$&@m.xop.xxnf1.msky130_fd_pr__nfet_01v8_lvt[vdsat] gm=$&@m.xop.xxnf1.msky130_fd_pr__nfet_01v8_lvt[gm] gds=$&@m.xop.xxnf1.msky130_fd_pr__nfet_01v8_lvt[gds] cgg=$&@m.xop.xxnf1.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "xnlr id=$&@m.xop.xxnlr.msky130_fd_pr__nfet_01v8_lvt[id] vgs=$&@m.xop.xxnlr.msky130_fd_pr__nfet_01v8_lvt[vgs] vds=$&@m.xop.xxnlr.msky130_fd_pr__nfet_01v8_lvt[vds] vth=$&@m.xop.xxnlr.msky130_fd_pr__nfet_01v8_lvt[vth] vdsat=$&@m.xop.xxnlr.msky130_fd_pr__nfet_01v8_lvt[vdsat] gm=$&@m.xop.xxnlr.msky130_fd_pr__nfet_01v8_lvt[gm] gds=$&@m.xop.xxnlr.msky130_fd_pr__nfet_01v8_lvt[gds] cgg=$&@m.xop.xxnlr.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "xn2p id=$&@m.xop.xxn2p.msky130_fd_pr__nfet_01v8_lvt[id] vgs=$&@m.xop.xxn2p.msky130_fd_pr__nfet_01v8_lvt[vgs] vds=$&@m.xop.xxn2p.msky130_fd_pr__nfet_01v8_lvt[vds] vth=$&@m.xop.xxn2p.msky130_fd_pr__nfet_01v8_lvt[vth] vdsat=$&@m.xop.xxn2p.msky130_fd_pr__nfet_01v8_lvt[vdsat] gm=$&@m.xop.xxn2p.msky130_fd_pr__nfet_01v8_lvt[gm] gds=$&@m.xop.xxn2p.msky130_fd_pr__nfet_01v8_lvt[gds] cgg=$&@m.xop.xxn2p.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "xnk2p id=$&@m.xop.xxnk2p.msky130_fd_pr__nfet_01v8_lvt[id] vgs=$&@m.xop.xxnk2p.msky130_fd_pr__nfet_01v8_lvt[vgs] vds=$&@m.xop.xxnk2p.msky130_fd_pr__nfet_01v8_lvt[vds] vth=$&@m.xop.xxnk2p.msky130_fd_pr__nfet_01v8_lvt[vth] vdsat=$&@m.xop.xxnk2p.msky130_fd_pr__nfet_01v8_lvt[vdsat] gm=$&@m.xop.xxnk2p.msky130_fd_pr__nfet_01v8_lvt[gm] gds=$&@m.xop.xxnk2p.msky130_fd_pr__nfet_01v8_lvt[gds] cgg=$&@m.xop.xxnk2p.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "xpk2p id=$&@m.xop.xxpk2p.msky130_fd_pr__pfet_01v8_lvt[id] vgs=$&@m.xop.xxpk2p.msky130_fd_pr__pfet_01v8_lvt[vgs] vds=$&@m.xop.xxpk2p.msky130_fd_pr__pfet_01v8_lvt[vds] vth=$&@m.xop.xxpk2p.msky130_fd_pr__pfet_01v8_lvt[vth] vdsat=$&@m.xop.xxpk2p.msky130_fd_pr__pfet_01v8_lvt[vdsat] gm=$&@m.xop.xxpk2p.msky130_fd_pr__pfet_01v8_lvt[gm] gds=$&@m.xop.xxpk2p.msky130_fd_pr__pfet_01v8_lvt[gds] cgg=$&@m.xop.xxpk2p.msky130_fd_pr__pfet_01v8_lvt[cgg]"
echo "xp2p id=$&@m.xop.xxp2p.msky130_fd_pr__pfet_01v8_lvt[id] vgs=$&@m.xop.xxp2p.msky130_fd_pr__pfet_01v8_lvt[vgs] vds=$&@m.xop.xxp2p.msky130_fd_pr__pfet_01v8_lvt[vds] vth=$&@m.xop.xxp2p.msky130_fd_pr__pfet_01v8_lvt[vth] vdsat=$&@m.xop.xxp2p.msky130_fd_pr__pfet_01v8_lvt[vdsat] gm=$&@m.xop.xxp2p.msky130_fd_pr__pfet_01v8_lvt[gm] gds=$&@m.xop.xxp2p.msky130_fd_pr__pfet_01v8_lvt[gds] cgg=$&@m.xop.xxp2p.msky130_fd_pr__pfet_01v8_lvt[cgg]"
echo "xe1p id=$&@m.xop.xxe1p.msky130_fd_pr__nfet_01v8_lvt[id] vgs=$&@m.xop.xxe1p.msky130_fd_pr__nfet_01v8_lvt[vgs] vds=$&@m.xop.xxe1p.msky130_fd_pr__nfet_01v8_lvt[vds] vth=$&@m.xop.xxe1p.msky130_fd_pr__nfet_01v8_lvt[vth] vdsat=$&@m.xop.xxe1p.msky130_fd_pr__nfet_01v8_lvt[vdsat] gm=$&@m.xop.xxe1p.msky130_fd_pr__nfet_01v8_lvt[gm] gds=$&@m.xop.xxe1p.msky130_fd_pr__nfet_01v8_lvt[gds] cgg=$&@m.xop.xxe1p.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "xet id=$&@m.xop.xxet.msky130_fd_pr__nfet_01v8_lvt[id] vgs=$&@m.xop.xxet.msky130_fd_pr__nfet_01v8_lvt[vgs] vds=$&@m.xop.xxet.msky130_fd_pr__nfet_01v8_lvt[vds] vth=$&@m.xop.xxet.msky130_fd_pr__nfet_01v8_lvt[vth] vdsat=$&@m.xop.xxet.msky130_fd_pr__nfet_01v8_lvt[vdsat] gm=$&@m.xop.xxet.msky130_fd_pr__nfet_01v8_lvt[gm] gds=$&@m.xop.xxet.msky130_fd_pr__nfet_01v8_lvt[gds] cgg=$&@m.xop.xxet.msky130_fd_pr__nfet_01v8_lvt[cgg]"
.endc
.end
