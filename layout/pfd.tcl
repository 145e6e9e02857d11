cellname create pfd
load pfd
snap internal
units microns

# HELPERS
proc um {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# The kit's generators read the box in internal units.
proc device {type x y args} {
    units internal
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    units microns
    box 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}

# The kit's via1 helper widens metal1 to 0.36 um, too wide for lanes on a
# 0.36 um pitch, so metal1 is widened along the lane and metal2 along the
# track instead.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    units internal
    sky130::via2_draw
    units microns
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc pin {name layer x y use} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
    port use $use
}

# GEOMETRY
# Devices have no guard ring. The NMOS hang below the channel with their gate
# contact on top, the PMOS stand above it with the gate contact below. Each
# non-rail terminal rises or falls on a metal1 lane to its metal2 track: the
# gate at the device centre, drain and source just beyond the gate contact.
set pitch 0.36
set trackpitch 0.46
proc lane_offset {l} {
    set pad [expr {$l > 0.3 ? $l / 2.0 - 0.02 : 0.145}]
    return [expr {max($::pitch, $l / 2.0 + 0.22, $pad + 0.21)}]
}
proc device_span {l} { return [expr {max($l + 0.85, 2.0 * [lane_offset $l] + $::pitch)}] }

# PLACEMENT
set row 1
array set ncur {1 0.0 2 0.0}
array set pcur {1 0.0 2 0.0}
set reserved {}
set mirror 0
set axis 0
set devices {}
set feeds {}
array set lanes {}

proc lane {net x side kind} {
    if {$net in {vss vddd}} return
    lappend ::lanes($::row,$net) [list $x $side $kind]
}

# left, gate and right are the nets at the device's left contact, gate and
# right contact before any mirroring.
proc place {kind left g right w l} {
    upvar #0 ${kind}cur cursor
    set span [device_span $l]
    set start $cursor($::row)
    foreach gap $::reserved {
        lassign $gap from to
        if {$start < $to && $start + $span > $from} { set start $to }
    }
    set cursor($::row) [expr {$start + $span}]
    set x [expr {$start + $span / 2.0}]
    if {$::mirror} {
        set x [expr {2.0 * $::axis - $x}]
        lassign [list $right $left] left right
    }
    set offset [lane_offset $l]
    lappend ::devices [list $::row $kind $x $w $l $left $g $right]
    lane $left [expr {$x - $offset}] $kind sd
    lane $g $x $kind gate
    lane $right [expr {$x + $offset}] $kind sd
}
proc nmos {left g right w {l 0.15}} { place n $left $g $right $w $l }
proc pmos {left g right w {l 0.15}} { place p $left $g $right $w $l }

proc align {} {
    set end [expr {max($::ncur($::row), $::pcur($::row))}]
    set ::ncur($::row) $end
    set ::pcur($::row) $end
}

# A feed is a metal3 line that joins a net's tracks in two rows. Its column
# is kept free of devices in every row, so no via1 sits under its via2.
proc feed {net rows} {
    align
    set start $::ncur($::row)
    lappend ::reserved [list $start [expr {$start + 0.6}]]
    lappend ::feeds [list $net [expr {$start + 0.3}] $rows]
    foreach r $rows { lappend ::lanes($r,$net) [list [expr {$start + 0.3}] f feed] }
    set ::ncur($::row) [expr {$start + 0.6}]
    set ::pcur($::row) $::ncur($::row)
}

# CELLS
# Sizes as in spice/pfd.spice: NMOS width, PMOS width, length. Outputs leave
# on the right, so a chain of gates needs no lane across its own input.
array set size {
    inv {0.42 0.84 0.15}
    inv2 {0.84 1.68 0.15}
    inv4 {1.68 3.36 0.15}
    inv8 {3.36 6.72 0.15}
    inv12 {5.04 10.08 0.15}
    drive {6.72 8.4 0.15}
    drive_b {2.8 6.72 0.15}
    inbuf {3.36 6.72 0.3}
    slow {0.42 0.84 0.5}
}

proc gate {kind a y} {
    lassign $::size($kind) wn wp l
    nmos vss $a $y $wn $l
    pmos vddd $a $y $wp $l
    align
}

proc nand2 {name a b y} {
    nmos $y $a $name.mid 3.36
    pmos $y $a vddd 1.68
    nmos $name.mid $b vss 3.36
    pmos vddd $b $y 1.68
    align
}

proc oai21 {name a b c y} {
    nmos $y $a $name.mid 0.84
    pmos vddd $a $name.top 1.68
    nmos $name.mid $b $y 3.36
    pmos $name.top $b $y 1.68
    nmos vss $c $name.mid 3.36
    pmos vddd $c $y 0.84
    align
}

# The two transmission gates whose NMOS and PMOS gates would ask for the
# opposite track order of ck and ckb are split over two columns.
proc dff {name d ck q} {
    gate inv $ck $name.ckb
    nmos $d $name.ckb $name.m1 0.42
    pmos $d $ck $name.m1 0.42
    align
    gate inv $name.m1 $name.m2
    gate inv $name.m2 $name.m3
    nmos $name.m3 $ck $name.m1 0.42
    align
    pmos $name.m3 $name.ckb $name.m1 0.42
    align
    nmos $name.m2 $ck $name.s1 0.42
    align
    pmos $name.m2 $name.ckb $name.s1 0.42
    align
    gate inv $name.s1 $q
    gate inv $q $name.s3
    nmos $name.s3 $name.ckb $name.s1 0.42
    pmos $name.s3 $ck $name.s1 0.42
    align
}

proc master {name ck mb r m} {
    nmos $name.mid $ck vss 0.42
    pmos $name.top $ck vddd 3.36
    nmos $m $mb $name.mid 0.42
    pmos vddd $mb $name.top 0.84
    nmos vss $r $m 5.04
    pmos $name.top $r $m 3.36
    align
}

proc slave {name ck m q rb qb} {
    nmos $name.set $ck $qb 3.36
    pmos $name.hold $ck $qb 0.42
    nmos vss $m $name.set 3.36
    pmos vddd $m $qb 8.4
    nmos $qb $q $name.keep 0.42
    pmos $name.hold $q vddd 0.42
    nmos $name.keep $rb vss 0.42
    align
}

proc clear {name a b c y} {
    nmos $y $a $name.mid 3.36
    pmos vddd $a $name.top 1.68
    nmos $name.mid $b vss 3.36
    pmos $name.top $b vddd 1.68
    nmos vss $c $y 0.42
    pmos $name.top $c $y 3.36
    align
}

# ROW 1, PHASE DETECTOR
# The meas half is the ref half mirrored about the clear driver, device for
# device, so both paths see the same wires.
proc detector {side in inb ck phase m mb q qb out outbi outb other} {
    gate inv4 $in $phase
    gate inbuf $in $inb
    gate inv4 $inb $ck
    master ma$side $ck $mb clear $m
    gate inv $m $mb
    slave sl$side $ck $m $q clearb $qb
    gate inv $qb $q
    gate drive $qb $out
    gate inv4 $qb $outbi
    gate drive_b $outbi $outb
    clear cl$side $out $other rsti clearb
}

feed phasec {1 2}
detector up ref refb refck phasec mup mupb qup qupb up upbi upb dn
feed rsti {1 2}
set axis [expr {$ncur(1) + [device_span 0.15] / 2.0}]
set half [llength $devices]
set mirror 1
array set ncur {1 0.0}
array set pcur {1 0.0}
detector dn meas measb measck dummy mdn mdnb qdn qdnb dn dnbi dnb up
set mirror 0
set ncur(1) [expr {$axis - [device_span 0.15] / 2.0}]
set pcur(1) $ncur(1)
gate inv12 clearb clear

# Pair every net of the meas half with its ref twin, device by device. A
# mirrored device has its contacts swapped.
array set twin {}
for {set i 0} {$i < $half} {incr i} {
    foreach {k j} {5 7 6 6 7 5} {
        set twin([lindex $devices [expr {$half + $i}] $k]) [lindex $devices $i $j]
    }
}

# ROW 2, DELAY CHAIN, HOLD AND RANGE LATCHES
# The hold register sits left of the phasec feed, so that the chain starts
# at the feed and early stays short.
set row 2
set start [expr {[lindex $feeds 0 1] - 0.3 - 13 * [device_span 0.15]}]
array set ncur [list 2 $start]
array set pcur [list 2 $start]
gate inv hold holdb
gate inv holdb holdi
dff hr holdi early heldnext
gate inv4 phasec early
gate inv8 early phasebb
gate slow early chain3
gate slow chain3 chain4
gate inv chain4 chain5
gate inv2 chain5 phasea
gate inv phasea phaseab
nand2 rn phasea phasec rstb
gate inv8 rstb rst
gate inv4 rstb rsti
oai21 tg phaseab phasebb heldb trkb
gate inv8 trkb trk
dff hl heldnext phasea held
gate inv held heldb
gate inv fine fineb
gate inv fineb finei
dff fr finei rsti finelq
gate inv finelq finelb
gate inv2 finelb finel

# TRACKS
set ports {ref meas up dn dnb hold fine rst trk finel}
set own {up dn clear clearb rsti}

proc positions {r net} {
    set xs {}
    foreach entry $::lanes($r,$net) { lappend xs [lindex $entry 0] }
    return [lsort -real -unique $xs]
}

# A net whose lanes are neighbours, with no other lane between or beside
# them, is joined by a metal1 jumper in the channel and takes no track.
proc local {r net} {
    if {$net in $::ports} { return 0 }
    set xs [positions $r $net]
    if {[lindex $xs end] - [lindex $xs 0] > 3.0} { return 0 }
    foreach entry $::lanes($r,$net) { if {[lindex $entry 1] eq "f"} { return 0 } }
    foreach key [array names ::lanes $r,*] {
        if {$key eq "$r,$net"} continue
        foreach entry $::lanes($key) {
            set x [lindex $entry 0]
            if {[lindex $entry 1] ne "f" && $x > [lindex $xs 0] - 0.3 && $x < [lindex $xs end] + 0.3} { return 0 }
        }
    }
    return 1
}

proc needs_track {r net} {
    if {![info exists ::needed($r,$net)]} {
        set ::needed($r,$net) [expr {![local $r $net]}]
    }
    return $::needed($r,$net)
}

proc span {r net} {
    set xs [positions $r $net]
    set from [expr {[lindex $xs 0] - 0.25}]
    return [list $from [expr {max([lindex $xs end] + 0.25, $from + 0.7)}]]
}

proc group {net} {
    if {$net in $::own || ![info exists ::twin($net)]} { return $net }
    return $::twin($net)
}

# Tracks are filled from the NMOS side. Where an NMOS lane and a PMOS lane of
# different nets would meet, the PMOS net must take a higher track. The
# groups are packed left edge first, each once all the groups it must clear
# have a lower track.
proc pack {r} {
    array set spans {}
    array set below {}
    foreach key [array names ::lanes $r,*] {
        set net [string range $key [string length $r,] end]
        if {![needs_track $r $net]} continue
        set g [group $net]
        lappend spans($g) [span $r $net]
        if {![info exists below($g)]} { set below($g) {} }
    }
    foreach nkey [array names ::lanes $r,*] {
        set nnet [string range $nkey [string length $r,] end]
        foreach nentry $::lanes($nkey) {
            lassign $nentry xn side
            if {$side ne "n"} continue
            foreach pkey [array names ::lanes $r,*] {
                set pnet [string range $pkey [string length $r,] end]
                foreach pentry $::lanes($pkey) {
                    lassign $pentry xp pside
                    if {$pside ne "p" || abs($xp - $xn) > $::pitch - 0.001} continue
                    if {$pnet eq $nnet} {
                        if {abs($xp - $xn) > 0.001} { error "$nnet has lanes [um $xn] and [um $xp] too close" }
                        continue
                    }
                    if {![info exists spans([group $pnet])] || ![info exists spans([group $nnet])]} {
                        error "$nnet and $pnet meet at [um $xn] in row $r, one without a track"
                    }
                    lappend below([group $pnet]) [group $nnet]
                }
            }
        }
    }
    set left [array names spans]
    set t 0
    while {[llength $left]} {
        set ready {}
        foreach g $left {
            set free 1
            foreach b $below($g) {
                if {![info exists ::track($r,$b)] || $::track($r,$b) >= $t} { set free 0; break }
            }
            if {$free} {
                lappend ready [list [tcl::mathfunc::min {*}[lmap s $spans($g) {lindex $s 0}]] $g]
            }
        }
        set taken {}
        foreach item [lsort -real -index 0 $ready] {
            set g [lindex $item 1]
            set clash 0
            foreach s $spans($g) {
                foreach u $taken {
                    if {[lindex $s 0] < [lindex $u 1] + 0.3 && [lindex $u 0] < [lindex $s 1] + 0.3} { set clash 1 }
                }
            }
            if {$clash} continue
            set ::track($r,$g) $t
            lappend taken {*}$spans($g)
            set left [lsearch -all -inline -not -exact $left $g]
        }
        if {![llength $taken]} { error "row $r: the track order of [join $left] is circular" }
        incr t
    }
    return $t
}

set tracks(1) [pack 1]
set tracks(2) [pack 2]
puts "tracks: row 1 $tracks(1), row 2 $tracks(2)"

# Row heights from the widest devices and the track count
set base 0.0
foreach r {1 2} {
    set widest(n) 0; set widest(p) 0
    foreach dev $devices {
        lassign $dev dr kind x w
        if {$dr == $r} { set widest($kind) [expr {max($widest($kind), $w)}] }
    }
    set vss_y($r) $base
    set ntop($r) [expr {$base + $widest(n) + 0.6}]
    set channel($r) [expr {$ntop($r) + 0.7}]
    set pbottom($r) [expr {$channel($r) + $trackpitch * ($tracks($r) - 1) + 0.75}]
    set vdd_y($r) [expr {$pbottom($r) + $widest(p) + 0.6}]
    set base [expr {$vdd_y($r) + 1.3}]
}
proc track_y {r net} { return [expr {$::channel($r) + $::trackpitch * $::track($r,[group $net])}] }

# DEVICES
# Drain and source stay on local interconnect along the device, which keeps
# the coupling across the gate low, and one contact at the channel end joins
# a terminal to its lane. Rail terminals are joined at the rail end.
foreach dev $devices {
    lassign $dev r kind x w l left g right
    set offset [lane_offset $l]
    foreach {net sign} [list $left -1 $right 1] {
        set strip [expr {$x + $sign * ($l / 2.0 + 0.22)}]
        if {$kind eq "n"} {
            set near [expr {$ntop($r) - 0.145}]
            set far [expr {$ntop($r) - $w + 0.145}]
        } else {
            set near [expr {$pbottom($r) + 0.145}]
            set far [expr {$pbottom($r) + $w - 0.145}]
        }
        if {$net in {vss vddd}} {
            rect viali [expr {$strip - 0.085}] [expr {$far - 0.085}] [expr {$strip + 0.085}] [expr {$far + 0.085}]
            set rail [expr {$kind eq "n" ? $vss_y($r) : $vdd_y($r)}]
            rect metal1 [expr {$strip - 0.115}] $rail [expr {$strip + 0.115}] [expr {$far + ($kind eq "n" ? 0.145 : -0.145)}]
            continue
        }
        rect viali [expr {$strip - 0.085}] [expr {$near - 0.085}] [expr {$strip + 0.085}] [expr {$near + 0.085}]
        set inner [expr {$strip - $sign * 0.115}]
        set outer [expr {$x + $sign * max($offset + 0.07, $l / 2.0 + 0.335)}]
        if {$kind eq "n"} {
            rect metal1 $inner [expr {$ntop($r) - 0.3}] $outer $ntop($r)
        } else {
            rect metal1 $inner $pbottom($r) $outer [expr {$pbottom($r) + 0.3}]
        }
    }
    if {$kind eq "n"} {
        device nfet_01v8 $x [expr {$ntop($r) - $w / 2.0 + 0.155}] w $w l $l nf 1 guard 0 topc 1 botc 0 viagt 100 viasrc 0 viadrn 0
    } else {
        device pfet_01v8 $x [expr {$pbottom($r) + $w / 2.0 - 0.18}] w $w l $l nf 1 guard 0 topc 0 botc 1 viagb 100 viasrc 0 viadrn 0
    }
}

# LANES
# A lane runs from its terminal to its track, or straight across the channel
# where the NMOS and PMOS terminals in one column share the net.
foreach key [array names lanes] {
    lassign [split $key ,] r
    set net [string range $key [string length $r,] end]
    set routed [needs_track $r $net]
    set sides {}
    foreach entry $lanes($key) { lappend sides [lindex $entry 1] }
    if {"p" ni $sides} {
        set jumper [expr {$ntop($r) + 0.6}]
    } elseif {"n" ni $sides} {
        set jumper [expr {$pbottom($r) - 0.6}]
    } else {
        set jumper [expr {($ntop($r) + $pbottom($r)) / 2.0}]
    }
    set xs [positions $r $net]
    foreach x $xs {
        set ys {}
        set metal 0
        foreach entry $lanes($key) {
            lassign $entry ex side kind
            if {abs($ex - $x) > 0.001 || $side eq "f"} continue
            set metal 1
            switch $side,$kind {
                n,sd { lappend ys [expr {$ntop($r) - 0.1}] }
                n,gate { lappend ys [expr {$ntop($r) + 0.2}] }
                p,sd { lappend ys [expr {$pbottom($r) + 0.1}] }
                p,gate { lappend ys [expr {$pbottom($r) - 0.25}] }
            }
        }
        if {!$metal} continue
        if {$routed} {
            set ty [track_y $r $net]
            lappend ys [expr {$ty - 0.13}] [expr {$ty + 0.13}]
            via1 $x $ty
        } elseif {[llength $xs] > 1} {
            lappend ys [expr {$jumper - 0.07}] [expr {$jumper + 0.07}]
        }
        rect metal1 [expr {$x - 0.07}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.07}] [tcl::mathfunc::max {*}$ys]
    }
    if {!$routed && [llength $xs] > 1} {
        rect metal1 [expr {[lindex $xs 0] - 0.07}] [expr {$jumper - 0.07}] [expr {[lindex $xs end] + 0.07}] [expr {$jumper + 0.07}]
    }
}

# channel tracks on metal2
# Vias of one net on neighbouring lanes share their pads.
foreach key [array names lanes] {
    lassign [split $key ,] r
    set net [string range $key [string length $r,] end]
    if {![needs_track $r $net]} continue
    lassign [span $r $net] from to
    set ty [track_y $r $net]
    rect metal2 $from [expr {$ty - 0.07}] $to [expr {$ty + 0.07}]
    set xs [positions $r $net]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs [expr {$i - 1}]]
        set x2 [lindex $xs $i]
        if {$x2 - $x1 > 0.5} continue
        rect metal1 [expr {$x1 - 0.13}] [expr {$ty - 0.16}] [expr {$x2 + 0.13}] [expr {$ty + 0.16}]
        rect metal2 [expr {$x1 - 0.16}] [expr {$ty - 0.13}] [expr {$x2 + 0.16}] [expr {$ty + 0.13}]
    }
}

# feeds between the rows on metal3
foreach item $feeds {
    lassign $item net x rows
    set ys {}
    foreach r $rows {
        set ty [track_y $r $net]
        via2 $x $ty
        lappend ys $ty
    }
    rect metal3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# RAILS, TAPS AND WELLS
# vss rails reach further left and vddd rails further right, so one metal1
# strap at each end joins the rows without crossing the other rail. A tap
# strip runs under every rail.
set left 1e9
set right -1e9
foreach dev $devices {
    set left [expr {min($left, [lindex $dev 2] - 1.0)}]
    set right [expr {max($right, [lindex $dev 2] + 1.0)}]
}

proc tap {kind x1 x2 y} {
    rect ${kind}subdiff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.12}]} {$x + 0.17 <= $x2 - 0.12} {set x [expr {$x + 0.5}]} {
        rect ${kind}sc $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        rect viali $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
}

foreach r {1 2} {
    rect metal1 [expr {$left - 1.0}] [expr {$vss_y($r) - 0.24}] $right [expr {$vss_y($r) + 0.24}]
    rect metal1 $left [expr {$vdd_y($r) - 0.24}] [expr {$right + 1.0}] [expr {$vdd_y($r) + 0.24}]
    tap p $left $right $vss_y($r)
    tap n $left $right $vdd_y($r)
    rect nwell [expr {$left - 0.3}] [expr {$pbottom($r) - 0.6}] [expr {$right + 0.3}] [expr {$vdd_y($r) + 0.5}]
}
rect metal1 [expr {$left - 1.0}] [expr {$vss_y(1) - 0.24}] [expr {$left - 0.52}] $vss_y(2)
rect metal1 [expr {$right + 0.52}] $vdd_y(1) [expr {$right + 1.0}] [expr {$vdd_y(2) + 0.24}]

# PORTS
foreach {net r} {ref 1 meas 1 up 1 dn 1 dnb 1 hold 2 fine 2 rst 2 trk 2 finel 2} {
    pin $net metal2 [expr {[lindex [span $r $net] 0] + 0.03}] [track_y $r $net] signal
}
pin vddd metal1 [expr {$right + 0.76}] $vdd_y(1) power
pin vss metal1 [expr {$left - 0.76}] $vss_y(1) ground

# OUTPUT
select top cell
expand
file mkdir build/layout
gds write build/layout/pfd.gds
quit -noprompt
