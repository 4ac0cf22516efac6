# Device cells for the op-amp: kit generators plus our own straps and pin stubs

# Coordinates are Magic internal units of 5 nm, kept as integers so that
# every edge stays on the manufacturing grid
namespace eval lay {
    variable unit 0.005
    variable far 2000000
    variable parts [dict create]
    variable margin 60
}

proc lay::um {units} {
    variable unit
    return [format %.3f [expr {$units * $unit}]]
}

proc lay::rect {layer l b r t} {
    if {$r < $l} {lassign [list $r $l] l r}
    if {$t < $b} {lassign [list $t $b] b t}
    box values $l $b $r $t
    paint $layer
}

proc lay::measure {types} {
    variable far
    box values -$far -$far $far $far
    select clear
    select area $types
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        error "no $types in [cellname list self]"
    }
    return $found
}

proc lay::cell_box {} {
    select top cell
    set found [box values]
    select clear
    return $found
}

# Vias, centred, with the enclosures of the kit's via procedures
proc lay::via1 {x y} {
    rect m1 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
    rect m2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc lay::via2 {x y} {
    rect m2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect m3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc lay::via3 {x y} {
    rect m3 [expr {$x - 42}] [expr {$y - 32}] [expr {$x + 42}] [expr {$y + 32}]
    rect m4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# A pin leaves its part's frame (l b r t) by the top or bottom edge on a
# vertical stub; role is the device terminal (d g s, r0 r1, top bottom)
proc lay::pin {role side x {layer m2} {width 56}} {
    return [dict create role $role side $side x $x layer $layer width $width]
}

# Stubs run from each pin's strap to the frame edge
proc lay::draw_stubs {frame starts pins} {
    lassign $frame l b r t
    foreach pin $pins start $starts {
        set x [dict get $pin x]
        set half [expr {[dict get $pin width] / 2}]
        set edge [expr {[dict get $pin side] eq "top" ? $t : $b}]
        rect [dict get $pin layer] [expr {$x - $half}] $start [expr {$x + $half}] $edge
    }
}

proc lay::new_cell {name} {
    load $name -silent
    snap internal
    box values 0 0 0 0
}

proc lay::finish {record} {
    variable parts
    dict set parts [dict get $record cell] $record
    return $record
}

# Source and drain contact centres of an nf-finger device; the end contacts
# sit 0.145 um in from the ends of the diffusion
proc lay::contacts {name dl dr nf} {
    set pitch [expr {($dr - $dl - 58) / $nf}]
    if {$pitch * $nf != $dr - $dl - 58} {
        error "$name: finger pitch off grid"
    }
    set centres {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend centres [expr {$dl + 29 + $index * $pitch}]
    }
    return [list $pitch $centres]
}

# MOS part: gates strapped on top, drains on an m2 bus over the diffusion,
# sources on an m1 strap below.  Gate, drain and source each get one stub,
# and a device with its own guard ring gets a body stub (b) from the ring.
proc lay::mos {name kind w l nf} {
    variable parts
    variable margin
    if {[dict exists $parts $name]} {
        return [dict get $parts $name]
    }
    switch -- $kind {
        pfet_01v8_lvt {set diff pdiff,pdiffc; set ring none; set tap ntap}
        nfet_01v8_lvt {set diff ndiff,ndiffc; set ring none; set tap ptap}
        nfet_03v3_nvt {set diff mvndiff,mvndiffc; set ring mvpsubdiffcont; set tap none}
        default {error "no MOS part for kind $kind"}
    }
    new_cell $name
    set device sky130_fd_pr__$kind
    set parameters [dict merge [sky130::${device}_defaults] \
        [dict create w $w l $l nf $nf m 1 guard [expr {$ring ne "none"}] topc 1 botc 0]]
    sky130::${device}_draw $parameters

    lassign [measure $diff] dl db dr dt
    lassign [measure pc] gl gb gr gt
    lassign [contacts $name $dl $dr $nf] pitch contacts
    set drains {}
    set sources {}
    for {set index 0} {$index <= $nf} {incr index} {
        if {$index % 2 == 0} {
            lappend drains [lindex $contacts $index]
        } else {
            lappend sources [lindex $contacts $index]
        }
    }

    # the kit leaves the ring's contacts in li, so find them below the first drain
    if {$ring ne "none"} {
        set body_x [lindex $drains 0]
        lassign [measure $ring] ring_l ring_b ring_r ring_t
        box values [expr {$body_x - 5}] $ring_b [expr {$body_x + 5}] [expr {$db - 1}]
        select clear
        select area $ring
        set found [select bbox]
        select clear
        if {[llength $found] != 4 || [lindex $found 3] <= [lindex $found 1]} {
            error "$name: no ring contact below the first drain"
        }
        lassign $found ring_l ring_b ring_r ring_t
    }

    # gate strap and its via beyond the last finger
    set gate_y [expr {($gb + $gt) / 2}]
    set gate_x [expr {$dr + 60}]
    rect m1 [expr {$gl - 10}] [expr {$gate_y - 23}] $gate_x [expr {$gate_y + 23}]
    via1 $gate_x $gate_y

    # drain bus on m2 along the top of the diffusion
    set drain_y [expr {$dt - 36}]
    foreach x $drains {
        via1 $x $drain_y
    }
    rect m2 [expr {[lindex $drains 0] - 28}] [expr {$drain_y - 36}] \
        [expr {[lindex $drains end] + 28}] [expr {$drain_y + 36}]

    # source strips run down to a strap below the diffusion
    set source_y [expr {$db - 36 - 30}]
    foreach x $sources {
        rect m1 [expr {$x - 23}] [expr {$source_y - 30}] [expr {$x + 23}] $db
    }
    rect m1 [expr {[lindex $sources 0] - 36}] [expr {$source_y - 30}] \
        [expr {[lindex $sources end] + 36}] [expr {$source_y + 30}]
    via1 [lindex $sources 0] $source_y

    lassign [cell_box] l b r t
    set frame [list [expr {$l - $margin}] [expr {$b - $margin}] \
        [expr {$r + $margin}] [expr {$t + $margin}]]
    set pins [list [pin d top [lindex $drains 0]] [pin g top $gate_x] \
        [pin s bottom [lindex $sources 0]]]
    set starts [list $drain_y $gate_y $source_y]

    # body via on the ring's lower side, clear of the source stub
    if {$ring ne "none"} {
        set body_y [expr {($ring_b + $ring_t) / 2}]
        rect mcon [expr {$body_x - 17}] [expr {$body_y - 17}] [expr {$body_x + 17}] [expr {$body_y + 17}]
        via1 $body_x $body_y
        lappend pins [pin b bottom $body_x]
        lappend starts $body_y
    }
    draw_stubs $frame $starts $pins

    return [finish [dict create cell $name frame $frame pins $pins tap $tap caps {}]]
}

# Poly resistor: the kit's side-by-side stripes, joined in series by m1 at
# alternate ends.  An even stripe count brings both ends out on top.
proc lay::resistor {name kind length stripes} {
    variable parts
    variable margin
    if {[dict exists $parts $name]} {
        return [dict get $parts $name]
    }
    if {![regexp {^res_x?high_po_[0-9]p[0-9]+$} $kind]} {
        error "no resistor part for kind $kind"
    }
    new_cell $name
    set device sky130_fd_pr__$kind
    set stripe [format %.3f [expr {double($length) / $stripes}]]
    set parameters [dict merge [sky130::${device}_defaults] \
        [dict create l $stripe nx $stripes guard 0]]
    sky130::${device}_draw $parameters

    lassign [measure m1] ml mb mr mt
    set pitch [expr {$stripes > 1 ? ($mr - $ml - 50) / ($stripes - 1) : 0}]
    set xs {}
    for {set index 0} {$index < $stripes} {incr index} {
        lappend xs [expr {$ml + 25 + $index * $pitch}]
    }
    set top_y [expr {$mt - 36}]
    set bottom_y [expr {$mb + 36}]
    for {set index 0} {$index < $stripes - 1} {incr index} {
        set y [expr {$index % 2 == 0 ? $bottom_y : $top_y}]
        rect m1 [expr {[lindex $xs $index] - 25}] [expr {$y - 30}] \
            [expr {[lindex $xs [expr {$index + 1}]] + 25}] [expr {$y + 30}]
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    via1 $first $top_y
    if {$stripes % 2 == 0} {
        set end_side top
        set end_y $top_y
    } else {
        set end_side bottom
        set end_y $bottom_y
    }
    via1 $last $end_y

    lassign [cell_box] l b r t
    set clear [expr {2 * $margin}]
    set frame [list [expr {$l - $clear}] [expr {$b - $clear}] \
        [expr {$r + $clear}] [expr {$t + $clear}]]
    set pins [list [pin r0 top $first] [pin r1 $end_side $last]]
    draw_stubs $frame [list $top_y $end_y] $pins
    return [finish [dict create cell $name frame $frame pins $pins tap none caps {}]]
}

# MIM capacitor: the top plate (m4) and the bottom plate's via3 strip each
# leave the frame on m4, on the sides asked for
proc lay::mim {name kind w l top_side bottom_side} {
    variable parts
    if {[dict exists $parts $name]} {
        return [dict get $parts $name]
    }
    if {$kind ne "cap_mim_m3_1"} {
        error "no capacitor part for kind $kind"
    }
    new_cell $name
    set device sky130_fd_pr__$kind
    set parameters [dict merge [sky130::${device}_defaults] [dict create w $w l $l]]
    sky130::${device}_draw $parameters

    lassign [measure mimcap] cl cb cr ct
    lassign [measure m4] ml mb mr mt
    # unrelated m3 must stay 1.2 um from the bottom plate; the channel
    # clearance makes up the rest
    lassign [cell_box] l b r t
    set clear 160
    set frame [list [expr {$l - $clear}] [expr {$b - $clear}] \
        [expr {$r + $clear}] [expr {$t + $clear}]]

    # the bottom plate strip is the rightmost m4, 0.48 um wide
    set plate_x [expr {($cl + $cr) / 2}]
    set plate_width [expr {min(200, ($cr - $cl) / 2)}]
    set strip_x [expr {$mr - 48}]
    set pins [list [pin top $top_side $plate_x m4 $plate_width] \
        [pin bottom $bottom_side $strip_x m4 96]]
    set middle [expr {($mb + $mt) / 2}]
    draw_stubs $frame [list $middle $middle] $pins
    return [finish [dict create cell $name frame $frame pins $pins tap none \
        caps [list [list [expr {$l - $clear}] [expr {$r + $clear}]]]]]
}

# Input pair in one diffusion: a dummy finger, then A B B A groups of
# `group` fingers each, then a dummy finger.  Group edges and the dummies'
# outer sides are sources, so neighbouring groups share a source and the
# dummies sit on the source net with their gates strapped to it.
# Pins: ga1 gb1 gb2 ga2 (gates), da1 db1 db2 da2 (drains), s (sources).
proc lay::pair {name kind w l group} {
    variable parts
    variable margin
    if {[dict exists $parts $name]} {
        return [dict get $parts $name]
    }
    if {$kind ne "pfet_01v8_lvt"} {
        error "no pair part for kind $kind"
    }
    if {$group % 2} {
        error "$name: a group needs an even finger count"
    }
    set nf [expr {4 * $group + 2}]
    new_cell $name
    set device sky130_fd_pr__$kind
    set parameters [dict merge [sky130::${device}_defaults] \
        [dict create w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]]
    sky130::${device}_draw $parameters

    lassign [measure pdiff,pdiffc] dl db dr dt
    lassign [measure pc] gl gb gr gt
    lassign [contacts $name $dl $dr $nf] pitch contacts
    set half_contact [expr {($gr - $gl - ($nf - 1) * $pitch) / 2}]
    set fingers {}
    for {set index 0} {$index < $nf} {incr index} {
        lappend fingers [expr {[lindex $contacts $index] + $pitch / 2}]
    }
    set gate_y [expr {($gb + $gt) / 2}]
    set drain_y [expr {$dt - 36}]
    set source_y [expr {$db - 36 - 30}]

    # groups as first and last finger
    set groups [list \
        [list 1 $group] \
        [list [expr {$group + 1}] [expr {2 * $group}]] \
        [list [expr {2 * $group + 1}] [expr {3 * $group}]] \
        [list [expr {3 * $group + 1}] [expr {4 * $group}]]]

    # gate straps, one per group
    foreach span $groups {
        lassign $span first last
        rect m1 [expr {[lindex $fingers $first] - $half_contact - 10}] [expr {$gate_y - 23}] \
            [expr {[lindex $fingers $last] + $half_contact + 10}] [expr {$gate_y + 23}]
    }

    # drain buses on m2, one per group
    foreach span $groups {
        lassign $span first last
        set drains {}
        for {set index [expr {$first + 1}]} {$index <= $last} {incr index 2} {
            lappend drains [lindex $contacts $index]
            via1 [lindex $contacts $index] $drain_y
        }
        rect m2 [expr {[lindex $drains 0] - 28}] [expr {$drain_y - 36}] \
            [expr {[lindex $drains end] + 28}] [expr {$drain_y + 36}]
    }

    # sources, the dummies' outer sides included, down to one strap
    set sources {}
    for {set index 0} {$index <= $nf} {incr index} {
        if {$index == 0 || $index == $nf || $index % 2 == 1} {
            lappend sources [lindex $contacts $index]
        }
    }
    foreach x $sources {
        rect m1 [expr {$x - 23}] [expr {$source_y - 30}] [expr {$x + 23}] $db
    }
    rect m1 [expr {[lindex $sources 0] - 36}] [expr {$source_y - 30}] \
        [expr {[lindex $sources end] + 36}] [expr {$source_y + 30}]

    # dummy gates to their outer source contact
    foreach finger [list 0 [expr {$nf - 1}]] contact [list 0 $nf] {
        set x [lindex $contacts $contact]
        set gate_x [lindex $fingers $finger]
        rect m1 [expr {min($x, $gate_x) - 23}] [expr {$gate_y - 23}] \
            [expr {max($x, $gate_x) + 23}] [expr {$gate_y + 23}]
        rect m1 [expr {$x - 23}] [expr {$drain_y - 60}] [expr {$x + 23}] [expr {$gate_y + 23}]
    }

    # pins mirror about the centre: drains at each group's first or last
    # drain, gates at each group's inner or outer finger
    set centre [lindex $contacts [expr {$nf / 2}]]
    via1 $centre $source_y
    set pins {}
    set starts {}
    foreach role {da1 db1 db2 da2} span $groups side {left left right right} {
        lassign $span first last
        set index [expr {$side eq "left" ? $first + 1 : $last}]
        lappend pins [pin $role top [lindex $contacts $index]]
        lappend starts $drain_y
    }
    foreach role {ga1 gb1 gb2 ga2} span $groups side {left left right right} {
        lassign $span first last
        set x [lindex $fingers [expr {$side eq "left" ? $last : $first}]]
        via1 $x $gate_y
        lappend pins [pin $role top $x]
        lappend starts $gate_y
    }
    lappend pins [pin s bottom $centre]
    lappend starts $source_y

    lassign [cell_box] l b r t
    set frame [list [expr {$l - $margin}] [expr {$b - $margin}] \
        [expr {$r + $margin}] [expr {$t + $margin}]]
    draw_stubs $frame $starts $pins
    return [finish [dict create cell $name frame $frame pins $pins tap ntap caps {}]]
}
