cellname create sampler
load sampler
snap internal
units microns

# HELPERS
proc um {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# The kit's generators and via helpers read the box in internal units.
proc place_device {orientation type x y args} {
    units internal
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    units microns
    box 0 0 0 0
    getcell $name {*}$orientation child 0 0 parent [um $x] [um $y]
    return $name
}
proc device {type x y args} { return [place_device {} $type $x $y {*}$args] }

# Mirrored left to right: drain strip on the right, source on the left
proc device_mirrored {type x y args} { return [place_device h $type $x $y {*}$args] }

proc mim {side x y {flip 0}} {
    units internal
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    units microns
    box 0 0 0 0
    if {$flip} {
        getcell $name h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $name child 0 0 parent [um $x] [um $y]
    }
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

# MIM CAPACITORS
# A MIM's metal3 plate reaches w/2 + 0.93 either side of its centre and l/2 + 0.2
# above and below. The top plate is metal4 over capm, and the bottom plate
# reaches metal4 through the via3 column on its right edge (the left edge on
# the mirrored CREF2).
set chold_x 4.39;   set cap_y 9.115
set cint_x 17.225
set cref_y 29.7
set cref1_x 12.03;  set cref2_x 38.09
mim 6.92 $chold_x $cap_y
mim 11.03 $cint_x $cap_y
mim 22.2 $cref1_x $cref_y
mim 22.2 $cref2_x $cref_y 1

# bottom plates to the vss line between the rows
rect metal4 8.28 12.6 8.76 16.4
rect metal4 23.17 14.7 23.65 16.4
rect metal4 23.56 15.6 24.04 18.5
rect metal4 26.08 15.6 26.56 18.5
rect metal4 8.28 15.6 26.56 16.4

# top plates of CREF1 and CREF2 joined above the row
rect metal4 10.0 40.5 10.8 42.2
rect metal4 39.2 40.5 40.0 42.2
rect metal4 10.0 41.4 40.0 42.2

# vh and vx leave their plates downwards and run under the row
rect metal4 2.0 -1.5 2.8 5.9
rect metal4 2.0 -1.5 38.3 -0.7
rect metal4 15.0 1.6 15.8 3.9
rect metal4 15.0 1.6 27.6 2.4

# SWITCHES
# Every device in the row is centred at y = 9. The strip, gate-contact and ring
# offsets used below are the generator's own for these sizes, read once from
# the generated cells. Stacks that carry metal3 stay more than 1.5 um from
# every MIM bottom plate.
set row 9.0
set c1 30.4;  set c2 34.4;  set c3 37.9
set c4 41.1;  set c5 44.6;  set c6 48.6
device nfet_01v8_lvt $c1 $row w 7 l 0.15 nf 4 viagb 100
device nfet_01v8_lvt $c2 $row w 7 l 0.15 nf 2 viagb 100
device nfet_01v8_lvt $c3 $row w 3 l 0.15 nf 2 viagb 100
device nfet_01v8_lvt $c4 $row w 3 l 0.15 nf 1 botc 0 viagb 100
device pfet_01v8_lvt $c5 $row w 6 l 0.35 nf 2 viagb 100
device pfet_01v8_lvt $c6 $row w 6 l 0.35 nf 1 botc 0 viagb 100

# signal tracks on metal2 across the row
set vx_y 10.0;  set vh_y 8.0;  set vref_y 6.5
rect metal2 27.05 [expr {$vx_y - 0.15}] [expr {$c5 + 0.77}] [expr {$vx_y + 0.15}]
rect metal2 [expr {$c3 - 0.15}] [expr {$vh_y - 0.15}] [expr {$c6 + 0.13}] [expr {$vh_y + 0.15}]
rect metal2 28.25 [expr {$vref_y - 0.15}] [expr {$c1 + 0.61}] [expr {$vref_y + 0.15}]

# vh, vx and vref come down from metal4 on metal3 columns. vh rises under the
# hold gate, away from the vx column and the vx strips of the reset switch.
via via3 $c3 -1.1
rect metal3 [expr {$c3 - 0.2}] -1.1 [expr {$c3 + 0.2}] $vh_y
via via2 $c3 $vh_y
via via3 27.2 2.0
rect metal3 27.0 2.0 27.4 $vx_y
via via2 27.2 $vx_y
rect metal4 28.0 15.6 28.8 18.9
via via3 28.4 16.0
rect metal3 28.2 $vref_y 28.6 16.0
via via2 28.4 $vref_y

# reset switch and dummy
foreach i {-2 0 2} { via via1 [expr {$c1 + 0.48 * $i}] $vx_y }
foreach i {-1 1} { via via1 [expr {$c1 + 0.48 * $i}] $vref_y }
rect metal1 [expr {$c2 - 0.595}] [expr {$vx_y - 0.13}] [expr {$c2 + 0.595}] [expr {$vx_y + 0.13}]
foreach i {-1 0 1} { via via1 [expr {$c2 + 0.48 * $i}] $vx_y }

# hold gate
foreach i {-1 1} { via via1 [expr {$c3 + 0.48 * $i}] $vx_y }
via via1 $c3 $vh_y
foreach i {-1 1} { via via1 [expr {$c5 + 0.64 * $i}] $vx_y }
via via1 $c5 $vh_y

# hold dummies
rect metal1 [expr {$c4 - 0.335}] 7.87 [expr {$c4 + 0.335}] 8.13
via via1 $c4 $vh_y
rect metal1 [expr {$c6 - 0.435}] 7.87 [expr {$c6 + 0.435}] 8.13
via via1 $c6 $vh_y

# gate tracks above the row, one per driven net
set rstn_y 14.0;  set rstp_y 14.6;  set trkn_y 15.2;  set trkp_y 15.8

# Fingers of the l = 0.15 devices have one gate contact each, alternately at the
# bottom and the top, so a strap on each side is joined by a column at the right.
proc gate_strap {x half_w side right track} {
    set bottom [expr {$::row - $half_w - 0.39}]
    set top [expr {$::row + $half_w + 0.16}]
    rect metal1 [expr {$x + $side}] $bottom [expr {$x + $right}] [expr {$bottom + 0.23}]
    rect metal1 [expr {$x + $side + 0.48}] $top [expr {$x + $right}] [expr {$top + 0.23}]
    rect metal1 [expr {$x + $right - 0.23}] $bottom [expr {$x + $right}] [expr {$track + 0.13}]
    via via1 [expr {$x + $right - 0.115}] $track
}
gate_strap $c1 3.5 -0.865 2.13 $rstn_y
gate_strap $c2 3.5 -0.385 1.65 $rstp_y
gate_strap $c3 1.5 -0.385 1.65 $trkn_y

proc gate_riser {x bottom track} {
    rect metal1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] [expr {$track + 0.13}]
    via via1 $x $track
}
gate_riser $c4 [expr {$row + 1.505}] $trkp_y
rect metal1 [expr {$c5 - 0.475}] [expr {$row + 3.205}] [expr {$c5 + 0.475}] [expr {$row + 3.435}]
rect metal1 [expr {$c5 - 0.475}] [expr {$row - 3.435}] [expr {$c5 + 0.475}] [expr {$row - 3.205}]
gate_riser $c5 [expr {$row + 3.205}] $trkp_y
gate_riser $c6 [expr {$row + 3.025}] $trkn_y

# guard rings to vss and vdda
set rail_low 3.2;  set rail_high 3.6
rect metal1 [expr {$c1 - 1.3}] $rail_low [expr {$c1 - 0.9}] [expr {$row - 4.17}]
rect metal1 [expr {$c2 - 0.9}] $rail_low [expr {$c2 - 0.5}] [expr {$row - 4.17}]
rect metal1 [expr {$c3 - 0.9}] $rail_low [expr {$c3 - 0.5}] [expr {$row - 2.17}]
rect metal1 [expr {$c4 - 0.7}] $rail_low [expr {$c4 - 0.3}] [expr {$row - 2.015}]
rect metal1 [expr {$c5 + 1.0}] 5.1 [expr {$c6 - 0.7}] 5.4

# vss stack and rail
via via3 25.6 16.0
via via2 25.6 16.0
via via1 25.6 16.0
rect metal3 25.35 15.75 25.85 16.25
rect metal1 25.45 $rail_low 25.75 16.0
rect metal1 25.45 $rail_low 75.2 $rail_high

# DRIVERS
# From left to right: rst chain DR3 DR2 and the NOR DR1, trk chain DT3 DT2 DT1.
# Each output runs up a metal1 column at the gate's left, and the next stage
# of a chain sits 3.6 um to the left.
set vss_y 3.4;  set vdd_y 17.0;  set link_y 8.5
proc inverter {x wn wp {track {}}} {
    set yn [expr {$::vss_y + $wn / 2.0 + 0.63}]
    set yp [expr {$::vdd_y - $wp / 2.0 - 0.655}]
    device nfet_01v8 $x $yn w $wn l 0.15 nf 1 botc 0 viagb 100
    device pfet_01v8 $x $yp w $wp l 0.15 nf 1 topc 0 viagt 100

    # sources to the rails
    rect metal1 [expr {$x + 0.105}] $::vss_y [expr {$x + 0.335}] [expr {$yn - $wn / 2.0}]
    rect metal1 [expr {$x + 0.105}] [expr {$yp + $wp / 2.0}] [expr {$x + 0.335}] $::vdd_y

    # gate
    rect metal1 [expr {$x - 0.145}] [expr {$yn + $wn / 2.0 + 0.005}] [expr {$x + 0.145}] [expr {$yp - $wp / 2.0 - 0.025}]

    # drains to the output column
    set top [expr {$yp + 0.295}]
    if {$track ne ""} { set top [expr {max($top, $track + 0.13)}] }
    rect metal1 [expr {$x - 1.4}] [expr {$yn - 0.27}] [expr {$x - 0.105}] [expr {$yn - 0.04}]
    rect metal1 [expr {$x - 1.4}] [expr {$yp + 0.065}] [expr {$x - 0.105}] [expr {$yp + 0.295}]
    rect metal1 [expr {$x - 1.4}] [expr {$yn - 0.27}] [expr {$x - 1.17}] $top
    if {$track ne ""} {
        via via1 [expr {$x - 1.285}] $track
        rect metal1 [expr {$x - 1.4}] [expr {min($track, $yp + 0.18)}] [expr {$x - 1.105}] [expr {max($track, $yp + 0.18)}]
    }
}
# NOR of rst (devices at x) and trkp (devices at x + 2.4). The trkp pair is
# mirrored, so the PMOS stack's middle node joins two left strips on metal2 and
# both trkp drains reach the output column on metal2.
proc nor2 {x wn wp} {
    set second [expr {$x + 2.4}]
    set yn [expr {$::vss_y + $wn / 2.0 + 0.63}]
    set yp [expr {$::vdd_y - $wp / 2.0 - 0.655}]
    device nfet_01v8 $x $yn w $wn l 0.15 nf 1 botc 0 viagb 100
    device pfet_01v8 $x $yp w $wp l 0.15 nf 1 topc 0 viagt 100
    device_mirrored nfet_01v8 $second $yn w $wn l 0.15 nf 1 botc 0 viagb 100
    device_mirrored pfet_01v8 $second $yp w $wp l 0.15 nf 1 topc 0 viagt 100
    rect nwell $x [expr {$yp - $wp / 2.0 - 0.92}] $second [expr {$yp + $wp / 2.0 + 0.92}]

    # sources to the rails
    rect metal1 [expr {$x + 0.105}] $::vss_y [expr {$x + 0.335}] [expr {$yn - $wn / 2.0}]
    rect metal1 [expr {$second - 0.335}] $::vss_y [expr {$second - 0.105}] [expr {$yn - $wn / 2.0}]
    rect metal1 [expr {$x + 0.105}] [expr {$yp + $wp / 2.0}] [expr {$x + 0.335}] $::vdd_y

    # gates
    foreach column [list $x $second] {
        rect metal1 [expr {$column - 0.145}] [expr {$yn + $wn / 2.0 + 0.005}] [expr {$column + 0.145}] [expr {$yp - $wp / 2.0 - 0.025}]
    }

    # middle of the PMOS stack
    set middle [expr {$yp - $wp / 2.0 + 0.6}]
    via via1 [expr {$x - 0.22}] $middle
    via via1 [expr {$second - 0.22}] $middle
    rect metal2 [expr {$x - 0.22}] [expr {$middle - 0.15}] [expr {$second - 0.22}] [expr {$middle + 0.15}]

    # output column with the rst NMOS drain, then both trkp drains on metal2
    rect metal1 [expr {$x - 1.4}] [expr {$yn - 0.27}] [expr {$x - 0.105}] [expr {$yn - 0.04}]
    set upper [expr {$middle + 0.6}]
    rect metal1 [expr {$x - 1.4}] [expr {$yn - 0.27}] [expr {$x - 1.17}] [expr {$upper + 0.16}]
    foreach level [list $yn $upper] {
        via via1 [expr {$second + 0.22}] $level
        via via1 [expr {$x - 1.285}] $level
        rect metal2 [expr {$x - 1.285}] [expr {$level - 0.15}] [expr {$second + 0.22}] [expr {$level + 0.15}]
    }
}
proc link {from to} {
    rect metal1 [expr {$to - 0.145}] [expr {$::link_y - 0.15}] [expr {$from - 1.17}] [expr {$::link_y + 0.15}]
}

set dr3 52.5;  set dr2 56.1;  set dr1 59.7
set dt3 66.9;  set dt2 70.5;  set dt1 74.1
inverter $dr3 1.5 3 $rstp_y
inverter $dr2 3 6 $rstn_y
nor2 $dr1 1 4
inverter $dt3 2 4 $trkp_y
inverter $dt2 1 2 $trkn_y
inverter $dt1 1 2
link $dr1 $dr2
link $dr2 $dr3
link $dt1 $dt2
link $dt2 $dt3
rect metal1 [expr {$dr1 + 2.4 + 0.145}] [expr {$link_y - 0.15}] [expr {$dt3 - 1.17}] [expr {$link_y + 0.15}]
rect metal1 [expr {$dr3 - 1.0}] [expr {$vdd_y - 0.2}] [expr {$dt1 + 1.0}] [expr {$vdd_y + 0.2}]

# gate tracks from the switches to the driver outputs
rect metal2 [expr {$c1 + 1.885}] [expr {$rstn_y - 0.15}] [expr {$dr2 - 1.155}] [expr {$rstn_y + 0.15}]
rect metal2 [expr {$c2 + 1.405}] [expr {$rstp_y - 0.15}] [expr {$dr3 - 1.155}] [expr {$rstp_y + 0.15}]
rect metal2 [expr {$c3 + 1.405}] [expr {$trkn_y - 0.15}] [expr {$dt2 - 1.155}] [expr {$trkn_y + 0.15}]
rect metal2 [expr {$c4 - 0.13}] [expr {$trkp_y - 0.15}] [expr {$dt3 - 1.155}] [expr {$trkp_y + 0.15}]

# PORTS
pin vx metal4 20.0 2.0 signal
pin vh metal4 10.0 -1.1 signal
pin vref metal4 25.0 41.8 signal
pin rst metal1 $dr1 $link_y signal
pin trk metal1 $dt1 $link_y signal
pin vddd metal1 61.0 $vdd_y power
pin vdda metal1 46.6 5.25 power
pin vss metal4 20.0 16.0 ground

# OUTPUT
select top cell
expand
file mkdir build/layout
gds write build/layout/sampler.gds
quit -noprompt
