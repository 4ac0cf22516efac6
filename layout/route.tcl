# Rows of parts with routing channels between them

namespace eval lay {
    variable rules [dict create \
        gap 120 band 120 band_gap 60 band_overhang 240 \
        track 80 power_track 160 track_space 70 channel_clear 90 \
        trunk 80 power_trunk 200 trunk_space 70 ring 120 ring_clear 300]
    variable power {vdd vss}
    variable matched {}
}

# Partner of a net in a matched pair, or "" for an unmatched net
proc lay::partner {net} {
    variable matched
    foreach pair $matched {
        lassign $pair first second
        if {$net eq $first} {return $second}
        if {$net eq $second} {return $first}
    }
    return ""
}

proc lay::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc lay::orient_frame {frame orient} {
    lassign $frame l b r t
    switch -- $orient {
        0   {return [list $l $b $r $t]}
        h   {return [list [expr {-$r}] $b [expr {-$l}] $t]}
        v   {return [list $l [expr {-$t}] $r [expr {-$b}]]}
        180 {return [list [expr {-$r}] [expr {-$t}] [expr {-$l}] [expr {-$b}]]}
    }
}

proc lay::orient_x {x orient} {
    return [expr {$orient in {h 180} ? -$x : $x}]
}

proc lay::orient_side {side orient} {
    if {$orient in {v 180}} {
        return [expr {$side eq "top" ? "bottom" : "top"}]
    }
    return $side
}

# Horizontal placement: every row is centred on x = 0
proc lay::place_rows {rows} {
    set gap [rule gap]
    set placed {}
    foreach row $rows {
        set flip [dict get $row flip]
        set width 0
        set items {}
        foreach item [dict get $row items] {
            set orient [expr {$flip ? ([dict get $item mirror] ? "180" : "v") \
                : ([dict get $item mirror] ? "h" : "0")}]
            set frame [orient_frame [dict get $item part frame] $orient]
            dict set item orient $orient
            dict set item oframe $frame
            lappend items $item
            incr width [expr {[lindex $frame 2] - [lindex $frame 0]}]
        }
        incr width [expr {$gap * ([llength $items] - 1)}]
        set cursor [expr {-$width / 2}]
        set done {}
        foreach item $items {
            lassign [dict get $item oframe] l b r t
            dict set item x [expr {$cursor - $l}]
            dict set item left $cursor
            set cursor [expr {$cursor + $r - $l}]
            dict set item right $cursor
            incr cursor $gap
            lappend done $item
        }
        dict set row items $done
        dict set row left [expr {-$width / 2}]
        dict set row right $cursor
        set taps {}
        foreach item $done {
            set tap [dict get $item part tap]
            if {$tap ne "none" && $tap ni $taps} {lappend taps $tap}
        }
        if {[llength $taps] > 1} {
            error "row mixes taps $taps"
        }
        dict set row tap [expr {[llength $taps] ? [lindex $taps 0] : "none"}]
        lappend placed $row
    }
    return $placed
}

# Pins of the placed rows, each with the channel it runs to
proc lay::collect_pins {rows} {
    set pins {}
    set index 0
    foreach row $rows {
        foreach item [dict get $row items] {
            set orient [dict get $item orient]
            foreach pin [dict get $item part pins] {
                set role [dict get $pin role]
                if {![dict exists $item nets $role]} {
                    error "[dict get $item name]: no net for $role"
                }
                set side [orient_side [dict get $pin side] $orient]
                lappend pins [dict create net [dict get $item nets $role] \
                    row $index item [dict get $item name] side $side \
                    channel [expr {$side eq "top" ? $index + 1 : $index}] \
                    x [expr {[dict get $item x] + [orient_x [dict get $pin x] $orient]}] \
                    layer [dict get $pin layer] width [dict get $pin width]]
            }
        }
        if {[dict get $row tap] ne "none"} {
            set net [expr {[dict get $row tap] eq "ntap" ? "vdd" : "vss"}]
            set side [expr {[dict get $row flip] ? "top" : "bottom"}]
            set overhang [rule band_overhang]
            foreach x [list [expr {[dict get $row left] - $overhang + 60}] \
                [expr {[dict get $row right] + $overhang - 60}]] {
                lappend pins [dict create net $net row $index item band side $side \
                    channel [expr {$side eq "top" ? $index + 1 : $index}] \
                    x $x layer m2 width 56 band 1]
            }
        }
        incr index
    }
    return $pins
}

proc lay::track_width {net} {
    variable power
    return [expr {$net in $power ? [rule power_track] : [rule track]}]
}

# Track order in a channel: nets from below, nets from both sides, nets
# from above.  Among the nets from both sides, a net whose stub from below
# lines up with another's stub from above must take the lower track.
proc lay::order_tracks {pins channel} {
    set below {}
    set above {}
    set reach [dict create]
    foreach pin $pins {
        if {[dict get $pin channel] != $channel} continue
        set net [dict get $pin net]
        set side [dict get $pin side]
        if {$side eq "top"} {
            if {$net ni $below} {lappend below $net}
        } else {
            if {$net ni $above} {lappend above $net}
        }
        set half [expr {max([dict get $pin width] / 2, 38)}]
        dict lappend reach $side [list $net [expr {[dict get $pin x] - $half}] \
            [expr {[dict get $pin x] + $half}] [dict get $pin layer]]
    }
    set shared {}
    foreach net $below {
        if {$net in $above} {lappend shared $net}
    }

    # net -> nets that must lie above it
    set later [dict create]
    set waiting [dict create]
    foreach net $shared {
        dict set later $net {}
        dict set waiting $net 0
    }
    if {[dict exists $reach top] && [dict exists $reach bottom]} {
        foreach up [dict get $reach top] {
            lassign $up low_net ul ur ulayer
            if {$low_net ni $shared} continue
            foreach down [dict get $reach bottom] {
                lassign $down high_net dl dr dlayer
                if {$high_net ni $shared || $high_net eq $low_net || $ulayer ne $dlayer} continue
                if {![overlaps $ul $ur $dl $dr 28]} continue
                if {$high_net ni [dict get $later $low_net]} {
                    dict lappend later $low_net $high_net
                    dict incr waiting $high_net
                }
            }
        }
    }
    set middle {}
    while {[llength $middle] < [llength $shared]} {
        set ready {}
        dict for {net count} $waiting {
            if {$count == 0 && $net ni $middle} {lappend ready $net}
        }
        if {![llength $ready]} {
            error "channel $channel: no track order keeps the stubs of [lsort $shared] apart"
        }
        set net [lindex [lsort $ready] 0]
        lappend middle $net
        dict set waiting $net -1
        foreach next [dict get $later $net] {
            dict incr waiting $next -1
        }
    }

    set order {}
    foreach net [lsort $below] {
        if {$net ni $shared} {lappend order $net}
    }
    lappend order {*}$middle
    foreach net [lsort $above] {
        if {$net ni $shared} {lappend order $net}
    }
    return $order
}

proc lay::row_height {row} {
    set tallest 0
    foreach item [dict get $row items] {
        lassign [dict get $item oframe] l b r t
        set tallest [expr {max($tallest, $t - $b)}]
    }
    if {[dict get $row tap] ne "none"} {
        incr tallest [expr {[rule band] + [rule band_gap]}]
    }
    return $tallest
}

# Vertical placement of channels and rows, bottom up
proc lay::stack {rows pins} {
    set channels {}
    set y 0
    set count [llength $rows]
    for {set index 0} {$index <= $count} {incr index} {
        set order [order_tracks $pins $index]
        set tracks [dict create]
        set cursor [expr {$y + [rule channel_clear]}]
        foreach net $order {
            set width [track_width $net]
            dict set tracks $net [expr {$cursor + $width / 2}]
            incr cursor [expr {$width + [rule track_space]}]
        }
        set top [expr {[llength $order] ? $cursor - [rule track_space] + [rule channel_clear] \
            : $y + 2 * [rule channel_clear]}]
        lappend channels [dict create bottom $y top $top tracks $tracks]
        set y $top
        if {$index == $count} break

        set row [lindex $rows $index]
        dict set row bottom $y
        set height [row_height $row]
        set has_band [expr {[dict get $row tap] ne "none"}]
        set band_height [expr {$has_band ? [rule band] + [rule band_gap] : 0}]
        set items {}
        foreach item [dict get $row items] {
            lassign [dict get $item oframe] l b r t
            if {[dict get $row flip]} {
                set top_edge [expr {$y + $height - $band_height}]
                dict set item y [expr {$top_edge - $t}]
            } else {
                dict set item y [expr {$y + $band_height - $b}]
            }
            dict set item bottom [expr {[dict get $item y] + $b}]
            dict set item top [expr {[dict get $item y] + $t}]
            lappend items $item
        }
        dict set row items $items
        if {$has_band} {
            set band_y [expr {[dict get $row flip] ? $y + $height - [rule band] / 2 \
                : $y + [rule band] / 2}]
            dict set row band_y $band_y
        }
        dict set row top [expr {$y + $height}]
        lset rows $index $row
        set y [expr {$y + $height}]
    }
    return [list $rows $channels]
}

# Pin edge: where the stub leaves the part, or the band's via
proc lay::pin_edge {rows pin} {
    set row [lindex $rows [dict get $pin row]]
    if {[dict exists $pin band]} {
        return [dict get $row band_y]
    }
    foreach item [dict get $row items] {
        if {[dict get $item name] eq [dict get $pin item]} {
            return [dict get $item [dict get $pin side]]
        }
    }
    error "pin of unknown item [dict get $pin item]"
}

proc lay::overlaps {a_low a_high b_low b_high space} {
    return [expr {$a_low < $b_high + $space && $b_low < $a_high + $space}]
}

# Stubs of different nets must not meet in a channel
proc lay::check_stubs {rows channels pins} {
    set stubs {}
    foreach pin $pins {
        set channel [lindex $channels [dict get $pin channel]]
        set track [dict get $channel tracks [dict get $pin net]]
        set edge [pin_edge $rows $pin]
        set half [expr {max([dict get $pin width] / 2, 38)}]
        lappend stubs [list [dict get $pin net]/[dict get $pin item] [dict get $pin layer] \
            [expr {[dict get $pin x] - $half}] [expr {[dict get $pin x] + $half}] \
            [expr {min($edge, $track) - 38}] [expr {max($edge, $track) + 38}]]
    }
    set problems {}
    set count [llength $stubs]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $stubs $first] net layer l r b t
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $stubs $second] other other_layer ol or ob ot
            if {[file dirname $net] eq [file dirname $other] || $layer ne $other_layer} continue
            if {[overlaps $l $r $ol $or 28] && [overlaps $b $t $ob $ot 28]} {
                lappend problems "$net and $other stubs meet near x [um $l] y [um $b]"
            }
        }
    }
    if {[llength $problems]} {
        error "stub clashes:\n[join $problems \n]"
    }
    return $stubs
}

# m4 keep-outs: capacitor bodies and their m4 stubs
proc lay::m4_blocks {rows channels pins} {
    set blocks {}
    foreach row $rows {
        foreach item [dict get $row items] {
            foreach span [dict get $item part caps] {
                lassign $span l r
                set a [expr {[dict get $item x] + [orient_x $l [dict get $item orient]]}]
                set b [expr {[dict get $item x] + [orient_x $r [dict get $item orient]]}]
                lappend blocks [list "" [expr {min($a, $b)}] [expr {max($a, $b)}] \
                    [dict get $item bottom] [dict get $item top]]
            }
        }
    }
    foreach pin $pins {
        if {[dict get $pin layer] ne "m4"} continue
        set track [dict get [lindex $channels [dict get $pin channel]] tracks [dict get $pin net]]
        set edge [pin_edge $rows $pin]
        set half [expr {max([dict get $pin width] / 2, 33)}]
        lappend blocks [list [dict get $pin net] [expr {[dict get $pin x] - $half}] \
            [expr {[dict get $pin x] + $half}] [expr {min($edge, $track) - 33}] \
            [expr {max($edge, $track) + 33}]]
    }
    return $blocks
}

proc lay::free_x {preferred half low high blocks net} {
    set space [rule trunk_space]
    for {set step 0} {$step < 4000} {incr step} {
        set x [expr {$preferred + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 10}]
        set clear 1
        foreach block $blocks {
            lassign $block owner l r b t
            if {$owner eq $net && 2 * $x == $l + $r} continue
            if {[overlaps [expr {$x - $half}] [expr {$x + $half}] $l $r $space] \
                && [overlaps $low $high $b $t $space]} {
                set clear 0
                break
            }
        }
        if {$clear} {return $x}
    }
    error "no room for the $net trunk"
}

# Trunks: vdd and vss at both sides, any other net near its pins
proc lay::plan_trunks {rows channels pins} {
    variable power
    set left 0
    set right 0
    foreach row $rows {
        set left [expr {min($left, [dict get $row left] - [rule band_overhang])}]
        set right [expr {max($right, [dict get $row right] + [rule band_overhang])}]
    }
    set pitch [expr {[rule power_trunk] + 2 * [rule trunk_space]}]
    set trunks {}
    set offset 1
    foreach net $power {
        set x [expr {$left - $offset * $pitch}]
        lappend trunks [dict create net $net x $x width [rule power_trunk]]
        lappend trunks [dict create net $net x [expr {$right + $offset * $pitch}] \
            width [rule power_trunk]]
        incr offset
    }
    set outer [expr {$offset * $pitch}]

    set blocks [m4_blocks $rows $channels $pins]
    set nets {}
    foreach pin $pins {
        set net [dict get $pin net]
        if {$net ni $nets && $net ni $power} {lappend nets $net}
    }
    # matched pairs get trunks mirrored about the centre line, first net left
    variable matched
    foreach pair $matched {
        lassign $pair first second
        if {$first ni $nets || $second ni $nets} continue
        set spans {}
        foreach net $pair {
            set used {}
            foreach pin $pins {
                if {[dict get $pin net] eq $net && [dict get $pin channel] ni $used} {
                    lappend used [dict get $pin channel]
                }
            }
            set ys {}
            foreach channel $used {
                lappend ys [dict get [lindex $channels $channel] tracks $net]
            }
            lappend spans [list [expr {[tcl::mathfunc::min {*}$ys] - 40}] \
                [expr {[tcl::mathfunc::max {*}$ys] + 40}]]
        }
        set half [expr {[rule trunk] / 2}]
        set space [rule trunk_space]

        # other nets' tracks from their pins, to find a mirror-clean offset
        set others {}
        foreach pin $pins {
            set net [dict get $pin net]
            if {$net in $pair || $net in $power} continue
            set key [list [dict get $pin channel] $net]
            if {[dict exists $others $key]} {
                lassign [dict get $others $key] low high
                dict set others $key [list [expr {min($low, [dict get $pin x])}] \
                    [expr {max($high, [dict get $pin x])}]]
            } else {
                dict set others $key [list [dict get $pin x] [dict get $pin x]]
            }
        }

        set top [tcl::mathfunc::max [lindex $spans 0 1] [lindex $spans 1 1]]

        # the ports' keep-out needs 1.4 um between the two trunks
        set offset 140
        while 1 {
            if {$offset > 20000} {error "no room for the trunks of $pair"}
            set clear 1
            dict for {key span} $others {
                lassign $key channel net
                if {[dict get [lindex $channels $channel] tracks $net] > $top} continue
                lassign $span low high
                set on_left [expr {-$offset >= $low - 60 - $half && -$offset <= $high + 60 + $half}]
                set on_right [expr {$offset >= $low - 60 - $half && $offset <= $high + 60 + $half}]
                if {$on_left != $on_right} {
                    set clear 0
                    break
                }
            }
            if {!$clear} {
                incr offset 10
                continue
            }
            foreach net $pair x [list [expr {-$offset}] $offset] span $spans {
                lassign $span low high
                foreach block $blocks {
                    lassign $block owner l r b t
                    if {[overlaps [expr {$x - $half}] [expr {$x + $half}] $l $r $space] \
                        && [overlaps $low $high $b $t $space]} {
                        set clear 0
                        break
                    }
                }
                if {!$clear} break
            }
            if {$clear} break
            incr offset 10
        }
        foreach net $pair x [list [expr {-$offset}] $offset] span $spans {
            lassign $span low high
            lappend trunks [dict create net $net x $x width [rule trunk]]
            lappend blocks [list $net [expr {$x - $half}] [expr {$x + $half}] $low $high]
        }
        set nets [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $nets $first] $second]
    }

    foreach net [lsort $nets] {
        set used {}
        set xs {}
        foreach pin $pins {
            if {[dict get $pin net] ne $net} continue
            if {[dict get $pin channel] ni $used} {lappend used [dict get $pin channel]}
            lappend xs [dict get $pin x]
        }
        if {[llength $used] < 2} continue
        set ys {}
        foreach channel $used {
            lappend ys [dict get [lindex $channels $channel] tracks $net]
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 40}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 40}]
        set preferred [expr {int([tcl::mathop::+ {*}$xs] / [llength $xs])}]
        set half [expr {[rule trunk] / 2}]
        set x [free_x $preferred $half $low $high $blocks $net]
        lappend trunks [dict create net $net x $x width [rule trunk]]
        lappend blocks [list $net [expr {$x - $half}] [expr {$x + $half}] $low $high]
    }
    return [list $trunks $left $right $outer]
}

proc lay::draw_band {row} {
    set tap [dict get $row tap]
    set diffusion [expr {$tap eq "ntap" ? "nsd" : "psd"}]
    set contact [expr {$tap eq "ntap" ? "nsc" : "psc"}]
    set l [expr {[dict get $row left] - [rule band_overhang]}]
    set r [expr {[dict get $row right] + [rule band_overhang]}]
    draw_tap_line $diffusion $contact $l $r [dict get $row band_y] [rule band] h
}

# A strip of tap with licon, li, mcon and m1 along its length
proc lay::draw_tap_line {diffusion contact l r y width direction} {
    set half [expr {$width / 2}]
    if {$direction eq "h"} {
        rect $diffusion $l [expr {$y - $half}] $r [expr {$y + $half}]
        rect $contact [expr {$l + 40}] [expr {$y - 17}] [expr {$r - 40}] [expr {$y + 17}]
        rect li [expr {$l + 24}] [expr {$y - 33}] [expr {$r - 24}] [expr {$y + 33}]
        rect mcon [expr {$l + 40}] [expr {$y - 17}] [expr {$r - 40}] [expr {$y + 17}]
        rect m1 [expr {$l + 28}] [expr {$y - 30}] [expr {$r - 28}] [expr {$y + 30}]
    } else {
        rect $diffusion [expr {$y - $half}] $l [expr {$y + $half}] $r
        rect $contact [expr {$y - 17}] [expr {$l + 40}] [expr {$y + 17}] [expr {$r - 40}]
        rect li [expr {$y - 33}] [expr {$l + 24}] [expr {$y + 33}] [expr {$r - 24}]
        rect mcon [expr {$y - 17}] [expr {$l + 40}] [expr {$y + 17}] [expr {$r - 40}]
        rect m1 [expr {$y - 30}] [expr {$l + 28}] [expr {$y + 30}] [expr {$r - 28}]
    }
}

proc lay::power_via3 {x y} {
    rect m3 [expr {$x - 100}] [expr {$y - 80}] [expr {$x + 100}] [expr {$y + 80}]
    rect via3 [expr {$x - 80}] [expr {$y - 60}] [expr {$x + 80}] [expr {$y + 60}]
}

# Draw the rows and their wiring into the current edit cell.  Each pin's m2
# stub (m4 for capacitor plates) runs to an m3 track of its net in the
# channel on its side of the row, and a net found in more than one channel
# gets an m4 trunk with a via3 on each of its tracks.  vdd and vss have a
# trunk on both sides and tracks across the whole width.
proc lay::build {rows} {
    variable power
    set rows [place_rows $rows]
    set pins [collect_pins $rows]
    lassign [stack $rows $pins] rows channels
    check_stubs $rows $channels $pins
    lassign [plan_trunks $rows $channels $pins] trunks left right outer

    # parts
    foreach row $rows {
        foreach item [dict get $row items] {
            getcell [dict get $item part cell] [dict get $item orient] \
                child 0 0 parent [dict get $item x] [dict get $item y]
            select clear
        }
        if {[dict get $row tap] ne "none"} {
            draw_band $row
        }
    }

    # stubs and their vias
    foreach pin $pins {
        set net [dict get $pin net]
        set track [dict get [lindex $channels [dict get $pin channel]] tracks $net]
        set edge [pin_edge $rows $pin]
        set x [dict get $pin x]
        set half [expr {[dict get $pin width] / 2}]
        if {[dict exists $pin band]} {
            via1 $x $edge
        }
        rect [dict get $pin layer] [expr {$x - $half}] $edge [expr {$x + $half}] $track
        if {[dict get $pin layer] eq "m4"} {
            via3 $x $track
        } else {
            via2 $x $track
        }
    }

    # tracks
    set spans [dict create]
    foreach pin $pins {
        set key [list [dict get $pin channel] [dict get $pin net]]
        dict lappend spans $key [dict get $pin x]
    }
    set index 0
    set extents [dict create]
    foreach channel $channels {
        dict for {net y} [dict get $channel tracks] {
            set xs [dict get $spans [list $index $net]]
            foreach trunk $trunks {
                if {[dict get $trunk net] eq $net} {lappend xs [dict get $trunk x]}
            }

            # matched nets span the same length of their channel
            set other [partner $net]
            if {$other ne "" && [dict exists $spans [list $index $other]]} {
                lappend xs {*}[dict get $spans [list $index $other]]
                foreach trunk $trunks {
                    if {[dict get $trunk net] eq $other} {lappend xs [dict get $trunk x]}
                }
            }
            set half [expr {[track_width $net] / 2}]
            if {$net in $power} {
                set l [expr {[tcl::mathfunc::min {*}$xs] - 120}]
                set r [expr {[tcl::mathfunc::max {*}$xs] + 120}]
            } else {
                set l [expr {[tcl::mathfunc::min {*}$xs] - 60}]
                set r [expr {[tcl::mathfunc::max {*}$xs] + 60}]
            }
            rect m3 $l [expr {$y - $half}] $r [expr {$y + $half}]
            dict set extents [list $index $net] [list $l $r]
        }
        incr index
    }

    # trunks
    set drawn {}
    foreach trunk $trunks {
        set net [dict get $trunk net]
        set x [dict get $trunk x]
        set ys {}
        foreach channel $channels {
            if {[dict exists $channel tracks $net]} {
                lappend ys [dict get $channel tracks $net]
            }
        }
        if {![llength $ys]} continue
        set half [expr {[dict get $trunk width] / 2}]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 40}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 40}]
        if {$net in $power} {
            set low [expr {$low - 40}]
            set high [expr {$high + 40}]
        }
        rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
        foreach y $ys {
            if {$net in $power} {power_via3 $x $y} else {via3 $x $y}
        }
        lappend drawn [dict merge $trunk [dict create low $low high $high]]
    }

    set bottom [dict get [lindex $channels 0] bottom]
    set top [dict get [lindex $channels end] top]
    return [dict create rows $rows channels $channels pins $pins trunks $drawn extents $extents \
        left [expr {$left - $outer}] right [expr {$right + $outer}] bottom $bottom top $top]
}

# n-well over runs of adjacent n-tap rows, channels between them included
proc lay::draw_wells {layout} {
    set rows [dict get $layout rows]
    set count [llength $rows]
    set index 0
    while {$index < $count} {
        if {[dict get [lindex $rows $index] tap] ne "ntap"} {
            incr index
            continue
        }
        set first $index
        while {$index < $count && [dict get [lindex $rows $index] tap] eq "ntap"} {
            incr index
        }
        set l 0
        set r 0
        set b ""
        set t ""
        foreach row [lrange $rows $first [expr {$index - 1}]] {
            set l [expr {min($l, [dict get $row left] - [rule band_overhang] - 60)}]
            set r [expr {max($r, [dict get $row right] + [rule band_overhang] + 60)}]
            set low [expr {[dict get $row bottom] - 60}]
            set high [expr {[dict get $row top] + 60}]
            set b [expr {$b eq "" ? $low : min($b, $low)}]
            set t [expr {$t eq "" ? $high : max($t, $high)}]
        }
        rect nwell $l $b $r $t
    }
}

# p+ guard ring tied to the vss trunks
proc lay::draw_ring {layout} {
    set clear [rule ring_clear]
    set width [rule ring]
    set l [expr {[dict get $layout left] - $clear - $width / 2}]
    set r [expr {[dict get $layout right] + $clear + $width / 2}]
    set b [expr {[dict get $layout bottom] - $clear - $width / 2}]
    set t [expr {[dict get $layout top] + $clear + $width / 2}]
    set half [expr {$width / 2}]
    draw_tap_line psd psc [expr {$l - $half}] [expr {$r + $half}] $b $width h
    draw_tap_line psd psc [expr {$l - $half}] [expr {$r + $half}] $t $width h
    draw_tap_line psd psc [expr {$b - $half}] [expr {$t + $half}] $l $width v
    draw_tap_line psd psc [expr {$b - $half}] [expr {$t + $half}] $r $width v
    foreach trunk [dict get $layout trunks] {
        if {[dict get $trunk net] ne "vss"} continue
        set x [dict get $trunk x]
        rect m4 [expr {$x - 100}] [expr {$b - 60}] [expr {$x + 100}] [expr {$t + 60}]
        foreach y [list $b $t] {
            rect m1 [expr {$x - 100}] [expr {$y - 60}] [expr {$x + 100}] [expr {$y + 60}]
            rect via1 [expr {$x - 80}] [expr {$y - 40}] [expr {$x + 80}] [expr {$y + 40}]
            rect m2 [expr {$x - 100}] [expr {$y - 60}] [expr {$x + 100}] [expr {$y + 60}]
            rect via2 [expr {$x - 80}] [expr {$y - 40}] [expr {$x + 80}] [expr {$y + 40}]
            rect m3 [expr {$x - 100}] [expr {$y - 60}] [expr {$x + 100}] [expr {$y + 60}]
            rect via3 [expr {$x - 80}] [expr {$y - 40}] [expr {$x + 80}] [expr {$y + 40}]
        }
    }
    return [list [expr {$l - $half}] [expr {$b - $half}] [expr {$r + $half}] [expr {$t + $half}]]
}

# Port pins on m4 at the cell's edge.  vdd and vss trunks run to both
# edges; any other port gets a stub from its track nearest the edge named.
proc lay::draw_pins {layout outline ports edges} {
    variable power
    lassign $outline cell_l cell_b cell_r cell_t
    set channels [dict get $layout channels]
    set blocks [m4_blocks [dict get $layout rows] $channels [dict get $layout pins]]
    set spots [dict create]
    foreach trunk [dict get $layout trunks] {
        set net [dict get $trunk net]
        set x [dict get $trunk x]
        set half [expr {[dict get $trunk width] / 2}]
        if {$net in $power} {
            rect m4 [expr {$x - $half}] $cell_b [expr {$x + $half}] $cell_t
            lappend blocks [list $net [expr {$x - $half}] [expr {$x + $half}] $cell_b $cell_t]
            if {![dict exists $spots $net]} {
                dict set spots $net [list $x $cell_b $half]
            }
        } else {
            lappend blocks [list $net [expr {$x - $half}] [expr {$x + $half}] \
                [dict get $trunk low] [dict get $trunk high]]
        }
    }

    foreach net $ports {
        if {$net in $power} continue
        if {![dict exists $edges $net]} {
            error "no edge given for port $net"
        }
        set edge [dict get $edges $net]
        set used {}
        set index 0
        foreach channel $channels {
            if {[dict exists $channel tracks $net]} {lappend used $index}
            incr index
        }
        if {![llength $used]} {
            error "port $net has no track"
        }
        set index [expr {$edge eq "bottom" ? [lindex $used 0] : [lindex $used end]}]
        set y [dict get [lindex $channels $index] tracks $net]
        lassign [dict get $layout extents [list $index $net]] l r
        set end [expr {$edge eq "bottom" ? $cell_b : $cell_t}]
        set low [expr {min($y, $end) - 40}]
        set high [expr {max($y, $end) + 40}]
        set preferred [expr {($l + $r) / 2}]
        foreach trunk [dict get $layout trunks] {
            if {[dict get $trunk net] eq $net} {set preferred [dict get $trunk x]}
        }
        set x [free_x $preferred 40 $low $high $blocks $net]

        # keep 1 um between port pins so that the level above can reach them
        lappend blocks [list $net [expr {$x - 170}] [expr {$x + 170}] $low $high]

        # stretch the track when the stub landed beyond it
        set half [expr {[track_width $net] / 2}]
        if {$x - 42 < $l} {rect m3 [expr {$x - 42}] [expr {$y - $half}] $l [expr {$y + $half}]}
        if {$x + 42 > $r} {rect m3 $r [expr {$y - $half}] [expr {$x + 42}] [expr {$y + $half}]}
        rect m4 [expr {$x - 40}] [expr {min($y, $end)}] [expr {$x + 40}] [expr {max($y, $end)}]
        via3 $x $y
        dict set spots $net [list $x $end 40]
    }

    set number 1
    foreach net $ports {
        lassign [dict get $spots $net] x y half
        set inner [expr {$y == $cell_b ? $y + 2 * $half : $y - 2 * $half}]
        box values [expr {$x - $half}] [expr {min($y, $inner)}] [expr {$x + $half}] [expr {max($y, $inner)}]
        label $net c m4
        port make $number
        incr number
    }
}
