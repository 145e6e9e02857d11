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

# The kit's generators and via helpers read the box in internal units.
proc device {type x y args} {
    units internal
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    units microns
    box 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}

array set cut {via1 0.26 via2 0.28 via3 0.32}
proc via {kind x y} {
    set half [expr {$::cut($kind) / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    units internal
    sky130::${kind}_draw
    units microns
}

proc pin {name layer x y use} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
    port use $use
}

# PLACEMENT
# Each row has a channel of metal2 tracks with the NMOS below and the PMOS
# above, aligned to it, and metal1 under and over them reaches the rails.
# Every device is a single finger with the generator's guard ring. Its drain
# and source leave sideways to lanes over the ring's sides, which reach the
# channel on metal1 from the NMOS and on metal3 from the PMOS, so NMOS and
# PMOS lanes never meet. Devices are only recorded here and drawn once the
# tracks are known.
set row 1
array set ncur {1 2.0 2 2.0}
array set pcur {1 2.0 2 2.0}
set reserved {}
set mirror 0
set axis 0
set devices {}
set feeds {}
array set lanes {}

proc lane {net x} {
    if {$net in {vss vddd}} return
    lappend ::lanes($::row,$net) $x
}

proc place {kind d g s w l} {
    upvar #0 ${kind}cur cursor
    set span [expr {$l + 2.4}]
    set start $cursor($::row)
    foreach gap $::reserved {
        lassign $gap from to
        if {$start < $to && $start + $span > $from} { set start $to }
    }
    set cursor($::row) [expr {$start + $span}]
    set x [expr {$start + $span / 2.0}]
    set side 1
    if {$::mirror} {
        set x [expr {2.0 * $::axis - $x}]
        set side -1
    }
    set offset [expr {$side * ($l / 2.0 + 0.79)}]
    lappend ::devices [list $::row $kind $x $w $l $d $g $s $side]
    lane $d [expr {$x - $offset}]
    lane $g $x
    lane $s [expr {$x + $offset}]
}
proc nmos {d g s w {l 0.15}} { place n $d $g $s $w $l }
proc pmos {d g s w {l 0.15}} { place p $d $g $s $w $l }

proc align {} {
    set end [expr {max($::ncur($::row), $::pcur($::row))}]
    set ::ncur($::row) $end
    set ::pcur($::row) $end
}

# A feed is an empty column in every row, where a metal4 line joins the
# net's tracks in the rows listed.
proc feed {net rows} {
    align
    set start $::ncur($::row)
    lappend ::reserved [list $start [expr {$start + 1.0}]]
    lappend ::feeds [list $net [expr {$start + 0.5}] $rows]
    foreach r $rows { lappend ::lanes($r,$net) [expr {$start + 0.5}] }
    set ::ncur($::row) [expr {$start + 1.0}]
    set ::pcur($::row) [expr {$start + 1.0}]
}

# CELLS
# Sizes as in spice/pfd.spice: NMOS width, PMOS width, length.
array set size {
    inv {0.42 0.84 0.15}
    inv2 {0.84 1.68 0.15}
    inv4 {1.68 3.36 0.15}
    drive {4.2 5.04 0.15}
    drive_b {2.8 8 0.15}
    inbuf {3.36 6.72 0.3}
    slow {0.42 0.84 0.85}
}

proc gate {kind a y} {
    lassign $::size($kind) wn wp l
    nmos $y $a vss $wn $l
    pmos $y $a vddd $wp $l
    align
}

proc nand2 {name a b y} {
    nmos $y $a $name.mid 1.68
    nmos $name.mid $b vss 1.68
    pmos $y $a vddd 0.84
    pmos $y $b vddd 0.84
    align
}

proc oai21 {name a b c y} {
    nmos $y $a $name.mid 0.84
    nmos $y $b $name.mid 1.68
    nmos $name.mid $c vss 1.68
    pmos $name.top $a vddd 1.68
    pmos $y $b $name.top 1.68
    pmos $y $c vddd 0.84
    align
}

proc dff {name d ck q} {
    gate inv $ck $name.ckb
    nmos $d $name.ckb $name.m1 0.42
    pmos $d $ck $name.m1 0.42
    align
    gate inv $name.m1 $name.m2
    gate inv $name.m2 $name.m3
    nmos $name.m3 $ck $name.m1 0.42
    pmos $name.m3 $name.ckb $name.m1 0.42
    align
    nmos $name.m2 $ck $name.s1 0.42
    pmos $name.m2 $name.ckb $name.s1 0.42
    align
    gate inv $name.s1 $q
    gate inv $q $name.s3
    nmos $name.s3 $name.ckb $name.s1 0.42
    pmos $name.s3 $ck $name.s1 0.42
    align
}

proc master {name ck mb r m} {
    nmos $m $mb $name.mid 0.42
    nmos $name.mid $ck vss 0.42
    nmos $m $r vss 3.36
    pmos $name.top $ck vddd 1.68
    pmos $name.top $mb vddd 0.84
    pmos $m $r $name.top 1.68
    align
}

proc slave {name ck m q rb qb} {
    nmos $qb $ck $name.set 3.36
    nmos $name.set $m vss 3.36
    nmos $qb $q $name.keep 0.42
    nmos $name.keep $rb vss 0.42
    pmos $qb $m vddd 5.04
    pmos $name.hold $q vddd 0.42
    pmos $qb $ck $name.hold 0.42
    align
}

proc clear {name a b c y} {
    nmos $y $a $name.mid 1.68
    nmos $name.mid $b vss 1.68
    nmos $y $c vss 0.42
    pmos $name.top $a vddd 0.84
    pmos $name.top $b vddd 0.84
    pmos $y $c $name.top 1.68
    align
}

# ROW 1, PHASE DETECTOR
# The meas half is the ref half mirrored about the clear driver, device for
# device, so both paths see the same wires.
proc detector {side in inb ck phase m mb q qb out outbi outb clear_in other} {
    gate inv2 $in $phase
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
detector up ref refb refck phasec mup mupb qup qupb up upbi upb clearup dn
feed rsti {1 2}
set axis [expr {$ncur(1) + 1.2 + 0.075}]
set half [llength $devices]
set mirror 1
array set ncur {1 2.0}
array set pcur {1 2.0}
detector dn meas measb measck dummy mdn mdnb qdn qdnb dn dnbi dnb cleardn up
set mirror 0
set ncur(1) [expr {$axis - 1.275}]
set pcur(1) $ncur(1)
gate inv4 clearb clear

# Pair every net of the meas half with its ref twin, device by device.
array set twin {}
for {set i 0} {$i < $half} {incr i} {
    foreach k {5 6 7} {
        set twin([lindex $devices [expr {$half + $i}] $k]) [lindex $devices $i $k]
    }
}

# ROW 2, DELAY CHAIN, HOLD AND RANGE LATCHES
# The hold register sits left of the phasec feed, so that the chain starts
# at the feed and early stays short.
set row 2
array set ncur {2 -26.05}
array set pcur {2 -26.05}
gate inv hold holdb
gate inv holdb holdi
dff hr holdi early heldnext
gate inv2 phasec early
gate inv2 early phasebb
gate slow early chain3
gate slow chain3 chain4
gate inv chain4 chain5
gate inv chain5 phasea
gate inv phasea phaseab
nand2 rn phasea phasec rstb
gate inv4 rstb rst
gate inv2 rstb rsti
oai21 tg phaseab phasebb heldb trkb
gate inv4 trkb trk
dff hl heldnext phasea held
gate inv held heldb
gate inv fine fineb
gate inv fineb finei
dff fr finei rsti finelq
gate inv finelq finelb
gate inv2 finelb finel

# TRACKS
# Tracks are packed from the left in each channel. The nets that cross the
# axis have their own tracks, and each meas net takes its ref twin's track.
proc span {r net} {
    set xs [lsort -real $::lanes($r,$net)]
    return [list [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
}

proc pack {r fixed} {
    set ends {}
    foreach net $fixed {
        set ::track($r,$net) [llength $ends]
        lappend ends 1e9
    }
    set order {}
    foreach key [array names ::lanes $r,*] {
        set net [string range $key [string length $r,] end]
        if {$net in $fixed || [info exists ::twin($net)]} continue
        lappend order [list [lindex [span $r $net] 0] $net]
    }
    foreach item [lsort -real -index 0 $order] {
        lassign $item from net
        set found -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.6 < $from} { set found $t; break }
        }
        if {$found < 0} {
            set found [llength $ends]
            lappend ends 0
        }
        lset ends $found [lindex [span $r $net] 1]
        set ::track($r,$net) $found
    }
    foreach key [array names ::lanes $r,*] {
        set net [string range $key [string length $r,] end]
        if {[info exists ::twin($net)] && $net ni $fixed} {
            set ::track($r,$net) $::track($r,$::twin($net))
        }
    }
    return [llength $ends]
}

# clear and clearb switch in opposite directions, so rsti and an empty track
# keep them apart from each other and from up.
set tracks(1) [pack 1 {clear rsti clearb - up dn}]
array unset twin
array set twin {}
set tracks(2) [pack 2 {}]

# Row heights from the widest devices and the track count
set base 0.0
foreach r {1 2} {
    set widest(n) 0; set widest(p) 0
    foreach dev $devices {
        lassign $dev dr kind x w
        if {$dr == $r} { set widest($kind) [expr {max($widest($kind), $w)}] }
    }
    set vss_y($r) $base
    set channel($r) [expr {$base + $widest(n) + 1.365}]
    set vdd_y($r) [expr {$channel($r) + 0.6 * ($tracks($r) - 1) + 1.6 + $widest(p)}]
    set ntop($r) [expr {$base + $widest(n) + 0.63}]
    set pbottom($r) [expr {$vdd_y($r) - $widest(p) - 0.655}]
    set base [expr {$vdd_y($r) + 2.5}]
}
proc track_y {r net} { return [expr {$::channel($r) + 0.6 * $::track($r,$net)}] }

# DEVICES
foreach dev $devices {
    lassign $dev r kind x w l d g s side
    set strip [expr {$side * ($l / 2.0 + 0.145)}]
    set offset [expr {$side * ($l / 2.0 + 0.79)}]
    if {$kind eq "n"} {
        set y [expr {$ntop($r) - $w / 2.0}]
        device nfet_01v8 $x $y w $w l $l nf 1 botc 0 viagb 100
        rect metal1 [expr {$x - $l / 2.0 - 0.69}] $vss_y($r) [expr {$x + $l / 2.0 + 0.69}] [expr {$y - $w / 2.0 - 0.63}]
        set middle [expr {$y - 0.155}]
        foreach {net sign} [list $d -1 $s 1] {
            set xs [expr {$x + $sign * $strip}]
            set xl [expr {$x + $sign * $offset}]
            if {$net eq "vss"} {
                rect metal1 [expr {$xs - 0.115}] $vss_y($r) [expr {$xs + 0.115}] $middle
                continue
            }
            set ty [track_y $r $net]
            rect metal1 $xs [expr {$middle - 0.115}] $xl [expr {$middle + 0.115}]
            rect metal1 [expr {$xl - 0.115}] [expr {$middle - 0.115}] [expr {$xl + 0.115}] [expr {$ty + 0.13}]
            via via1 $xl $ty
        }
        set ty [track_y $r $g]
        rect metal1 [expr {$x - 0.145}] [expr {$y + $w / 2.0 + 0.005}] [expr {$x + 0.145}] [expr {$ty + 0.13}]
        via via1 $x $ty
    } else {
        set y [expr {$pbottom($r) + $w / 2.0}]
        device pfet_01v8 $x $y w $w l $l nf 1 topc 0 viagt 100
        rect metal1 [expr {$x - $l / 2.0 - 0.69}] [expr {$y + $w / 2.0 + 0.655}] [expr {$x + $l / 2.0 + 0.69}] $vdd_y($r)
        set middle [expr {$y + 0.18}]
        foreach {net sign} [list $d -1 $s 1] {
            set xs [expr {$x + $sign * $strip}]
            set xl [expr {$x + $sign * $offset}]
            if {$net eq "vddd"} {
                rect metal1 [expr {$xs - 0.115}] $middle [expr {$xs + 0.115}] $vdd_y($r)
                continue
            }
            set ty [track_y $r $net]
            rect metal1 $xs [expr {$middle - 0.115}] $xl [expr {$middle + 0.115}]
            via via1 $xl $middle
            via via2 $xl $middle
            rect metal3 [expr {$xl - 0.15}] $ty [expr {$xl + 0.15}] $middle
            via via2 $xl $ty
        }
        set ty [track_y $r $g]
        set yg [expr {$y - $w / 2.0 - 0.14}]
        via via1 $x $yg
        via via2 $x $yg
        rect metal3 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $yg
        via via2 $x $ty
    }
}

# channel tracks on metal2
foreach key [array names lanes] {
    lassign [split $key ,] r
    set net [string range $key [string length $r,] end]
    lassign [span $r $net] from to
    set ty [track_y $r $net]
    rect metal2 $from [expr {$ty - 0.15}] $to [expr {$ty + 0.15}]
}

# feeds between the rows on metal4
foreach item $feeds {
    lassign $item net x rows
    set ys {}
    foreach r $rows {
        set ty [track_y $r $net]
        via via2 $x $ty
        via via3 $x $ty
        rect metal3 [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$ty + 0.25}]
        lappend ys $ty
    }
    rect metal4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# RAILS AND WELLS
# vss rails reach further left and vddd rails further right, so one metal1
# strap at each end joins the rows without crossing the other rail.
set left 0
set right 0
foreach dev $devices {
    set left [expr {min($left, [lindex $dev 2] - 2.0)}]
    set right [expr {max($right, [lindex $dev 2] + 2.0)}]
}
foreach r {1 2} {
    rect metal1 [expr {$left - 1.0}] [expr {$vss_y($r) - 0.3}] [expr {$right + 1.0}] [expr {$vss_y($r) + 0.115}]
    rect metal1 [expr {$left + 1.0}] [expr {$vdd_y($r) - 0.115}] [expr {$right + 3.0}] [expr {$vdd_y($r) + 0.3}]
    set low 1e9; set from 1e9; set to -1e9
    foreach dev $devices {
        lassign $dev dr kind x w l
        if {$dr != $r || $kind ne "p"} continue
        set low [expr {min($low, $pbottom($r) - 0.92)}]
        set from [expr {min($from, $x - $l / 2.0 - 0.98)}]
        set to [expr {max($to, $x + $l / 2.0 + 0.98)}]
    }
    rect nwell $from $low $to [expr {$vdd_y($r) + 0.265}]
}
rect metal1 [expr {$left - 1.0}] [expr {$vss_y(1) - 0.3}] [expr {$left - 0.5}] $vss_y(2)
rect metal1 [expr {$right + 2.5}] $vdd_y(1) [expr {$right + 3.0}] [expr {$vdd_y(2) + 0.3}]

# PORTS
foreach {net r} {ref 1 meas 1 up 1 dn 1 dnb 1 hold 2 fine 2 rst 2 trk 2 finel 2} {
    pin $net metal2 [expr {[lindex [span $r $net] 0] + 0.03}] [track_y $r $net] signal
}
pin vddd metal1 [expr {$right + 2.75}] $vdd_y(1) power
pin vss metal1 [expr {$left - 0.75}] $vss_y(1) ground

# OUTPUT
select top cell
expand
file mkdir build/layout
gds write build/layout/pfd.gds
quit -noprompt
