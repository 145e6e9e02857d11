pump block testbench

* The bias lines carry picofarads of bypass fed by 20 uA, so the first cycle comes 0.4 us after
* the supplies ramp. Each range then has a block of 220 ns: cycles 0 to 9 of 4 ns, the DC
* currents from 40 ns and the supply tones from 76 ns.
.param settle = 400e-9
.param block = 220e-9
.param edge = 50e-12
.param pulse = 150e-12
.param step = 0.216
.func t0(b, k) {settle + b*block + k*tclk}
.func dc(b) {t0(b, 10)}
.csparam settle = {settle}
.csparam block = {block}
.csparam period = {tclk}

* STIMULUS
* Logic as 0 and 1, scaled below to the rail of each pump. Pulses end together as in the pfd:
* a cycle at -full scale starts dn early, one at +full scale holds up longer.
vsigup sigup 0 pwl(0 0
+ {t0(0, 0) - edge/2} 0 {t0(0, 0) + edge/2} 1 {t0(0, 0) + pulse - edge/2} 1 {t0(0, 0) + pulse + edge/2} 0
+ {t0(0, 1) - edge/2} 0 {t0(0, 1) + edge/2} 1 {t0(0, 1) + pulse - edge/2} 1 {t0(0, 1) + pulse + edge/2} 0
+ {t0(0, 2) - edge/2} 0 {t0(0, 2) + edge/2} 1 {t0(0, 2) + pulse - edge/2} 1 {t0(0, 2) + pulse + edge/2} 0
+ {t0(0, 3) - edge/2} 0 {t0(0, 3) + edge/2} 1 {t0(0, 3) + pulse - edge/2} 1 {t0(0, 3) + pulse + edge/2} 0
+ {t0(0, 4) - edge/2} 0 {t0(0, 4) + edge/2} 1 {t0(0, 4) + pulse + 200e-12 - edge/2} 1 {t0(0, 4) + pulse + 200e-12 + edge/2} 0
+ {t0(0, 5) - edge/2} 0 {t0(0, 5) + edge/2} 1 {t0(0, 5) + pulse - edge/2} 1 {t0(0, 5) + pulse + edge/2} 0
+ {t0(0, 6) - edge/2} 0 {t0(0, 6) + edge/2} 1 {t0(0, 6) + pulse - edge/2} 1 {t0(0, 6) + pulse + edge/2} 0
+ {t0(0, 8) - edge/2} 0 {t0(0, 8) + edge/2} 1 {t0(0, 8) + 350e-12 - edge/2} 1 {t0(0, 8) + 350e-12 + edge/2} 0
+ {dc(0) - edge/2} 0 {dc(0) + edge/2} 1 {dc(0) + 15e-9 - edge/2} 1 {dc(0) + 15e-9 + edge/2} 0
+ {dc(0) + 36e-9 - edge/2} 0 {dc(0) + 36e-9 + edge/2} 1 {dc(0) + 36e-9 + 132e-9 - edge/2} 1 {dc(0) + 36e-9 + 132e-9 + edge/2} 0
+ {t0(1, 0) - edge/2} 0 {t0(1, 0) + edge/2} 1 {t0(1, 0) + pulse - edge/2} 1 {t0(1, 0) + pulse + edge/2} 0
+ {t0(1, 1) - edge/2} 0 {t0(1, 1) + edge/2} 1 {t0(1, 1) + pulse - edge/2} 1 {t0(1, 1) + pulse + edge/2} 0
+ {t0(1, 2) - edge/2} 0 {t0(1, 2) + edge/2} 1 {t0(1, 2) + pulse - edge/2} 1 {t0(1, 2) + pulse + edge/2} 0
+ {t0(1, 3) - edge/2} 0 {t0(1, 3) + edge/2} 1 {t0(1, 3) + pulse - edge/2} 1 {t0(1, 3) + pulse + edge/2} 0
+ {t0(1, 4) - edge/2} 0 {t0(1, 4) + edge/2} 1 {t0(1, 4) + pulse + 50e-12 - edge/2} 1 {t0(1, 4) + pulse + 50e-12 + edge/2} 0
+ {t0(1, 5) - edge/2} 0 {t0(1, 5) + edge/2} 1 {t0(1, 5) + pulse - edge/2} 1 {t0(1, 5) + pulse + edge/2} 0
+ {t0(1, 6) - edge/2} 0 {t0(1, 6) + edge/2} 1 {t0(1, 6) + pulse - edge/2} 1 {t0(1, 6) + pulse + edge/2} 0
+ {t0(1, 8) - edge/2} 0 {t0(1, 8) + edge/2} 1 {t0(1, 8) + 350e-12 - edge/2} 1 {t0(1, 8) + 350e-12 + edge/2} 0
+ {dc(1) - edge/2} 0 {dc(1) + edge/2} 1 {dc(1) + 15e-9 - edge/2} 1 {dc(1) + 15e-9 + edge/2} 0
+ {dc(1) + 36e-9 - edge/2} 0 {dc(1) + 36e-9 + edge/2} 1 {dc(1) + 36e-9 + 132e-9 - edge/2} 1 {dc(1) + 36e-9 + 132e-9 + edge/2} 0
+ )
vsigdn sigdn 0 pwl(0 0
+ {t0(0, 0) - edge/2} 0 {t0(0, 0) + edge/2} 1 {t0(0, 0) + pulse - edge/2} 1 {t0(0, 0) + pulse + edge/2} 0
+ {t0(0, 1) - edge/2} 0 {t0(0, 1) + edge/2} 1 {t0(0, 1) + pulse - edge/2} 1 {t0(0, 1) + pulse + edge/2} 0
+ {t0(0, 2) - 200e-12 - edge/2} 0 {t0(0, 2) - 200e-12 + edge/2} 1 {t0(0, 2) - 200e-12 + pulse + 200e-12 - edge/2} 1 {t0(0, 2) - 200e-12 + pulse + 200e-12 + edge/2} 0
+ {t0(0, 3) - edge/2} 0 {t0(0, 3) + edge/2} 1 {t0(0, 3) + pulse - edge/2} 1 {t0(0, 3) + pulse + edge/2} 0
+ {t0(0, 4) + 200e-12 - edge/2} 0 {t0(0, 4) + 200e-12 + edge/2} 1 {t0(0, 4) + 200e-12 + pulse - edge/2} 1 {t0(0, 4) + 200e-12 + pulse + edge/2} 0
+ {t0(0, 5) - edge/2} 0 {t0(0, 5) + edge/2} 1 {t0(0, 5) + pulse - edge/2} 1 {t0(0, 5) + pulse + edge/2} 0
+ {t0(0, 7) - edge/2} 0 {t0(0, 7) + edge/2} 1 {t0(0, 7) + pulse - edge/2} 1 {t0(0, 7) + pulse + edge/2} 0
+ {t0(0, 9) - edge/2} 0 {t0(0, 9) + edge/2} 1 {t0(0, 9) + 350e-12 - edge/2} 1 {t0(0, 9) + 350e-12 + edge/2} 0
+ {dc(0) + 17e-9 - edge/2} 0 {dc(0) + 17e-9 + edge/2} 1 {dc(0) + 17e-9 + 15e-9 - edge/2} 1 {dc(0) + 17e-9 + 15e-9 + edge/2} 0
+ {t0(1, 0) - edge/2} 0 {t0(1, 0) + edge/2} 1 {t0(1, 0) + pulse - edge/2} 1 {t0(1, 0) + pulse + edge/2} 0
+ {t0(1, 1) - edge/2} 0 {t0(1, 1) + edge/2} 1 {t0(1, 1) + pulse - edge/2} 1 {t0(1, 1) + pulse + edge/2} 0
+ {t0(1, 2) - 50e-12 - edge/2} 0 {t0(1, 2) - 50e-12 + edge/2} 1 {t0(1, 2) - 50e-12 + pulse + 50e-12 - edge/2} 1 {t0(1, 2) - 50e-12 + pulse + 50e-12 + edge/2} 0
+ {t0(1, 3) - edge/2} 0 {t0(1, 3) + edge/2} 1 {t0(1, 3) + pulse - edge/2} 1 {t0(1, 3) + pulse + edge/2} 0
+ {t0(1, 4) + 50e-12 - edge/2} 0 {t0(1, 4) + 50e-12 + edge/2} 1 {t0(1, 4) + 50e-12 + pulse - edge/2} 1 {t0(1, 4) + 50e-12 + pulse + edge/2} 0
+ {t0(1, 5) - edge/2} 0 {t0(1, 5) + edge/2} 1 {t0(1, 5) + pulse - edge/2} 1 {t0(1, 5) + pulse + edge/2} 0
+ {t0(1, 7) - edge/2} 0 {t0(1, 7) + edge/2} 1 {t0(1, 7) + pulse - edge/2} 1 {t0(1, 7) + pulse + edge/2} 0
+ {t0(1, 9) - edge/2} 0 {t0(1, 9) + edge/2} 1 {t0(1, 9) + 350e-12 - edge/2} 1 {t0(1, 9) + 350e-12 + edge/2} 0
+ {dc(1) + 17e-9 - edge/2} 0 {dc(1) + 17e-9 + edge/2} 1 {dc(1) + 17e-9 + 15e-9 - edge/2} 1 {dc(1) + 17e-9 + 15e-9 + edge/2} 0
+ )
vsigrst sigrst 0 pwl(0 0
+ {t0(0, -1) + 2.1e-9 - edge/2} 0 {t0(0, -1) + 2.1e-9 + edge/2} 1 {t0(0, -1) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(0, -1) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(0, 0) + 2.1e-9 - edge/2} 0 {t0(0, 0) + 2.1e-9 + edge/2} 1 {t0(0, 0) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(0, 0) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(0, 1) + 2.1e-9 - edge/2} 0 {t0(0, 1) + 2.1e-9 + edge/2} 1 {t0(0, 1) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(0, 1) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(0, 2) + 2.1e-9 - edge/2} 0 {t0(0, 2) + 2.1e-9 + edge/2} 1 {t0(0, 2) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(0, 2) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(0, 3) + 2.1e-9 - edge/2} 0 {t0(0, 3) + 2.1e-9 + edge/2} 1 {t0(0, 3) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(0, 3) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(0, 4) + 2.1e-9 - edge/2} 0 {t0(0, 4) + 2.1e-9 + edge/2} 1 {t0(0, 4) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(0, 4) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(0, 5) + 2.1e-9 - edge/2} 0 {t0(0, 5) + 2.1e-9 + edge/2} 1 {t0(0, 5) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(0, 5) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(0, 6) + 2.1e-9 - edge/2} 0 {t0(0, 6) + 2.1e-9 + edge/2} 1 {t0(0, 6) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(0, 6) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(0, 7) + 2.1e-9 - edge/2} 0 {t0(0, 7) + 2.1e-9 + edge/2} 1 {t0(0, 7) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(0, 7) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(0, 8) + 2.1e-9 - edge/2} 0 {t0(0, 8) + 2.1e-9 + edge/2} 1 {t0(0, 8) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(0, 8) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(0, 9) + 2.1e-9 - edge/2} 0 {t0(0, 9) + 2.1e-9 + edge/2} 1 {t0(0, 9) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(0, 9) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(1, -1) + 2.1e-9 - edge/2} 0 {t0(1, -1) + 2.1e-9 + edge/2} 1 {t0(1, -1) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(1, -1) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(1, 0) + 2.1e-9 - edge/2} 0 {t0(1, 0) + 2.1e-9 + edge/2} 1 {t0(1, 0) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(1, 0) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(1, 1) + 2.1e-9 - edge/2} 0 {t0(1, 1) + 2.1e-9 + edge/2} 1 {t0(1, 1) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(1, 1) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(1, 2) + 2.1e-9 - edge/2} 0 {t0(1, 2) + 2.1e-9 + edge/2} 1 {t0(1, 2) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(1, 2) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(1, 3) + 2.1e-9 - edge/2} 0 {t0(1, 3) + 2.1e-9 + edge/2} 1 {t0(1, 3) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(1, 3) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(1, 4) + 2.1e-9 - edge/2} 0 {t0(1, 4) + 2.1e-9 + edge/2} 1 {t0(1, 4) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(1, 4) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(1, 5) + 2.1e-9 - edge/2} 0 {t0(1, 5) + 2.1e-9 + edge/2} 1 {t0(1, 5) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(1, 5) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(1, 6) + 2.1e-9 - edge/2} 0 {t0(1, 6) + 2.1e-9 + edge/2} 1 {t0(1, 6) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(1, 6) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(1, 7) + 2.1e-9 - edge/2} 0 {t0(1, 7) + 2.1e-9 + edge/2} 1 {t0(1, 7) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(1, 7) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(1, 8) + 2.1e-9 - edge/2} 0 {t0(1, 8) + 2.1e-9 + edge/2} 1 {t0(1, 8) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(1, 8) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ {t0(1, 9) + 2.1e-9 - edge/2} 0 {t0(1, 9) + 2.1e-9 + edge/2} 1 {t0(1, 9) + 2.1e-9 + 0.9e-9 - edge/2} 1 {t0(1, 9) + 2.1e-9 + 0.9e-9 + edge/2} 0
+ )
vsigfine sigfine 0 pwl(0 0
+ {t0(1, -1) + 2.2e-9} 0 {t0(1, -1) + 2.2e-9 + edge} 1
+ )
* vx leaves vref in cycles 2 and 4 as the held value would, and returns during rst. The DC
* segments step it to 0.59 and 1.11 V.
vvxwave vxwave_rel 0 pwl(0 0
+ {t0(0, 2)} 0 {t0(0, 2) + 0.45e-9} {-step} {t0(0, 2) + 2.1e-9} {-step} {t0(0, 2) + 2.1e-9 + 0.2e-9} 0
+ {t0(0, 4)} 0 {t0(0, 4) + 0.45e-9} {+step} {t0(0, 4) + 2.1e-9} {+step} {t0(0, 4) + 2.1e-9 + 0.2e-9} 0
+ {dc(0) + 0 + 5e-9} 0 {dc(0) + 0 + 5e-9 + 20e-12} -0.26 {dc(0) + 0 + 10e-9} -0.26 {dc(0) + 0 + 10e-9 + 20e-12} 0.26
+ {dc(0) + 0 + 15e-9} 0.26 {dc(0) + 0 + 15e-9 + 20e-12} 0 {dc(0) + 17e-9 + 5e-9} 0 {dc(0) + 17e-9 + 5e-9 + 20e-12} -0.26
+ {dc(0) + 17e-9 + 10e-9} -0.26 {dc(0) + 17e-9 + 10e-9 + 20e-12} 0.26 {dc(0) + 17e-9 + 15e-9} 0.26 {dc(0) + 17e-9 + 15e-9 + 20e-12} 0
+ {t0(1, 2)} 0 {t0(1, 2) + 0.45e-9} {-step} {t0(1, 2) + 2.1e-9} {-step} {t0(1, 2) + 2.1e-9 + 0.2e-9} 0
+ {t0(1, 4)} 0 {t0(1, 4) + 0.45e-9} {+step} {t0(1, 4) + 2.1e-9} {+step} {t0(1, 4) + 2.1e-9 + 0.2e-9} 0
+ {dc(1) + 0 + 5e-9} 0 {dc(1) + 0 + 5e-9 + 20e-12} -0.26 {dc(1) + 0 + 10e-9} -0.26 {dc(1) + 0 + 10e-9 + 20e-12} 0.26
+ {dc(1) + 0 + 15e-9} 0.26 {dc(1) + 0 + 15e-9 + 20e-12} 0 {dc(1) + 17e-9 + 5e-9} 0 {dc(1) + 17e-9 + 5e-9 + 20e-12} -0.26
+ {dc(1) + 17e-9 + 10e-9} -0.26 {dc(1) + 17e-9 + 10e-9 + 20e-12} 0.26 {dc(1) + 17e-9 + 15e-9} 0.26 {dc(1) + 17e-9 + 15e-9 + 20e-12} 0
+ )
bvxwave vxwave 0 v = 0.85 + v(vxwave_rel)

* SUPPLIES
* Pump n runs at the corner's rail and carries the tones; l and h run at 1.7 and 1.9 V. Each tone
* comes from two sources, the second starting a whole number of periods later with the opposite
* sign, so that the tone stops cleanly.
vtone0a vddd_n0a vddd_ramp sin(0 25e-3 120e6 {dc(0) + 38e-9} 0 0)
vtone0b vddd_n0b vddd_n0a sin(0 -25e-3 120e6 {dc(0) + 38e-9 + 3/120e6} 0 0)
vtone0c vddd_n0c vddd_n0b sin(0 25e-3 10e6 {dc(0) + 66e-9} 0 0)
vtone0d vddd_n0d vddd_n0c sin(0 -25e-3 10e6 {dc(0) + 66e-9 + 1/10e6} 0 0)
vtone1a vddd_n1a vddd_n0d sin(0 25e-3 120e6 {dc(1) + 38e-9} 0 0)
vtone1b vddd_n1b vddd_n1a sin(0 -25e-3 120e6 {dc(1) + 38e-9 + 3/120e6} 0 0)
vtone1c vddd_n1c vddd_n1b sin(0 25e-3 10e6 {dc(1) + 66e-9} 0 0)
vtone1d vddd_n vddd_n1c sin(0 -25e-3 10e6 {dc(1) + 66e-9 + 1/10e6} 0 0)
vdddn vddd_ramp 0 pwl(0 0 5e-9 {vdd})
vdddl vddd_l 0 pwl(0 0 5e-9 1.7)
vdddh vddd_h 0 pwl(0 0 5e-9 1.9)
vdda vdda 0 pwl(0 0 5e-9 {vdda})
vss vss 0 0

* OUTPUT STAGE OF THE PFD
* Sizes of pfd_drive in spice/pfd.spice, which drives up and dn.
.subckt bench_drive a y vddd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
.ends

* Sizes of pfd_inv4 and pfd_drive_b, which take dnb from qdnb.
.subckt bench_drive_b a y vddd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp1 mid a vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xp2 y mid vddd vddd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
.ends

* PUMPS
bqupbn qupb_n 0 v = v(vddd_n)*(1 - v(sigup))
bqdnbn qdnb_n 0 v = v(vddd_n)*(1 - v(sigdn))
brstn rst_n 0 v = v(vddd_n)*v(sigrst)
bfinen finel_n 0 v = v(vddd_n)*v(sigfine)
xupdriven qupb_n up_n vddd_n vss bench_drive
xdnbdriven qdnb_n dnb_n vddd_n vss bench_drive_b
cupn up_n vss 6f
cdnbn dnb_n vss 6f
vvxn vx_n vxwave 0
vvrefn vref_n 0 0.85
irefn iref_n 0 pwl(0 0 5e-9 20e-6)
xpumpn up_n dnb_n rst_n finel_n vx_n vref_n ibp_n ibpc_n ibn_n ibnc_n vddd_n vss pump
xbiasn iref_n ibp_n ibpc_n ibn_n ibnc_n ibuf_n vdda vss bias
xbufferdioden ibuf_n ibuf_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
cibpn ibp_n vss 5f
cibpcn ibpc_n vss 5f
cibnn ibn_n vss 5f
cibncn ibnc_n vss 5f

bqupbl qupb_l 0 v = v(vddd_l)*(1 - v(sigup))
bqdnbl qdnb_l 0 v = v(vddd_l)*(1 - v(sigdn))
brstl rst_l 0 v = v(vddd_l)*v(sigrst)
bfinel finel_l 0 v = v(vddd_l)*v(sigfine)
xupdrivel qupb_l up_l vddd_l vss bench_drive
xdnbdrivel qdnb_l dnb_l vddd_l vss bench_drive_b
cupl up_l vss 6f
cdnbl dnb_l vss 6f
vvxl vx_l vxwave 0
vvrefl vref_l 0 0.85
irefl iref_l 0 pwl(0 0 5e-9 20e-6)
xpumpl up_l dnb_l rst_l finel_l vx_l vref_l ibp_l ibpc_l ibn_l ibnc_l vddd_l vss pump
xbiasl iref_l ibp_l ibpc_l ibn_l ibnc_l ibuf_l vdda vss bias
xbufferdiodel ibuf_l ibuf_l vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
cibpl ibp_l vss 5f
cibpcl ibpc_l vss 5f
cibnl ibn_l vss 5f
cibncl ibnc_l vss 5f

bqupbh qupb_h 0 v = v(vddd_h)*(1 - v(sigup))
bqdnbh qdnb_h 0 v = v(vddd_h)*(1 - v(sigdn))
brsth rst_h 0 v = v(vddd_h)*v(sigrst)
bfineh finel_h 0 v = v(vddd_h)*v(sigfine)
xupdriveh qupb_h up_h vddd_h vss bench_drive
xdnbdriveh qdnb_h dnb_h vddd_h vss bench_drive_b
cuph up_h vss 6f
cdnbh dnb_h vss 6f
vvxh vx_h vxwave 0
vvrefh vref_h 0 0.85
irefh iref_h 0 pwl(0 0 5e-9 20e-6)
xpumph up_h dnb_h rst_h finel_h vx_h vref_h ibp_h ibpc_h ibn_h ibnc_h vddd_h vss pump
xbiash iref_h ibp_h ibpc_h ibn_h ibnc_h ibuf_h vdda vss bias
xbufferdiodeh ibuf_h ibuf_h vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
cibph ibp_h vss 5f
cibpch ibpc_h vss 5f
cibnh ibn_h vss 5f
cibnch ibnc_h vss 5f

* Gear integration keeps the current of the ideal vx sources free of trapezoidal ringing, and
* minbreak stops ngspice from stalling where source breakpoints lie close together.
.option method=gear minbreak=1e-15 trtol=1
.tran 20e-12 {t0(1, 10) + 172e-9} 0 50e-12
.save i(vvxn) i(vvxl) i(vvxh) v(ibp_n) v(ibpc_n) v(ibn_n) v(ibnc_n)

.control
run

* Raw readings only; benches/figures.py pump turns them into figures.

* WIDE RANGE
let base = settle + 0*block

* charge of a cycle, from 0.2 ns before its edge to 1 ns after it, when the hold switch opens
let from = base + 1*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_zero_wide_n integ i(vvxn) from=$&from to=$&to
echo "reading q_zero_wide_n $&q_zero_wide_n"
let from = base + 3*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_after_minus_wide_n integ i(vvxn) from=$&from to=$&to
echo "reading q_after_minus_wide_n $&q_after_minus_wide_n"
let from = base + 5*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_after_plus_wide_n integ i(vvxn) from=$&from to=$&to
echo "reading q_after_plus_wide_n $&q_after_plus_wide_n"
let from = base + 6*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_up150_wide_n integ i(vvxn) from=$&from to=$&to
echo "reading q_up150_wide_n $&q_up150_wide_n"
let from = base + 7*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_dn150_wide_n integ i(vvxn) from=$&from to=$&to
echo "reading q_dn150_wide_n $&q_dn150_wide_n"
let from = base + 8*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_up350_wide_n integ i(vvxn) from=$&from to=$&to
echo "reading q_up350_wide_n $&q_up350_wide_n"
let from = base + 9*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_dn350_wide_n integ i(vvxn) from=$&from to=$&to
echo "reading q_dn350_wide_n $&q_dn350_wide_n"
let from = base + 1*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_zero_wide_l integ i(vvxl) from=$&from to=$&to
echo "reading q_zero_wide_l $&q_zero_wide_l"
let from = base + 6*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_up150_wide_l integ i(vvxl) from=$&from to=$&to
echo "reading q_up150_wide_l $&q_up150_wide_l"
let from = base + 7*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_dn150_wide_l integ i(vvxl) from=$&from to=$&to
echo "reading q_dn150_wide_l $&q_dn150_wide_l"
let from = base + 8*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_up350_wide_l integ i(vvxl) from=$&from to=$&to
echo "reading q_up350_wide_l $&q_up350_wide_l"
let from = base + 9*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_dn350_wide_l integ i(vvxl) from=$&from to=$&to
echo "reading q_dn350_wide_l $&q_dn350_wide_l"
let from = base + 1*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_zero_wide_h integ i(vvxh) from=$&from to=$&to
echo "reading q_zero_wide_h $&q_zero_wide_h"
let from = base + 6*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_up150_wide_h integ i(vvxh) from=$&from to=$&to
echo "reading q_up150_wide_h $&q_up150_wide_h"
let from = base + 7*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_dn150_wide_h integ i(vvxh) from=$&from to=$&to
echo "reading q_dn150_wide_h $&q_dn150_wide_h"
let from = base + 8*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_up350_wide_h integ i(vvxh) from=$&from to=$&to
echo "reading q_up350_wide_h $&q_up350_wide_h"
let from = base + 9*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_dn350_wide_h integ i(vvxh) from=$&from to=$&to
echo "reading q_dn350_wide_h $&q_dn350_wide_h"

* DC currents over the last ns of each 5 ns level, once the bias lines have recovered from the
* turn-on kick
let to = base + 40e-9 + 5e-9
let from = to - 1e-9
meas tran i_up_mid_wide_n avg i(vvxn) from=$&from to=$&to
echo "reading i_up_mid_wide_n $&i_up_mid_wide_n"
let to = base + 40e-9 + 10e-9
let from = to - 1e-9
meas tran i_up_low_wide_n avg i(vvxn) from=$&from to=$&to
echo "reading i_up_low_wide_n $&i_up_low_wide_n"
let to = base + 40e-9 + 15e-9
let from = to - 1e-9
meas tran i_up_high_wide_n avg i(vvxn) from=$&from to=$&to
echo "reading i_up_high_wide_n $&i_up_high_wide_n"
let to = base + 40e-9 + 22e-9
let from = to - 1e-9
meas tran i_dn_mid_wide_n avg i(vvxn) from=$&from to=$&to
echo "reading i_dn_mid_wide_n $&i_dn_mid_wide_n"
let to = base + 40e-9 + 27e-9
let from = to - 1e-9
meas tran i_dn_low_wide_n avg i(vvxn) from=$&from to=$&to
echo "reading i_dn_low_wide_n $&i_dn_low_wide_n"
let to = base + 40e-9 + 32e-9
let from = to - 1e-9
meas tran i_dn_high_wide_n avg i(vvxn) from=$&from to=$&to
echo "reading i_dn_high_wide_n $&i_dn_high_wide_n"
let to = base + 40e-9 + 5e-9
let from = to - 1e-9
meas tran i_up_mid_wide_l avg i(vvxl) from=$&from to=$&to
echo "reading i_up_mid_wide_l $&i_up_mid_wide_l"
let to = base + 40e-9 + 22e-9
let from = to - 1e-9
meas tran i_dn_mid_wide_l avg i(vvxl) from=$&from to=$&to
echo "reading i_dn_mid_wide_l $&i_dn_mid_wide_l"
let to = base + 40e-9 + 5e-9
let from = to - 1e-9
meas tran i_up_mid_wide_h avg i(vvxh) from=$&from to=$&to
echo "reading i_up_mid_wide_h $&i_up_mid_wide_h"
let to = base + 40e-9 + 22e-9
let from = to - 1e-9
meas tran i_dn_mid_wide_h avg i(vvxh) from=$&from to=$&to
echo "reading i_dn_mid_wide_h $&i_dn_mid_wide_h"

* supply tones: the last two periods at 120 MHz, the one period at 10 MHz
let from = base + 78e-9 + 1/120e6
let to = from + 2/120e6
meas tran ripple_fast_max_wide max i(vvxn) from=$&from to=$&to
echo "reading ripple_fast_max_wide $&ripple_fast_max_wide"
meas tran ripple_fast_min_wide min i(vvxn) from=$&from to=$&to
echo "reading ripple_fast_min_wide $&ripple_fast_min_wide"
meas tran ripple_fast_avg_wide avg i(vvxn) from=$&from to=$&to
echo "reading ripple_fast_avg_wide $&ripple_fast_avg_wide"
let from = base + 106e-9
let to = from + 1/10e6
meas tran ripple_slow_max_wide max i(vvxn) from=$&from to=$&to
echo "reading ripple_slow_max_wide $&ripple_slow_max_wide"
meas tran ripple_slow_min_wide min i(vvxn) from=$&from to=$&to
echo "reading ripple_slow_min_wide $&ripple_slow_min_wide"
meas tran ripple_slow_avg_wide avg i(vvxn) from=$&from to=$&to
echo "reading ripple_slow_avg_wide $&ripple_slow_avg_wide"

* bias lines around the zero-skew cycle: level before the edges, extremes while the legs conduct
let from = base + period - 0.3e-9
let to = from + 0.2e-9
meas tran ibp_rest_wide avg v(ibp_n) from=$&from to=$&to
echo "reading ibp_rest_wide $&ibp_rest_wide"
let from = base + period - 0.1e-9
let to = from + 1.1e-9
meas tran ibp_max_wide max v(ibp_n) from=$&from to=$&to
echo "reading ibp_max_wide $&ibp_max_wide"
meas tran ibp_min_wide min v(ibp_n) from=$&from to=$&to
echo "reading ibp_min_wide $&ibp_min_wide"
let from = base + period - 0.3e-9
let to = from + 0.2e-9
meas tran ibpc_rest_wide avg v(ibpc_n) from=$&from to=$&to
echo "reading ibpc_rest_wide $&ibpc_rest_wide"
let from = base + period - 0.1e-9
let to = from + 1.1e-9
meas tran ibpc_max_wide max v(ibpc_n) from=$&from to=$&to
echo "reading ibpc_max_wide $&ibpc_max_wide"
meas tran ibpc_min_wide min v(ibpc_n) from=$&from to=$&to
echo "reading ibpc_min_wide $&ibpc_min_wide"
let from = base + period - 0.3e-9
let to = from + 0.2e-9
meas tran ibn_rest_wide avg v(ibn_n) from=$&from to=$&to
echo "reading ibn_rest_wide $&ibn_rest_wide"
let from = base + period - 0.1e-9
let to = from + 1.1e-9
meas tran ibn_max_wide max v(ibn_n) from=$&from to=$&to
echo "reading ibn_max_wide $&ibn_max_wide"
meas tran ibn_min_wide min v(ibn_n) from=$&from to=$&to
echo "reading ibn_min_wide $&ibn_min_wide"
let from = base + period - 0.3e-9
let to = from + 0.2e-9
meas tran ibnc_rest_wide avg v(ibnc_n) from=$&from to=$&to
echo "reading ibnc_rest_wide $&ibnc_rest_wide"
let from = base + period - 0.1e-9
let to = from + 1.1e-9
meas tran ibnc_max_wide max v(ibnc_n) from=$&from to=$&to
echo "reading ibnc_max_wide $&ibnc_max_wide"
meas tran ibnc_min_wide min v(ibnc_n) from=$&from to=$&to
echo "reading ibnc_min_wide $&ibnc_min_wide"

* FINE RANGE
let base = settle + 1*block

* charge of a cycle, from 0.2 ns before its edge to 1 ns after it, when the hold switch opens
let from = base + 1*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_zero_fine_n integ i(vvxn) from=$&from to=$&to
echo "reading q_zero_fine_n $&q_zero_fine_n"
let from = base + 3*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_after_minus_fine_n integ i(vvxn) from=$&from to=$&to
echo "reading q_after_minus_fine_n $&q_after_minus_fine_n"
let from = base + 5*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_after_plus_fine_n integ i(vvxn) from=$&from to=$&to
echo "reading q_after_plus_fine_n $&q_after_plus_fine_n"
let from = base + 6*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_up150_fine_n integ i(vvxn) from=$&from to=$&to
echo "reading q_up150_fine_n $&q_up150_fine_n"
let from = base + 7*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_dn150_fine_n integ i(vvxn) from=$&from to=$&to
echo "reading q_dn150_fine_n $&q_dn150_fine_n"
let from = base + 8*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_up350_fine_n integ i(vvxn) from=$&from to=$&to
echo "reading q_up350_fine_n $&q_up350_fine_n"
let from = base + 9*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_dn350_fine_n integ i(vvxn) from=$&from to=$&to
echo "reading q_dn350_fine_n $&q_dn350_fine_n"
let from = base + 1*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_zero_fine_l integ i(vvxl) from=$&from to=$&to
echo "reading q_zero_fine_l $&q_zero_fine_l"
let from = base + 6*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_up150_fine_l integ i(vvxl) from=$&from to=$&to
echo "reading q_up150_fine_l $&q_up150_fine_l"
let from = base + 7*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_dn150_fine_l integ i(vvxl) from=$&from to=$&to
echo "reading q_dn150_fine_l $&q_dn150_fine_l"
let from = base + 8*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_up350_fine_l integ i(vvxl) from=$&from to=$&to
echo "reading q_up350_fine_l $&q_up350_fine_l"
let from = base + 9*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_dn350_fine_l integ i(vvxl) from=$&from to=$&to
echo "reading q_dn350_fine_l $&q_dn350_fine_l"
let from = base + 1*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_zero_fine_h integ i(vvxh) from=$&from to=$&to
echo "reading q_zero_fine_h $&q_zero_fine_h"
let from = base + 6*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_up150_fine_h integ i(vvxh) from=$&from to=$&to
echo "reading q_up150_fine_h $&q_up150_fine_h"
let from = base + 7*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_dn150_fine_h integ i(vvxh) from=$&from to=$&to
echo "reading q_dn150_fine_h $&q_dn150_fine_h"
let from = base + 8*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_up350_fine_h integ i(vvxh) from=$&from to=$&to
echo "reading q_up350_fine_h $&q_up350_fine_h"
let from = base + 9*period - 0.2e-9
let to = from + 1.2e-9
meas tran q_dn350_fine_h integ i(vvxh) from=$&from to=$&to
echo "reading q_dn350_fine_h $&q_dn350_fine_h"

* DC currents over the last ns of each 5 ns level, once the bias lines have recovered from the
* turn-on kick
let to = base + 40e-9 + 5e-9
let from = to - 1e-9
meas tran i_up_mid_fine_n avg i(vvxn) from=$&from to=$&to
echo "reading i_up_mid_fine_n $&i_up_mid_fine_n"
let to = base + 40e-9 + 10e-9
let from = to - 1e-9
meas tran i_up_low_fine_n avg i(vvxn) from=$&from to=$&to
echo "reading i_up_low_fine_n $&i_up_low_fine_n"
let to = base + 40e-9 + 15e-9
let from = to - 1e-9
meas tran i_up_high_fine_n avg i(vvxn) from=$&from to=$&to
echo "reading i_up_high_fine_n $&i_up_high_fine_n"
let to = base + 40e-9 + 22e-9
let from = to - 1e-9
meas tran i_dn_mid_fine_n avg i(vvxn) from=$&from to=$&to
echo "reading i_dn_mid_fine_n $&i_dn_mid_fine_n"
let to = base + 40e-9 + 27e-9
let from = to - 1e-9
meas tran i_dn_low_fine_n avg i(vvxn) from=$&from to=$&to
echo "reading i_dn_low_fine_n $&i_dn_low_fine_n"
let to = base + 40e-9 + 32e-9
let from = to - 1e-9
meas tran i_dn_high_fine_n avg i(vvxn) from=$&from to=$&to
echo "reading i_dn_high_fine_n $&i_dn_high_fine_n"
let to = base + 40e-9 + 5e-9
let from = to - 1e-9
meas tran i_up_mid_fine_l avg i(vvxl) from=$&from to=$&to
echo "reading i_up_mid_fine_l $&i_up_mid_fine_l"
let to = base + 40e-9 + 22e-9
let from = to - 1e-9
meas tran i_dn_mid_fine_l avg i(vvxl) from=$&from to=$&to
echo "reading i_dn_mid_fine_l $&i_dn_mid_fine_l"
let to = base + 40e-9 + 5e-9
let from = to - 1e-9
meas tran i_up_mid_fine_h avg i(vvxh) from=$&from to=$&to
echo "reading i_up_mid_fine_h $&i_up_mid_fine_h"
let to = base + 40e-9 + 22e-9
let from = to - 1e-9
meas tran i_dn_mid_fine_h avg i(vvxh) from=$&from to=$&to
echo "reading i_dn_mid_fine_h $&i_dn_mid_fine_h"

* supply tones: the last two periods at 120 MHz, the one period at 10 MHz
let from = base + 78e-9 + 1/120e6
let to = from + 2/120e6
meas tran ripple_fast_max_fine max i(vvxn) from=$&from to=$&to
echo "reading ripple_fast_max_fine $&ripple_fast_max_fine"
meas tran ripple_fast_min_fine min i(vvxn) from=$&from to=$&to
echo "reading ripple_fast_min_fine $&ripple_fast_min_fine"
meas tran ripple_fast_avg_fine avg i(vvxn) from=$&from to=$&to
echo "reading ripple_fast_avg_fine $&ripple_fast_avg_fine"
let from = base + 106e-9
let to = from + 1/10e6
meas tran ripple_slow_max_fine max i(vvxn) from=$&from to=$&to
echo "reading ripple_slow_max_fine $&ripple_slow_max_fine"
meas tran ripple_slow_min_fine min i(vvxn) from=$&from to=$&to
echo "reading ripple_slow_min_fine $&ripple_slow_min_fine"
meas tran ripple_slow_avg_fine avg i(vvxn) from=$&from to=$&to
echo "reading ripple_slow_avg_fine $&ripple_slow_avg_fine"

* bias lines around the zero-skew cycle: level before the edges, extremes while the legs conduct
let from = base + period - 0.3e-9
let to = from + 0.2e-9
meas tran ibp_rest_fine avg v(ibp_n) from=$&from to=$&to
echo "reading ibp_rest_fine $&ibp_rest_fine"
let from = base + period - 0.1e-9
let to = from + 1.1e-9
meas tran ibp_max_fine max v(ibp_n) from=$&from to=$&to
echo "reading ibp_max_fine $&ibp_max_fine"
meas tran ibp_min_fine min v(ibp_n) from=$&from to=$&to
echo "reading ibp_min_fine $&ibp_min_fine"
let from = base + period - 0.3e-9
let to = from + 0.2e-9
meas tran ibpc_rest_fine avg v(ibpc_n) from=$&from to=$&to
echo "reading ibpc_rest_fine $&ibpc_rest_fine"
let from = base + period - 0.1e-9
let to = from + 1.1e-9
meas tran ibpc_max_fine max v(ibpc_n) from=$&from to=$&to
echo "reading ibpc_max_fine $&ibpc_max_fine"
meas tran ibpc_min_fine min v(ibpc_n) from=$&from to=$&to
echo "reading ibpc_min_fine $&ibpc_min_fine"
let from = base + period - 0.3e-9
let to = from + 0.2e-9
meas tran ibn_rest_fine avg v(ibn_n) from=$&from to=$&to
echo "reading ibn_rest_fine $&ibn_rest_fine"
let from = base + period - 0.1e-9
let to = from + 1.1e-9
meas tran ibn_max_fine max v(ibn_n) from=$&from to=$&to
echo "reading ibn_max_fine $&ibn_max_fine"
meas tran ibn_min_fine min v(ibn_n) from=$&from to=$&to
echo "reading ibn_min_fine $&ibn_min_fine"
let from = base + period - 0.3e-9
let to = from + 0.2e-9
meas tran ibnc_rest_fine avg v(ibnc_n) from=$&from to=$&to
echo "reading ibnc_rest_fine $&ibnc_rest_fine"
let from = base + period - 0.1e-9
let to = from + 1.1e-9
meas tran ibnc_max_fine max v(ibnc_n) from=$&from to=$&to
echo "reading ibnc_max_fine $&ibnc_max_fine"
meas tran ibnc_min_fine min v(ibnc_n) from=$&from to=$&to
echo "reading ibnc_min_fine $&ibnc_min_fine"
.endc

.end
