# Layout generator for the op-amp cell; run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/opamp.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here toml.tcl]
source [file join $here parts.tcl]
source [file join $here route.tcl]

set sizes [toml::read [file join $root sizes opamp.toml]]
if {![dict exists $sizes "" kit] || [dict get $sizes "" kit] ne "sky130"} {
    error "sizes/opamp.toml: this generator draws sky130 devices only"
}
set ports {vdd vss inp inn outp outn senp senn vcm ibias}
set port_edges {inp bottom inn bottom outp bottom outn bottom ibias bottom
    senp top senn top vcm top}
set lay::matched {{inp inn}}

namespace eval opamp {}

# Longest stripe of a poly resistor before it is folded
set stripe_limit 8.0

proc opamp::size {instance} {
    global sizes
    if {![dict exists $sizes device.$instance]} {
        error "sizes/opamp.toml has no \[device.$instance\]"
    }
    return [dict get $sizes device.$instance]
}

proc opamp::tag {value} {
    return [string map {. p} [format %.3f $value]]
}

proc opamp::mos {instance nets {fingers ""} {mirror 0} {suffix ""}} {
    set device [opamp::size $instance]
    set kind [dict get $device kind]
    set w [dict get $device w]
    set l [dict get $device l]
    if {$fingers eq ""} {
        set fingers [expr {int([dict get $device nf])}]
    }
    set part [lay::mos "opamp_${kind}_w[opamp::tag $w]_l[opamp::tag $l]_f$fingers" $kind $w $l $fingers]
    return [dict create name $instance$suffix part $part nets $nets mirror $mirror]
}

# Finger counts of a device split into equal parts, larger parts first
proc opamp::parts {instance count} {
    set fingers [expr {int([dict get [opamp::size $instance] nf])}]
    set counts {}
    for {set index 0} {$index < $count} {incr index} {
        lappend counts [expr {($fingers + $count - 1 - $index) / $count}]
    }
    return $counts
}

proc opamp::split_mos {instance nets index count mirror} {
    set fingers [lindex [opamp::parts $instance $count] $index]
    if {$fingers == 0} {
        return {}
    }
    return [list [opamp::mos $instance $nets $fingers $mirror _[expr {$index + 1}]]]
}

proc opamp::resistor {instance nets {mirror 0}} {
    global stripe_limit
    set device [opamp::size $instance]
    set length [dict get $device l]
    set stripes [expr {max(1, int(ceil($length / $stripe_limit)))}]
    if {$stripes > 1 && $stripes % 2} {
        incr stripes
    }
    set kind [dict get $device kind]
    set part [lay::resistor "opamp_${kind}_l[opamp::tag $length]_s$stripes" $kind $length $stripes]
    return [dict create name $instance part $part nets $nets mirror $mirror]
}

proc opamp::capacitor {instance nets {mirror 0}} {
    set device [opamp::size $instance]
    set w [dict get $device w]
    set l [dict get $device l]
    set kind [dict get $device kind]
    set part [lay::mim "opamp_${kind}_w[opamp::tag $w]_l[opamp::tag $l]" $kind $w $l top top]
    return [dict create name $instance part $part nets $nets mirror $mirror]
}

# Input pair as A B B A in one diffusion, a dummy finger at each end
proc opamp::pair {first second} {
    set a [opamp::size $first]
    set b [opamp::size $second]
    foreach key {kind w l nf} {
        if {[dict get $a $key] != [dict get $b $key]} {
            error "$first and $second must have equal $key"
        }
    }
    set group [expr {int([dict get $a nf]) / 2}]
    set kind [dict get $a kind]
    set w [dict get $a w]
    set l [dict get $a l]
    set part [lay::pair "opamp_pair_${kind}_w[opamp::tag $w]_l[opamp::tag $l]_g$group" $kind $w $l $group]
    set nets {ga1 inp ga2 inp gb1 inn gb2 inn da1 o1p da2 o1p db1 o1n db2 o1n s tail}
    return [dict create name ${first}_$second part $part nets $nets mirror 0]
}

proc opamp::row {flip items} {
    return [dict create flip $flip items [concat {*}$items]]
}


# Second-stage sources and the tail in two rows, bias pfets beside the tail
set source_p {d dp g ibias s vdd}
set source_n {d dn g ibias s vdd}
set tail {d tail g ibias s vdd}
set cascode_p {d outp g vbpk s dp}
set cascode_n {d outn g vbpk s dn}

# The slow trim takes two rows above the amplifier, its nfets, resistor and
# capacitor and then its pfets, so the amplifier's rows and channels keep
# their places and the integrator node vt runs nowhere near the inputs. The
# trim amplifier's enable pair sits beside xpbk, because a vbpk trunk up to
# the trim rows crossed inp and coupled the cascode bias's kick into it.
# Each column of the two stages is stacked so that a row's drains meet the
# next row's sources in the channel between them: sources and tail, then
# pfet cascodes and the pair, then nfet cascodes, then nfet sinks and loads.
set rows [list \
    [opamp::row 0 [list \
        [opamp::split_mos xp2p $source_p 0 2 0] \
        [list [opamp::mos xpb {d ibias g ibias s vdd}]] \
        [list [opamp::mos xptr {d tailr g ibias s vdd}]] \
        [opamp::split_mos xpt $tail 0 2 0] \
        [list [opamp::mos xpbc {d vbnc g ibias s vdd} "" 1]] \
        [list [opamp::mos xpbk {d vbpk g vbpk s vdd} "" 1]] \
        [list [opamp::mos xso {d sw g vbpk s vdd} "" 1]] \
        [list [opamp::mos xpto {d vbo g ibias s sw} "" 1]] \
        [list [opamp::mos xpd {d ed g ed s vdd} "" 1]] \
        [opamp::split_mos xp2n $source_n 0 2 1]]] \
    [opamp::row 0 [list \
        [opamp::split_mos xp2p $source_p 1 2 0] \
        [list [opamp::mos xp1r {d nr g inp s tailr}]] \
        [opamp::split_mos xpt $tail 1 2 0] \
        [list [opamp::mos xp2r {d nr g inn s tailr} "" 1]] \
        [opamp::split_mos xp2n $source_n 1 2 1]]] \
    [opamp::row 0 [list \
        [opamp::split_mos xpk2p $cascode_p 0 3 0] \
        [opamp::split_mos xpk2p $cascode_p 1 3 0] \
        [opamp::split_mos xpk2n $cascode_n 1 3 1] \
        [opamp::split_mos xpk2n $cascode_n 0 3 1]]] \
    [opamp::row 0 [list \
        [opamp::split_mos xpk2p $cascode_p 2 3 0] \
        [list [opamp::pair xp1 xp2]] \
        [opamp::split_mos xpk2n $cascode_n 2 3 1]]] \
    [opamp::row 1 [list \
        [list [opamp::capacitor xccp {top zp bottom outp}]] \
        [list [opamp::resistor xrzp {r0 zp r1 yp}]] \
        [list [opamp::mos xrp {d yp g vdd s o1p b vss}]] \
        [list [opamp::mos xnk2p {d outp g vbnc s cp}]] \
        [list [opamp::mos xnc1 {d o1p g vbnc s bp}]] \
        [list [opamp::mos xncr {d nr g vbnc s br}]] \
        [list [opamp::mos xnc2 {d o1n g vbnc s bn} "" 1]] \
        [list [opamp::mos xnk2n {d outn g vbnc s cn} "" 1]] \
        [list [opamp::mos xrn {d yn g vdd s o1n b vss} "" 1]] \
        [list [opamp::resistor xrzn {r0 zn r1 yn} 1]] \
        [list [opamp::capacitor xccn {top zn bottom outn} 1]]]] \
    [opamp::row 1 [list \
        [list [opamp::mos xn2p {d cp g o1p s vss}]] \
        [list [opamp::mos xe1p {d o1p g vcm s etail}]] \
        [list [opamp::mos xnf1 {d bp g nr s vss}]] \
        [list [opamp::mos xnbk {d vbpk g vbnc s vss}]] \
        [list [opamp::mos xnlr {d br g nr s vss}]] \
        [list [opamp::mos xnbc {d vbnc g vbnc s vss} "" 1]] \
        [list [opamp::mos xnf2 {d bn g nr s vss} "" 1]] \
        [list [opamp::mos xe1n {d o1n g vcm s etail} "" 1]] \
        [list [opamp::mos xn2n {d cn g o1n s vss} "" 1]]]] \
    [opamp::row 1 [list \
        [list [opamp::capacitor xcsp {top cmo bottom senp}]] \
        [list [opamp::resistor xrsp {r0 senp r1 cmo}]] \
        [list [opamp::capacitor xcfp {top cmo bottom bp}]] \
        [opamp::split_mos xe2 {d ed g cmo s etail} 0 2 0] \
        [list [opamp::mos xet {d etail g nr s vss}]] \
        [opamp::split_mos xe2 {d ed g cmo s etail} 1 2 1] \
        [list [opamp::capacitor xcfn {top cmo bottom bn} 1]] \
        [list [opamp::resistor xrsn {r0 senn r1 cmo} 1]] \
        [list [opamp::capacitor xcsn {top cmo bottom senn} 1]]]] \
    [opamp::row 1 [list \
        [list [opamp::capacitor xct {top vt bottom vbnc}]] \
        [list [opamp::mos xi1 {d ia g cmo s itail}]] \
        [list [opamp::mos xi2 {d vt g vcm s itail} "" 1]] \
        [list [opamp::mos xit {d itail g vbo s vss}]] \
        [list [opamp::mos xnbo {d vbo g vbo s vss}]] \
        [list [opamp::mos xnbt {d vbt g vbt s vss}]] \
        [list [opamp::mos xts1 {d s1 g vbt s vss}]] \
        [list [opamp::mos xs1 {d ts g vt s s1}]] \
        [list [opamp::resistor xrs {r0 s1 r1 s2}]] \
        [list [opamp::mos xs2 {d tm g vbnc s s2} "" 1]] \
        [list [opamp::mos xts2 {d s2 g vbt s vss} "" 1]] \
        [list [opamp::mos xnm1 {d tn g tn s vss} "" 1]] \
        [list [opamp::mos xnm2 {d nr g tn s vss} "" 1]]]] \
    [opamp::row 0 [list \
        [list [opamp::mos xil1 {d ia g ia s vdd}]] \
        [list [opamp::mos xil2 {d vt g ia s vdd}]] \
        [list [opamp::mos xptb {d vbt g ibias s vdd}]] \
        [list [opamp::mos xpm3 {d ts g ts s vdd}]] \
        [list [opamp::mos xpm4 {d tn g ts s vdd}]] \
        [list [opamp::mos xpm1 {d tm g tm s vdd} "" 1]] \
        [list [opamp::mos xpm2 {d nr g tm s vdd} "" 1]]]]]

lay::new_cell opamp
set layout [lay::build $rows]
lay::draw_wells $layout
set outline [lay::draw_ring $layout]
lay::draw_pins $layout $outline $ports $port_edges

lassign $outline l b r t
puts "opamp: [lay::um [expr {$r - $l}]] x [lay::um [expr {$t - $b}]] um"

select top cell
file mkdir [file join $root build opamp]
gds write [file join $root build opamp opamp.gds]
quit -noprompt
