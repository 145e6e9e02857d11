if {![info exists cell]} { set cell pump }
cellname create $cell
load $cell
snap internal
units microns

# BIAS DIODE AND BYPASS SIZES
# w and l as in spice/pump.spice at ratio 36, on the 5 nm grid
set pdsrc {2 0.25}
set pdswi {1.22 0.18}
set pdcas {0.92 0.35}
set pdcasb {1.5 1}
set pdlvl {5 0.35}
set ndsrc {1.25 0.5}
set ndswi {0.42 0.25}
set ndcas {0.43 0.25}
set ndcasb {1 3}
set pcbias {24 20}
set pccas {20 20}
set ncbias {24 20}
set nccas {20 10}

# HELPERS
proc um {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Strips are 0.23 um wide on a 0.48 um pitch at the least, so via1 pads are
# drawn narrow across the strip and long along it.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# The kit's via helpers read the box in internal units.
array set cut {via2 0.28 via3 0.32}
proc via {kind x y} {
    set half [expr {$::cut($kind) / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    units internal
    sky130::${kind}_draw
    units microns
}

# Metal3 and metal4 pads that a stack passes through, or ends on when asked,
# are drawn at their minimum area.
proc stack {x y from to {end 0}} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 1} { via1 $x $y } else { via via$level $x $y }
        if {$level >= 2 && ($end || $level + 1 < $to)} {
            rect metal[expr {$level + 1}] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc pin {name layer x y use} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
    port use $use
}

# DEVICES
# A device is made once by the kit's generator and placed by its centre. Its
# ring half-sizes come from the generated cell's FIXED_BBOX, and the strip
# pitch and gate pad offsets are the generator's for these sizes.
proc fet {kind type w l nf args} {
    units internal
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf {*}$args]
    units microns
    set bbox [cellname property $name FIXED_BBOX]
    set ::kind($kind) [dict create name $name type $type w $w l $l nf $nf \
        hx [lindex $bbox 2] hy [lindex $bbox 3] \
        pitch [expr {max($l, 0.19) + 0.29}] \
        gap [expr {[string match p* $type] ? 0.205 : 0.16}] \
        pad [expr {max(0.145, ($l - 0.04) / 2.0)}]]
}

proc put {id kind x y} {
    set ::dev($id) $::kind($kind)
    box 0 0 0 0
    getcell [d $id name] child 0 0 parent [um $x] [um $y]
    dict set ::dev($id) x $x
    dict set ::dev($id) y $y
}

proc k {kind key} { return [dict get $::kind($kind) $key] }

proc d {id key} { return [dict get $::dev($id) $key] }
proc sx {id k} { return [expr {[d $id x] + ($k - [d $id nf] / 2.0) * [d $id pitch]}] }
proc fx {id f} { return [expr {[sx $id $f] + [d $id pitch] / 2.0}] }
proc top {id} { return [expr {[d $id y] + [d $id hy]}] }
proc bottom {id} { return [expr {[d $id y] - [d $id hy]}] }

# centre of the gate pads on one side
proc pad_y {id side} {
    set offset [expr {[d $id w] / 2.0 + [d $id gap] + 0.115}]
    return [expr {$side eq "t" ? [d $id y] + $offset : [d $id y] - $offset}]
}

# bar of one side: inner and outer edge
proc bar {id side} {
    set inner [expr {[d $id w] / 2.0 + 0.8}]
    set outer [expr {max([d $id w] / 2.0 + 1.1, [d $id hy] + 0.2)}]
    if {$side eq "t"} { return [list [expr {[d $id y] + $inner}] [expr {[d $id y] + $outer}]] }
    return [list [expr {[d $id y] - $inner}] [expr {[d $id y] - $outer}]]
}

# Strips go up (t) or down (b) on metal2 to a bar beyond the gate pads. A bar
# listed in tie also takes via1 onto the ring's metal1 side.
proc comb {id dirs {tie {}}} {
    set y [d $id y]
    foreach side {t b} {
        set xs {}
        for {set k 0} {$k <= [d $id nf]} {incr k} {
            if {[string index $dirs $k] ne $side} continue
            set x [sx $id $k]
            lappend xs $x
            via1 $x $y
            lassign [bar $id $side] inner outer
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $outer
        }
        dict set ::dev($id) dirs $dirs
        if {$xs eq {}} continue
        lassign [bar $id $side] inner outer
        set left [expr {[lindex $xs 0] - 0.13}]
        set right [expr {[lindex $xs end] + 0.13}]
        rect metal2 $left $inner $right $outer
        dict set ::dev($id) $side [list $left $right $inner $outer]
        if {[lsearch $tie $side] >= 0} {
            set ring [expr {$side eq "t" ? [top $id] : [bottom $id]}]
            foreach x $xs { via1 $x $ring }
        }
    }
}

# Gate strap over the pads of the listed fingers on one side, taken to metal3
# at x. The strap runs between the strip ends and the bar.
proc gate {id side fingers {x {}}} {
    set y [pad_y $id $side]
    set pad [d $id pad]
    set left [expr {[fx $id [lindex $fingers 0]] - $pad}]
    set right [expr {[fx $id [lindex $fingers end]] + $pad}]
    if {$x ne ""} {
        set left [expr {min($left, $x - 0.16)}]
        set right [expr {max($right, $x + 0.16)}]
    }
    rect metal1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
    if {$x ne ""} { stack $x $y 1 3 }
    return $y
}

# Lone gate pads are widened to the metal1 minimum area.
proc pads {args} {
    foreach id $args {
        for {set f 0} {$f < [d $id nf]} {incr f} {
            set x [fx $id $f]
            foreach side {t b} {
                set y [pad_y $id $side]
                rect metal1 [expr {$x - 0.185}] [expr {$y - 0.115}] [expr {$x + 0.185}] [expr {$y + 0.115}]
            }
        }
    }
}

# A dummy finger's pad joins the outer strip next to it.
proc dummy {id f side} {
    set y [pad_y $id $side]
    set pad [d $id pad]
    set outer [expr {$f == 0 ? 0 : [d $id nf]}]
    set xs [sx $id $outer]
    set xp [fx $id $f]
    rect metal1 [expr {min($xs - 0.115, $xp - $pad)}] [expr {$y - 0.115}] [expr {max($xs + 0.115, $xp + $pad)}] [expr {$y + 0.115}]
    set end [expr {[d $id y] + ($side eq "t" ? 1 : -1) * ([d $id w] / 2.0 - 0.05)}]
    rect metal1 [expr {$xs - 0.115}] $end [expr {$xs + 0.115}] $y
}

# Strips alternate from the generator's first drain, with optional outer
# dummies whose strips take the source side.
proc alternate {nf first second {dummies 0}} {
    set dirs ""
    for {set k 0} {$k <= $nf} {incr k} {
        if {$dummies && ($k == 0 || $k == $nf)} {
            append dirs $second
        } else {
            append dirs [expr {$k % 2 ? $second : $first}]
        }
    }
    return $dirs
}

proc fingers {from to {step 1}} {
    set list {}
    for {set f $from} {$f <= $to} {incr f $step} { lappend list $f }
    return $list
}

# metal4 between two metal3 pads or lines at x
proc riser {x y1 y2} {
    rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via via3 $x $y1
    via via3 $x $y2
}

# metal3 line between two x at y
proc line {x1 x2 y} {
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# ring sides joined on metal1 between two rows
proc ring_join {upper lower} {
    set half [expr {min([d $upper hx], [d $lower hx]) - 0.025}]
    set x [d $upper x]
    rect metal1 [expr {$x - $half}] [expr {[bottom $upper] + 0.115}] [expr {$x + $half}] [expr {[top $lower] - 0.115}]
}

proc well_join {upper lower} {
    set half [expr {min([d $upper hx], [d $lower hx]) + 0.265}]
    set x [d $upper x]
    rect nwell [expr {$x - $half}] [bottom $upper] [expr {$x + $half}] [top $lower]
}

# metal2 between the facing bars of two rows
proc bar_join {upper lower} {
    lassign [d $upper b] l1 r1 i1 o1
    lassign [d $lower t] l2 r2 i2 o2
    rect metal2 [expr {min($l1, $l2)}] $o2 [expr {max($r1, $r2)}] $o1
}

# inverter-style column: P on the lower rail, N under the upper one. The
# join sits at the left end of the two bars' overlap, and its x is returned
# for the vias that take the output away.
proc column_join {lower upper} {
    lassign [d $lower t] l1 r1 i1 o1
    lassign [d $upper b] l2 r2 i2 o2
    set x [expr {max($l1, $l2) + 0.13}]
    rect metal2 [expr {$x - 0.13}] $i1 [expr {$x + 0.13}] $i2
    return $x
}

# gate pad of a one-finger device jogged right to a via stack at height y
proc gate_jog {id side y to {reach 1.1}} {
    set x [fx $id 0]
    set yp [pad_y $id $side]
    set xv [expr {$x + $reach}]
    set sense [expr {$reach > 0 ? 1 : -1}]
    rect metal1 [expr {$x - 0.145}] [expr {min($y, $yp) - 0.115}] [expr {$x + 0.145}] [expr {max($y, $yp) + 0.115}]
    rect metal1 [expr {$x - 0.145 * $sense}] [expr {$y - 0.13}] [expr {$xv + 0.16 * $sense}] [expr {$y + 0.13}]
    stack $xv $y 1 $to 1
    return $xv
}

# Gates shorter than 0.35 um with several fingers have their pads on
# alternate sides (odd fingers on top). Both straps rise to a metal3 patch at
# the right end. Each strap's via sits on a strip that leaves the other way.
proc straps {id} {
    set nf [d $id nf]
    set odd [fingers 1 [expr {$nf - 1}] 2]
    set even [fingers 0 [expr {$nf - 1}] 2]
    set high $nf
    set low [expr {$nf - 1}]
    if {[string index [d $id dirs] $nf] eq "t"} { lassign [list $low $high] high low }
    set yt [gate $id t $odd [sx $id $high]]
    set yb [gate $id b $even [sx $id $low]]
    rect metal3 [expr {[sx $id [expr {$nf - 1}]] - 0.19}] $yb [expr {[sx $id $nf] + 0.19}] $yt
}

# metal1 from the nearest pad on one side to x
proc pad_reach {id side x} {
    set best {}
    for {set f 0} {$f < [d $id nf]} {incr f} {
        if {[d $id nf] > 1 && ($f % 2) != ($side eq "t")} continue
        if {$best eq "" || abs([fx $id $f] - $x) < abs([fx $id $best] - $x)} { set best $f }
    }
    set y [pad_y $id $side]
    set xf [fx $id $best]
    rect metal1 [expr {min($x, $xf) - 0.145}] [expr {$y - 0.115}] [expr {max($x, $xf) + 0.145}] [expr {$y + 0.115}]
}

# gate joined from the lower device's top pad to the upper device's bottom pad
proc gate_column {lower upper y to} {
    set x [d $lower x]
    foreach id [list $lower $upper] {
        if {[d $id nf] > 1} { straps $id }
    }
    pad_reach $lower t $x
    pad_reach $upper b $x
    rect metal1 [expr {$x - 0.145}] [expr {[pad_y $lower t] - 0.115}] [expr {$x + 0.145}] [expr {[pad_y $upper b] + 0.115}]
    set xv [expr {$x + 1.1}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$xv + 0.16}] [expr {$y + 0.13}]
    stack $xv $y 1 $to 1
    return $xv
}

# DEVICE KINDS
# stack of a leg
fet psrc pfet_01v8 2 0.25 38 viagt 100 viagb 100
fet pswi pfet_01v8 2 0.18 22 viagt 100 viagb 100
fet pcas pfet_01v8_lvt 1.5 0.35 22 viagt 100 viagb 100
fet ncas nfet_01v8_lvt 0.7 0.25 22 viagt 100 viagb 100
fet nswi nfet_01v8 0.5 0.15 22 viagt 100 viagb 100
fet nsrc nfet_01v8 1.25 0.5 38 viagt 100 viagb 100

# up drive, P on the lower rail and N under the upper one
# The wide stages are folded into fingers of 3 um (P) and 1.5 um (N), which
# keeps the block short and the joins between its rows a few microns long.
# The kick dummy is two tall fingers, so leg 2 clears the range drivers.
fet nandp pfet_01v8 2.25 0.15 1 viagb 100
fet upinv1p pfet_01v8 3 0.15 4 viagb 100
fet upinv2p pfet_01v8 3 0.15 4 viagb 100
fet kickp pfet_01v8 4.585 0.5 2 viagb 100
fet clamppfet pfet_01v8_lvt 2 0.35 1 viagb 100
fet nandn nfet_01v8 1.5 0.15 2 viagt 100
fet upinv1n nfet_01v8 1.5 0.15 3 viagt 100
fet upinv2n nfet_01v8 1.5 0.15 4 viagt 100
fet clampnfet nfet_01v8_lvt 1 0.15 1 viagt 100

# down drive, N on the upper rail and P on the lower one
# The NOR's P devices and the last P stage are folded as well.
fet norn nfet_01v8 1.3 0.15 1 viagt 100
fet dninv1n nfet_01v8 1.75 0.15 1 viagt 100
fet dninv2n nfet_01v8 2.75 0.15 1 viagt 100
fet kickn nfet_01v8 5 1 1 viagt 100
fet norp pfet_01v8 2.25 0.15 3 viagb 100
fet dninv1p pfet_01v8 3.2 0.15 1 viagb 100
fet dninv2p pfet_01v8 2.5 0.15 4 viagb 100

# ROWS
# Rings of a stack are 1.2 um apart, centre to centre. vx runs in the band of
# 2 x 1.5 um between the P and N stacks.
set ring_gap 1.2
set band 1.5
set yC [expr {$band + [k pcas hy]}]
set yB [expr {$yC + [k pcas hy] + $ring_gap + [k pswi hy]}]
set yA [expr {$yB + [k pswi hy] + $ring_gap + [k psrc hy]}]
set yD [expr {-$band - [k ncas hy]}]
set yE [expr {$yD - [k ncas hy] - $ring_gap - [k nswi hy]}]
set yF [expr {$yE - [k nswi hy] - $ring_gap - [k nsrc hy]}]

# Driver blocks start 1 um from the outer rings of the stack, so that their
# bars clear the source rows' bars. The up block is 14 um tall because the
# range and clamp drivers above the diode column need six crossing lines
# between their rows. The down block keeps the height of its first drawing,
# on which its crossing lines were placed.
set vdd_up [expr {$yA + [k psrc hy] + 1.0}]
set vss_up [expr {$vdd_up + 14.0}]
set p_row 0
foreach part {clamppfet nandp upinv1p upinv2p kickp} { set p_row [expr {max($p_row, 2 * [k $part hy])}] }
set vss_dn [expr {$yF - [k nsrc hy] - 1.0}]
set vdd_dn [expr {$vss_dn - 12.58}]
set dn_p_row 0
foreach part {clamppfet norp dninv1p dninv2p} { set dn_p_row [expr {max($dn_p_row, 2 * [k $part hy])}] }

# heights of the nets that cross the driver columns
# Up block levels sit between the P bars (5 um) and the N bars (10.6 um).
set y_pgate [expr {$vdd_up + 5.6}]
set y_upd [expr {$vdd_up + 6.6}]
set y_upn [expr {$vdd_up + 7.6}]
set y_up [expr {$vdd_up + 8.6}]
set y_en [expr {$vdd_up + 8.6}]
set y_clampn_up [expr {$vdd_up + 6.6}]
set y_dnb [expr {$vdd_dn + 6.2}]
set y_ngate [expr {$vdd_dn + 6.8}]
set y_dnor [expr {$vdd_dn + 7.0}]
set y_dnd [expr {$vdd_dn + 7.8}]
set y_enb [expr {$vdd_dn + 8.6}]
set y_nmid [expr {$vdd_dn + 8.2}]
set y_clampp_dn [expr {$vdd_dn + 4.3}]
set half_leg 15.8

# LEG
# One leg centred on x. The pads where its inputs and vref leave are kept in
# ::leg(n) for the lines above and below.
proc leg {n x {first 0}} {
    global yA yB yC yD yE yF vdd_up vss_up vss_dn vdd_dn
    global y_upn y_up y_en y_pgate y_upd y_clampn_up p_row
    global y_dnb y_ngate y_dnor y_dnd y_enb y_nmid y_clampp_dn half_leg dn_p_row

    # current path
    put $n.psrc psrc $x $yA
    put $n.pswi pswi $x $yB
    put $n.pcas pcas $x $yC
    put $n.ncas ncas $x $yD
    put $n.nswi nswi $x $yE
    put $n.nsrc nsrc $x $yF

    # Source rows carry one dummy finger at each end, with its gate on the rail.
    comb $n.psrc [alternate 38 b t 1] t
    comb $n.pswi [alternate 22 b t]
    comb $n.pcas [alternate 22 b t]
    comb $n.ncas [alternate 22 t b]
    comb $n.nswi [alternate 22 t b]
    comb $n.nsrc [alternate 38 t b 1] b
    dummy $n.psrc 0 b
    dummy $n.psrc 37 t
    dummy $n.nsrc 0 b
    dummy $n.nsrc 37 b

    foreach {upper lower} {psrc pswi pswi pcas ncas nswi nswi nsrc} {
        ring_join $n.$upper $n.$lower
        bar_join $n.$upper $n.$lower
    }
    well_join $n.psrc $n.pswi
    well_join $n.pswi $n.pcas

    # gates: ibp, pgate and ibpc above vx, ibnc, ngate and ibn below
    set yt [gate $n.psrc t [fingers 1 35 2] [sx $n.psrc 34]]
    set yb [gate $n.psrc b [fingers 2 36 2] [sx $n.psrc 35]]
    rect metal3 [expr {[sx $n.psrc 34] - 0.19}] $yb [expr {[sx $n.psrc 35] + 0.19}] $yt
    set yt [gate $n.pswi t [fingers 1 21 2] [sx $n.pswi 20]]
    set yb [gate $n.pswi b [fingers 0 20 2] [sx $n.pswi 21]]
    rect metal3 [expr {[sx $n.pswi 20] - 0.19}] $yb [expr {[sx $n.pswi 21] + 0.19}] $yt
    set yt [gate $n.pcas t [fingers 0 21] [sx $n.pcas 20]]
    pads $n.pcas
    rect metal3 [expr {[sx $n.pcas 20] - 0.19}] $yC [expr {[sx $n.pcas 20] + 0.19}] $yt
    set yt [gate $n.ncas t [fingers 1 21 2] [sx $n.ncas 21]]
    set yb [gate $n.ncas b [fingers 0 20 2] [sx $n.ncas 20]]
    rect metal3 [expr {[sx $n.ncas 20] - 0.19}] $yb [expr {[sx $n.ncas 21] + 0.19}] $yt
    set yt [gate $n.nswi t [fingers 1 21 2] [sx $n.nswi 21]]
    set yb [gate $n.nswi b [fingers 0 20 2] [sx $n.nswi 20]]
    rect metal3 [expr {[sx $n.nswi 20] - 0.19}] $yb [expr {[sx $n.nswi 21] + 0.19}] $yt
    set yb [gate $n.nsrc b [fingers 1 36] [sx $n.nsrc 20]]
    rect metal3 [expr {[sx $n.nsrc 20] - 0.19}] $yb [expr {[sx $n.nsrc 20] + 0.19}] $yF

    # vx: the P and N cascode drains meet on a short metal2 strip and rise to
    # the metal3 line. The strip is kept narrow because every square micron
    # of vx lowers the gain.
    lassign [d $n.pcas b] l1 r1 i1 o1
    lassign [d $n.ncas t] l2 r2 i2 o2
    rect metal2 [expr {$x - 1.5}] $o2 [expr {$x + 1.5}] $o1
    foreach xv [list [expr {$x - 1.0}] $x [expr {$x + 1.0}]] { via via2 $xv 0 }
    rect metal3 [expr {$x - $half_leg}] -0.3 [expr {$x + $half_leg}] 0.3

    # bias lines run through every leg
    foreach y [list $yA $yC $yD $yF] {
        rect metal3 [expr {$x - $half_leg}] [expr {$y - 0.165}] [expr {$x + $half_leg}] [expr {$y + 0.165}]
    }

    # UP DRIVE
    set c0 [expr {$x - 13.0}]
    set c1 [expr {$x - 8.4}]
    set c2 [expr {$x - 4.8}]
    set c3 [expr {$x - 1.3}]
    set c4 [expr {$x + 2.7}]
    set c5 [expr {$x + 6.6}]
    foreach {id kind column} {clampp clamppfet 0 p1 nandp 1 p2 nandp 2 p3 upinv1p 3 p4 upinv2p 4 kp kickp 5} {
        put $n.$id $kind [set c$column] [expr {$vdd_up + [k $kind hy]}]
    }
    foreach {id kind column} {clampn clampnfet 0 n1 nandn 1 n2 nandn 2 n3 upinv1n 3 n4 upinv2n 4} {
        put $n.$id $kind [set c$column] [expr {$vss_up - [k $kind hy]}]
    }
    comb $n.clampp tb
    comb $n.clampn bt
    comb $n.p1 tb b
    comb $n.n1 [alternate 2 b t]
    comb $n.p2 tb b
    comb $n.n2 [alternate 2 t b] t
    comb $n.p3 [alternate 4 t b] b
    comb $n.n3 [alternate 3 b t] t
    comb $n.p4 [alternate 4 t b] b
    comb $n.n4 [alternate 4 b t] t
    comb $n.kp ttt
    set j1 [column_join $n.p1 $n.n1]
    set j3 [column_join $n.p3 $n.n3]
    set j4 [column_join $n.p4 $n.n4]
    column_join $n.clampp $n.clampn

    # up and en
    set xu [gate_column $n.p1 $n.n1 $y_up 3]
    set xe [gate_column $n.p2 $n.n2 $y_en 3]
    dict set ::leg($n) up [list $xu $y_up]
    dict set ::leg($n) en [list $xe $y_en]

    # The always-on leg takes en from the vddd bar of its source row.
    if {$first} {
        lassign [d $n.psrc t] l r i o
        set yt [expr {($i + $o) / 2.0}]
        stack $xe $yt 2 4
        riser $xe $yt $y_en
    }

    # upn: both NAND drains to the first inverter
    set xg [gate_column $n.p3 $n.n3 $y_upn 3]
    via via2 $j1 $y_upn
    lassign [d $n.p2 t] l r i o
    rect metal2 [expr {[sx $n.p2 0] - 0.13}] $i [expr {[sx $n.p2 0] + 0.13}] [expr {$y_upn + 0.19}]
    via via2 [sx $n.p2 0] $y_upn
    rect metal3 [expr {$j1 - 0.19}] [expr {$y_upn - 0.165}] $xg [expr {$y_upn + 0.165}]

    # ups: the NAND's series node. The lower N device's bar runs out on
    # metal2 and rises between the columns, clear of its gate patch.
    lassign [d $n.n1 t] l r i o
    set y1 [expr {($i + $o) / 2.0}]
    via via2 [sx $n.n1 1] $y1
    lassign [d $n.n2 b] l r i o
    set xs [expr {($c1 + $c2) / 2.0}]
    rect metal2 [expr {$xs - 0.2}] [expr {min($i, $o)}] $r [expr {max($i, $o)}]
    set y2 [expr {($i + $o) / 2.0}]
    via via2 $xs $y2
    rect metal3 [expr {[sx $n.n1 1] - 0.19}] [expr {$y1 - 0.165}] [expr {$xs + 0.19}] [expr {$y1 + 0.165}]
    rect metal3 [expr {$xs - 0.19}] $y2 [expr {$xs + 0.19}] $y1

    # upd: first inverter to the second and to the kick dummy
    set xg [gate_column $n.p4 $n.n4 $y_upd 3]
    via via2 $j3 $y_upd
    lassign [d $n.kp t] l r i o
    rect metal2 $l $i $r [expr {$y_upd + 0.19}]
    via via2 [sx $n.kp 0] $y_upd
    rect metal3 [expr {$j3 - 0.19}] [expr {$y_upd - 0.165}] [expr {[sx $n.kp 0] + 0.19}] [expr {$y_upd + 0.165}]

    # The kick dummy's gate drops to the ibp line on metal3.
    set xk [fx $n.kp 0]
    set yk [gate $n.kp b [fingers 0 1] $xk]
    rect metal3 [expr {$xk - 0.19}] $yA [expr {$xk + 0.19}] $yk

    # pgate: second inverter down to the switch on metal4
    set xp $j4
    stack $xp $y_pgate 2 4
    rect metal4 [expr {$xp - 0.2}] $yB [expr {$xp + 0.2}] $y_pgate
    via via3 $xp $yB
    rect metal3 [expr {$xp - 0.19}] [expr {$yB - 0.165}] [expr {[sx $n.pswi 21] + 0.19}] [expr {$yB + 0.165}]

    # clamps of pmid: gates and vref
    # Every leg input ends on a pad close to the outer rail, to keep its
    # drop from the line above short.
    set y_clampp_up [pad_y $n.clampn b]
    set xcn [gate_jog $n.clampp t $y_clampn_up 3 1.5]
    set xcp [gate_jog $n.clampn b $y_clampp_up 3 -1.3]
    dict set ::leg($n) clampn_up [list $xcn $y_clampn_up]
    dict set ::leg($n) clampp_up [list $xcp $y_clampp_up]
    set xr [expr {[sx $n.clampp 1] + 0.36}]
    lassign [d $n.clampp b] l r i o
    set y1 [expr {($i + $o) / 2.0}]
    rect metal2 $l [expr {min($i, $o) - 0.05}] [expr {$xr + 0.14}] [expr {max($i, $o) + 0.05}]
    via via2 $xr $y1
    lassign [d $n.clampn t] l r i o
    set y2 [expr {($i + $o) / 2.0}]
    rect metal2 $l [expr {min($i, $o) - 0.05}] [expr {$xr + 0.14}] [expr {max($i, $o) + 0.05}]
    via via2 $xr $y2
    rect metal3 [expr {$xr - 0.19}] $y1 [expr {$xr + 0.19}] $y2
    dict set ::leg($n) vref_up [list $xr $y2]

    # pmid from between the switch and the cascode up to the clamps
    lassign [d $n.pswi b] l r i o
    set xm [sx $n.clampp 0]
    rect metal2 [expr {$xm - 0.13}] $o [expr {$l + 0.3}] [expr {$o + 0.3}]
    lassign [d $n.clampp t] l r i o2
    rect metal2 [expr {$xm - 0.13}] $o [expr {$xm + 0.13}] $i
    # DOWN DRIVE
    # The folded NOR is wider than the NAND, so this block has its own columns.
    set c1 [expr {$x - 9.2}]
    set c2 [expr {$x - 4.9}]
    set c3 [expr {$x - 0.9}]
    foreach {id kind column} {cnn clampnfet 0 m1 norn 1 m2 norn 2 m3 dninv1n 3 m4 dninv2n 4 kn kickn 5} {
        put $n.$id $kind [set c$column] [expr {$vss_dn - [k $kind hy]}]
    }
    foreach {id kind column} {cnp clamppfet 0 q1 norp 1 q2 norp 2 q3 dninv1p 3 q4 dninv2p 4} {
        put $n.$id $kind [set c$column] [expr {$vdd_dn + [k $kind hy]}]
    }
    comb $n.cnn bt
    comb $n.cnp tb
    comb $n.m1 bt t
    comb $n.q1 [alternate 3 t b]
    comb $n.m2 bt t
    comb $n.q2 [alternate 6 t b] b
    comb $n.m3 bt t
    comb $n.q3 tb b
    comb $n.m4 bt t
    comb $n.q4 [alternate 4 t b] b
    comb $n.kn bb
    set j1 [column_join $n.q1 $n.m1]
    set j3 [column_join $n.q3 $n.m3]
    set j4 [column_join $n.q4 $n.m4]
    column_join $n.cnp $n.cnn

    # dnb and enb
    set xd [gate_column $n.q1 $n.m1 $y_dnb 3]
    set xe [gate_column $n.q2 $n.m2 $y_enb 3]
    dict set ::leg($n) dnb [list $xd $y_dnb]
    dict set ::leg($n) enb [list $xe $y_enb]
    if {$first} {
        lassign [d $n.nsrc b] l r i o
        set yb [expr {($i + $o) / 2.0}]
        stack $xe $yb 2 4
        riser $xe $yb $y_enb
    }

    # dtop: the NOR's series node
    lassign [d $n.q1 b] l r i o
    set y1 [expr {($i + $o) / 2.0}]
    via via2 [sx $n.q1 1] $y1
    lassign [d $n.q2 t] l r i o
    set y2 [expr {($i + $o) / 2.0}]
    via via2 [sx $n.q2 0] $y2
    rect metal3 [expr {[sx $n.q1 1] - 0.19}] [expr {$y1 - 0.165}] [expr {[sx $n.q2 0] + 0.19}] [expr {$y1 + 0.165}]
    rect metal3 [expr {[sx $n.q2 0] - 0.19}] $y1 [expr {[sx $n.q2 0] + 0.19}] $y2

    # dnor: both NOR drains to the first inverter
    set xg [gate_column $n.q3 $n.m3 $y_dnor 3]
    via via2 $j1 $y_dnor
    lassign [d $n.m2 b] l r i o
    rect metal2 [expr {[sx $n.m2 0] - 0.13}] [expr {$y_dnor - 0.19}] [expr {[sx $n.m2 0] + 0.13}] $i
    via via2 [sx $n.m2 0] $y_dnor
    rect metal3 [expr {$j1 - 0.19}] [expr {$y_dnor - 0.165}] $xg [expr {$y_dnor + 0.165}]

    # dnd: first inverter to the second and to the kick dummy
    set xg [gate_column $n.q4 $n.m4 $y_dnd 3]
    via via2 $j3 $y_dnd
    via via2 [sx $n.kn 0] $y_dnd
    rect metal3 [expr {$j3 - 0.19}] [expr {$y_dnd - 0.165}] [expr {[sx $n.kn 0] + 0.19}] [expr {$y_dnd + 0.165}]

    # The kick dummy's gate rises to the ibn line on metal3.
    set yk [pad_y $n.kn t]
    set pad [d $n.kn pad]
    set xk [fx $n.kn 0]
    rect metal1 [expr {$xk - $pad}] [expr {$yk - 0.115}] [expr {$xk + $pad}] [expr {$yk + 0.115}]
    stack $xk $yk 1 3
    rect metal3 [expr {$xk - 0.19}] $yk [expr {$xk + 0.19}] $yF

    # ngate: second inverter up to the switch on metal4
    set xp $j4
    stack $xp $y_ngate 2 4
    rect metal4 [expr {$xp - 0.2}] $y_ngate [expr {$xp + 0.2}] $yE
    via via3 $xp $yE
    rect metal3 [expr {$xp - 0.19}] [expr {$yE - 0.165}] [expr {[sx $n.nswi 21] + 0.19}] [expr {$yE + 0.165}]

    # clamps of nmid: gates and vref
    set y_clampn_dn [pad_y $n.cnp t]
    set xcp [gate_jog $n.cnn b $y_clampp_dn 3 -1.3]
    set xcn [gate_jog $n.cnp t $y_clampn_dn 3 1.5]
    dict set ::leg($n) clampp_dn [list $xcp $y_clampp_dn]
    dict set ::leg($n) clampn_dn [list $xcn $y_clampn_dn]
    set xr [expr {[sx $n.cnp 1] + 0.36}]
    lassign [d $n.cnn t] l r i o
    set y1 [expr {($i + $o) / 2.0}]
    rect metal2 $l [expr {min($i, $o) - 0.05}] [expr {$xr + 0.14}] [expr {max($i, $o) + 0.05}]
    via via2 $xr $y1
    lassign [d $n.cnp b] l r i o
    set y2 [expr {($i + $o) / 2.0}]
    rect metal2 $l [expr {min($i, $o) - 0.05}] [expr {$xr + 0.14}] [expr {max($i, $o) + 0.05}]
    via via2 $xr $y2
    rect metal3 [expr {$xr - 0.19}] $y2 [expr {$xr + 0.19}] $y1
    dict set ::leg($n) vref_dn [list $xr $y2]

    # nmid crosses the source row on metal4 to the clamps
    lassign [d $n.ncas b] l r i o
    set xm [expr {$l + 0.3}]
    stack $xm $o 2 4
    set xc [sx $n.cnp 0]
    rect metal4 [expr {$xm - 0.25}] [expr {$y_nmid - 0.25}] [expr {$xm + 0.25}] $o
    rect metal4 [expr {$xc - 0.25}] [expr {$y_nmid - 0.25}] [expr {$xm + 0.25}] [expr {$y_nmid + 0.25}]
    stack $xc $y_nmid 2 4

    # wells and rails
    set left [expr {$c0 - 1.3}]
    rect nwell $left [expr {[top $n.psrc] - 0.265}] [expr {$c5 + [k kickp hx] + 0.3}] [expr {$vdd_up + $p_row + 0.265}]
    rect nwell $left [expr {$vdd_dn - 0.265}] [expr {$c4 + [k dninv2p hx] + 0.3}] [expr {$vdd_dn + $dn_p_row + 0.265}]
    foreach y [list $vss_up $vdd_dn] {
        rect metal1 [expr {$x - $half_leg}] [expr {$y - 0.115}] [expr {$x + $half_leg}] [expr {$y + 0.115}]
    }
    rect metal1 [expr {$x - $half_leg}] [expr {[top $n.psrc] - 0.115}] [expr {$x + $half_leg}] [expr {$vdd_up + 0.115}]
    rect metal1 [expr {$x - $half_leg}] [expr {[bottom $n.nsrc] + 0.115}] [expr {$x + $half_leg}] [expr {$vss_dn - 0.115}]
    pads $n.clampp $n.clampn $n.p1 $n.p2
    pads $n.cnn $n.cnp $n.m1 $n.m2 $n.m3 $n.q3 $n.m4
}

# BIAS DIODES
# The diode stack sits between legs 2 and 3, each row level with the legs'
# rows. Its source fingers have a dummy on each side.
fet pdsrc pfet_01v8 {*}$pdsrc 6 viagt 100 viagb 100
fet pdswi pfet_01v8 {*}$pdswi 4 viagt 100 viagb 100
fet pdcas pfet_01v8_lvt {*}$pdcas 4 viagt 100 viagb 100
fet pdcasb pfet_01v8_lvt {*}$pdcasb 1 viagt 100 viagb 100
fet pdlvl pfet_01v8_lvt {*}$pdlvl 3 viagt 100 viagb 100
fet ndcas nfet_01v8_lvt {*}$ndcas 2 viagt 100 viagb 100
fet ndcasb nfet_01v8_lvt {*}$ndcasb 1 viagt 100 viagb 100
fet ndswi nfet_01v8 {*}$ndswi 2 viagt 100 viagb 100
fet ndsrc nfet_01v8 {*}$ndsrc 4 viagt 100 viagb 100

# range and clamp drivers
fet finep pfet_01v8 1 0.15 1 viagb 100
fet finen nfet_01v8 0.5 0.15 1 viagt 100
fet clampdrvp pfet_01v8 3 0.15 1 viagb 100
fet clampdrvn nfet_01v8 1.5 0.15 1 viagt 100

# bypass capacitors
fet pcbias pfet_01v8 {*}$pcbias 1 viagt 100 viagb 100
fet pccas pfet_01v8 {*}$pccas 1 viagt 100 viagb 100
fet ncbias nfet_01v8 {*}$ncbias 1 viagt 100 viagb 100
fet nccas nfet_01v8 {*}$nccas 1 viagt 100 viagb 100

# diode column: metal4 rails for the held-on switch gates at x_vss and x_vdd,
# and the trunks that carry the drivers' outputs to the lower lines
set x_vss -3.0
set x_vdd 3.0
set x_vref -1.5
set x_clampp -0.5
set x_finelb 0.5
set x_clampn 1.5
set x_ibn 2.3

proc diodes {} {
    global yA yB yC yD yE yF x_vss x_vdd x_ibn
    put d.psrc pdsrc 0 $yA
    put d.pswi pdswi 0 $yB
    put d.pcas pdcas 0 $yC
    put d.pcasb pdcasb 5.0 $yC

    # The drop device stands left of the switch row, its gate pads level with
    # the switch's vss pads, so one strap takes both to the vss rail.
    set y_lvl [expr {[pad_y d.pswi b] + [lindex $::pdlvl 0] / 2.0 + [k pdlvl gap] + 0.115}]
    put d.plvl pdlvl -5.0 $y_lvl
    put d.ncas ndcas 0 $yD
    put d.ncasb ndcasb 4.6 $yD
    put d.nswi ndswi 0 $yE
    put d.nsrc ndsrc 0 $yF

    comb d.psrc [alternate 6 b t 1] t
    comb d.pswi [alternate 4 b t]
    comb d.pcas [alternate 4 t b]
    comb d.pcasb bt t
    comb d.ncas [alternate 2 b t]
    comb d.ncasb tb b
    comb d.nswi [alternate 2 t b]
    comb d.nsrc [alternate 4 t b 1] b
    dummy d.psrc 0 b
    dummy d.psrc 5 t
    dummy d.nsrc 0 b
    dummy d.nsrc 3 b
    foreach {upper lower} {psrc pswi pswi pcas ncas nswi nswi nsrc} {
        ring_join d.$upper d.$lower
        bar_join d.$upper d.$lower
    }
    well_join d.psrc d.pswi
    well_join d.pswi d.pcas
    pads d.pcasb d.ncasb

    # Gates shorter than 0.35 um have their pads on alternate sides, as in the
    # legs, so both straps rise to one metal3 patch over the device.
    set yt [gate d.psrc t {1 3} [sx d.psrc 2]]
    set yb [gate d.psrc b {2 4} [sx d.psrc 3]]
    rect metal3 [expr {[sx d.psrc 2] - 0.19}] $yb [expr {[sx d.psrc 3] + 0.19}] $yt
    set yt [gate d.pswi t {1 3} [sx d.pswi 2]]
    set yb [gate d.pswi b {0 2} [sx d.pswi 1]]
    rect metal3 [expr {[sx d.pswi 1] - 0.19}] $yb [expr {[sx d.pswi 2] + 0.19}] $yt
    set yt [gate d.ncas t 1 [sx d.ncas 2]]
    set yb [gate d.ncas b 0 [sx d.ncas 1]]
    rect metal3 [expr {[sx d.ncas 1] - 0.19}] $yb [expr {[sx d.ncas 2] + 0.19}] $yt
    gate d.nswi t 1

    # ibn and ibpc gates, pads on one side
    set yb [gate d.nsrc b [fingers 1 2] [sx d.nsrc 2]]
    rect metal3 [expr {[sx d.nsrc 2] - 0.19}] $yb [expr {[sx d.nsrc 2] + 0.19}] $yF
    set yt [gate d.pcas t [fingers 0 3] [sx d.pcas 1]]
    rect metal3 [expr {[sx d.pcas 1] - 0.19}] $yC [expr {[sx d.pcas 1] + 0.19}] $yt
    pads d.pcas

    # The cascode diodes sit on their own lines: drain through the strip's
    # via, gate through a pad.
    stack [sx d.pcasb 0] $yC 2 3
    set yt [gate d.pcasb t 0 [fx d.pcasb 0]]
    rect metal3 [expr {[fx d.pcasb 0] - 0.19}] $yC [expr {[fx d.pcasb 0] + 0.19}] $yt
    stack [sx d.ncasb 0] $yD 2 3
    set yb [gate d.ncasb b 0 [fx d.ncasb 0]]
    rect metal3 [expr {[fx d.ncasb 0] - 0.19}] $yb [expr {[fx d.ncasb 0] + 0.19}] $yD

    # their rings reach the rails on metal1
    rect metal1 [expr {5.0 - 0.5}] [top d.pcasb] [expr {5.0 + 0.5}] [top d.psrc]
    rect metal1 [expr {4.6 - 0.5}] [bottom d.nsrc] [expr {4.6 + 0.5}] [bottom d.ncasb]

    # The P cascode's drain (pcd) runs left on metal2 to the drop device's
    # sources, whose drains meet ibp where their strips cross its line. The N
    # cascode's drain drops to ibn.
    comb d.plvl [alternate 3 t b]
    lassign [d d.pcas b] l r i o
    set x_pcd [sx d.plvl 3]
    rect metal2 [expr {$x_pcd - 0.2}] $o $r $i
    lassign [d d.plvl b] l2 r2 i2 o2
    rect metal2 [expr {$x_pcd - 0.2}] $o [expr {$x_pcd + 0.13}] $i2
    foreach k {0 2} { via via2 [sx d.plvl $k] $yA }
    gate d.plvl b [fingers 0 2] $x_vss
    pads d.plvl
    rect metal1 [expr {[d d.plvl x] - 0.5}] [top d.plvl] [expr {[d d.plvl x] + 0.5}] [top d.psrc]
    rect nwell [expr {[d d.plvl x] - [d d.plvl hx] - 0.265}] [expr {[bottom d.plvl] - 0.265}] -1.7 [top d.psrc]
    lassign [d d.ncas t] l r i o
    rect metal2 $l $i [expr {$x_ibn + 0.2}] $o
    rect metal2 [expr {$x_ibn - 0.2}] $yF [expr {$x_ibn + 0.2}] $o
    via via2 $x_ibn $yF

    # held-on switch gates to the metal4 rails
    gate_jog d.pswi b [pad_y d.pswi b] 4 [expr {$x_vss - [fx d.pswi 0]}]
    foreach side {t b} {
        gate_jog d.nswi $side [pad_y d.nswi $side] 4 [expr {$x_vdd - [fx d.nswi 0]}]
    }
}

# ONE LEG ALONE
if {$cell eq "pump_leg"} {
    leg 1 0
    set ends {}
    foreach {name use} {up signal en signal dnb signal enb signal clampn_up signal clampp_up signal
                        clampn_dn signal clampp_dn signal vref_up signal vref_dn signal} {
        lassign [dict get $::leg(1) $name] x y
        pin [lindex [split $name _] 0] metal3 $x $y $use
    }
    pin ibp metal3 [sx 1.psrc 35] $yA signal
    pin ibpc metal3 [sx 1.pcas 20] $yC signal
    pin ibnc metal3 [sx 1.ncas 20] $yD signal
    pin ibn metal3 [sx 1.nsrc 20] $yF signal
    pin vx metal3 0 0 signal
    pin vddd metal1 0 $vdd_up power
    pin vddd metal1 0 $vdd_dn power
    pin vss metal1 0 $vss_up ground
    pin vss metal1 0 $vss_dn ground
    puts "ROWS yA $yA yB $yB yC $yC yD $yD yE $yE yF $yF vdd_up $vdd_up vss_up $vss_up vss_dn $vss_dn vdd_dn $vdd_dn"
}

# PUMP
if {$cell eq "pump"} {
    set half_diode 7.5
    set ::legs [list [expr {-$half_diode - 3 * $half_leg}] [expr {-$half_diode - $half_leg}] \
                   [expr {$half_diode + $half_leg}] [expr {$half_diode + 3 * $half_leg}]]
    set legs $::legs
    foreach n {1 2 3 4} x $legs { leg $n $x [expr {$n == 1}] }
    diodes
    lassign $legs x1 x2 x3 x4

    # rails, bias lines and vx through the diode column
    set top_a [expr {$yA + [k psrc hy]}]
    set bottom_f [expr {$yF - [k nsrc hy]}]
    rect metal1 -$half_diode [expr {$top_a - 0.115}] $half_diode [expr {$vdd_up + 0.115}]
    rect metal1 -$half_diode [expr {$vss_dn - 0.115}] $half_diode [expr {$bottom_f + 0.115}]
    foreach y [list $vss_up $vdd_dn] {
        rect metal1 -$half_diode [expr {$y - 0.115}] $half_diode [expr {$y + 0.115}]
    }
    foreach y [list $yA $yC $yD $yF] {
        rect metal3 -$half_diode [expr {$y - 0.165}] $half_diode [expr {$y + 0.165}]
    }
    rect metal3 -$half_diode -0.3 $half_diode 0.3
    rect nwell [expr {$x1 - 14.3}] [expr {$top_a - 0.265}] [expr {$x4 + 7.7}] [expr {$vdd_up + $p_row + 0.265}]

    # diode column rails on metal4
    stack $x_vss $vss_up 1 4
    stack $x_vss $vss_dn 1 4
    rect metal4 [expr {$x_vss - 0.2}] $vss_dn [expr {$x_vss + 0.2}] $vss_up
    stack $x_vdd $vdd_up 1 4
    stack $x_vdd $vdd_dn 1 4
    rect metal4 [expr {$x_vdd - 0.2}] $vdd_dn [expr {$x_vdd + 0.2}] $vdd_up

    # RANGE AND CLAMP DRIVERS
    # finel to finelb, rst to rstb, rstb to clampp and clampp to clampn, each
    # an inverter column on the upper driver rails
    set y_finelb [expr {$vdd_up + 4.0}]
    set y_rstb [expr {$vdd_up + 5.0}]
    set y_clampp [expr {$vdd_up + 6.0}]
    set y_clampn [expr {$vdd_up + 7.0}]
    set y_finel [expr {$vdd_up + 9.0}]
    set y_rst [expr {$vdd_up + 10.0}]
    foreach {id p nkind x} {fine finep finen -13.4 rstb finep finen -9.8 clp clampdrvp clampdrvn -6.2 cln clampdrvp clampdrvn 5.4} {
        put c.${id}p $p $x [expr {$vdd_up + [k $p hy]}]
        put c.${id}n $nkind $x [expr {$vss_up - [k $nkind hy]}]
        comb c.${id}p tb b
        comb c.${id}n bt t
        column_join c.${id}p c.${id}n
        pads c.${id}p c.${id}n
    }
    set x_finel [gate_column c.finep c.finen $y_finel 3]
    set x_rst [gate_column c.rstbp c.rstbn $y_rst 3]
    set x_rstb [gate_column c.clpp c.clpn $y_rstb 3]
    set x_clampp_in [gate_column c.clnp c.clnn $y_clampp 3]

    # the legs' clamp gates sit at the same offsets as these sources
    set t_clampp [expr {[lindex [dict get $::leg(1) clampp_up] 0] - $x1}]
    set t_clampn [expr {[lindex [dict get $::leg(1) clampn_up] 0] - $x1}]

    via via2 [sx c.finep 0] $y_finelb
    line [expr {[sx c.finep 0] - 0.19}] [expr {$x_finelb + 0.25}] $y_finelb
    via via2 [sx c.rstbp 0] $y_rstb
    line [expr {[sx c.rstbp 0] - 0.19}] [expr {$x_rstb + 0.25}] $y_rstb
    via via2 [sx c.clpp 0] $y_clampp
    line [expr {$t_clampp - 0.25}] [expr {$x_clampp_in + 0.25}] $y_clampp
    via via2 [sx c.clnp 0] $y_clampn
    line [expr {$t_clampn - 0.25}] [expr {[sx c.clnp 0] + 0.19}] $y_clampn

    # LINES ABOVE AND BELOW
    # H trees from a source at the middle of each trunk give every leg the
    # same length of clampp and clampn. vref and the range lines are static
    # and run straight. up and dnb run innermost, next to their driver
    # blocks, because their load is the pfd's and their risers are shortest
    # there. Lines of different nets are 2 um apart.
    set base [expr {$vss_up + 1.2}]
    set y_vref_top [expr {$base + 2.0}]
    set y_finel_top [expr {$base + 3.0}]
    set y_pin_top [expr {$base + 9.4}]
    set base [expr {$vdd_dn - 1.2}]
    set y_vref_low [expr {$base - 2.0}]
    set y_finelb_low [expr {$base - 3.0}]
    set y_feed_clampn [expr {$base - 4.0}]
    set y_feed_clampp [expr {$base - 7.0}]

    proc htree {name part branch trunk} {
        lassign $::legs x1 x2 x3 x4
        lassign [dict get $::leg(1) $part] xp
        set t [expr {$xp - $x1}]
        line [expr {$x1 + $t - 0.2}] [expr {$x2 + $t + 0.2}] $branch
        line [expr {$x3 + $t - 0.2}] [expr {$x4 + $t + 0.2}] $branch
        set m12 [expr {($x1 + $x2) / 2.0 + $t}]
        set m34 [expr {($x3 + $x4) / 2.0 + $t}]
        line [expr {$m12 - 0.2}] [expr {$m34 + 0.2}] $trunk
        riser $m12 $branch $trunk
        riser $m34 $branch $trunk
        foreach n {1 2 3 4} {
            lassign [dict get $::leg($n) $part] x y
            riser $x $y $branch
        }
        return [list $t $trunk]
    }
    # up and dnb run straight across the legs, fed at the middle. An H tree
    # would add 30 um of wire, and the skew between legs on this line is
    # under 1 ps.
    proc feed {part y} {
        lassign $::legs x1 x2 x3 x4
        lassign [dict get $::leg(1) $part] xp
        set t [expr {$xp - $x1}]
        line [expr {$x1 + $t - 0.2}] [expr {$x4 + $t + 0.2}] $y
        foreach n {1 2 3 4} {
            lassign [dict get $::leg($n) $part] x yp
            riser $x $yp $y
        }
        return [list $t $y]
    }
    set base [expr {$vss_up + 1.2}]
    set up_source [feed up $base]
    lassign [htree clampn clampn_up [expr {$base + 4.0}] [expr {$base + 4.8}]] x y
    riser $x $y_clampn $y
    lassign [htree clampp clampp_up [expr {$base + 6.8}] [expr {$base + 7.6}]] x y
    riser $x $y_clampp $y
    set base [expr {$vdd_dn - 1.2}]
    set dnb_source [feed dnb $base]
    lassign [htree clampn clampn_dn [expr {$base - 5.0}] [expr {$base - 5.8}]] x y
    riser $x_clampn $y_clampn $y_feed_clampn
    line [expr {$x - 0.2}] [expr {$x_clampn + 0.2}] $y_feed_clampn
    riser $x $y_feed_clampn $y
    lassign [htree clampp clampp_dn [expr {$base - 8.0}] [expr {$base - 8.8}]] x y
    riser $x_clampp $y_clampp $y_feed_clampp
    line [expr {$x - 0.2}] [expr {$x_clampp + 0.2}] $y_feed_clampp
    riser $x $y_feed_clampp $y

    # vref climbs from each clamp pair on metal4, over the up and dnb lines
    set xs {}
    foreach n {1 2 3 4} {
        lassign [dict get $::leg($n) vref_up] x y
        riser $x $y $y_vref_top
        lassign [dict get $::leg($n) vref_dn] x y
        riser $x $y_vref_low $y
        lappend xs $x
    }
    line [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}] $y_vref_top
    line [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}] $y_vref_low
    riser $x_vref $y_vref_top $y_vref_low

    # finel and finelb to legs 2 to 4
    lassign [dict get $::leg(2) en] xe
    lassign [dict get $::leg(4) en] xl
    line [expr {min($xe, $x_finel) - 0.2}] [expr {$xl + 0.2}] $y_finel_top
    riser $x_finel $y_finel $y_finel_top
    riser $x_finelb $y_finelb $y_finelb_low
    line [expr {min($xe, $x_finelb) - 0.2}] [expr {$xl + 0.2}] $y_finelb_low
    foreach n {2 3 4} {
        lassign [dict get $::leg($n) en] x y
        riser $x $y $y_finel_top
        lassign [dict get $::leg($n) enb] x y
        riser $x $y $y_finelb_low
    }

    # rst comes down on metal4 from the top edge
    rect metal4 [expr {$x_rst - 0.2}] $y_rst [expr {$x_rst + 0.2}] $y_pin_top
    via via3 $x_rst $y_rst

    # BYPASS CAPACITORS
    # P gate capacitors left of leg 1 on the vddd rail, N ones right of leg 4
    # on the vss rail
    set xp [expr {$x1 - $half_leg - 2.0 - [k pcbias hx]}]
    set xn [expr {$x4 + $half_leg + 2.0 + [k ncbias hx]}]
    put c.pbias pcbias $xp [expr {$vdd_up + [k pcbias hy]}]
    put c.pcas pccas $xp [expr {$top_a - [k pccas hy]}]
    put c.nbias ncbias $xn [expr {$vss_dn - [k ncbias hy]}]
    put c.ncas nccas [expr {$x4 + $half_leg + 2.0 + [k nccas hx]}] [expr {$bottom_f + [k nccas hy]}]
    comb c.pbias bb b
    comb c.pcas tt t
    comb c.nbias tt t
    comb c.ncas bb b
    set edge [expr {$xp - [k pcbias hx]}]
    rect metal1 $edge [expr {$top_a - 0.115}] [expr {$x1 - $half_leg}] [expr {$vdd_up + 0.115}]
    rect nwell [expr {$edge - 0.265}] $top_a [expr {$xp + [k pcbias hx] + 0.265}] $vdd_up
    set edge [expr {$xn + [k ncbias hx]}]
    rect metal1 [expr {$x4 + $half_leg}] [expr {$vss_dn - 0.115}] $edge [expr {$bottom_f + 0.115}]

    set yg [gate c.pbias b 0 $xp]
    rect metal3 [expr {$xp - 0.19}] $yA [expr {$xp + 0.19}] $yg
    set yg [gate c.pcas b 0 $xp]
    rect metal3 [expr {$xp - 0.19}] $yg [expr {$xp + 0.19}] $yC
    foreach y [list $yA $yC] {
        rect metal3 [expr {$xp - 0.19}] [expr {$y - 0.165}] [expr {$x1 - $half_leg}] [expr {$y + 0.165}]
    }
    set yg [gate c.nbias t 0 $xn]
    rect metal3 [expr {$xn - 0.19}] $yg [expr {$xn + 0.19}] $yF
    set xc [d c.ncas x]
    set yg [gate c.ncas t 0 $xc]
    rect metal3 [expr {$xc - 0.19}] $yD [expr {$xc + 0.19}] $yg
    rect metal3 [expr {$x4 + $half_leg}] [expr {$yF - 0.165}] [expr {$xn + 0.19}] [expr {$yF + 0.165}]
    rect metal3 [expr {$x4 + $half_leg}] [expr {$yD - 0.165}] [expr {$xc + 0.19}] [expr {$yD + 0.165}]

    # PORTS
    pin up metal3 {*}$up_source signal
    pin dnb metal3 {*}$dnb_source signal
    pin rst metal4 $x_rst $y_pin_top signal
    pin finel metal3 $xl $y_finel_top signal
    pin vx metal3 0 0 signal
    pin vref metal3 $x_vref $y_vref_top signal
    pin ibp metal3 -5.0 $yA signal
    pin ibpc metal3 -5.0 $yC signal
    pin ibn metal3 -5.0 $yF signal
    pin ibnc metal3 -5.0 $yD signal
    pin vddd metal1 0 $vdd_up power
    pin vss metal1 0 $vss_dn ground
}

# OUTPUT
select top cell
expand
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
