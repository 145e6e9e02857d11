.subckt buffer vh vout fb ibuf vdda vss

* BIAS
XIBUFDIODE ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 20 uA from the bias block at 0.2 V overdrive
XPBIASSINK pmos_bias ibuf vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 10 uA, short so ibuf carries little gate
XPBIASDIODE pmos_bias pmos_bias vdda vdda sky130_fd_pr__pfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 10 uA, small gate area so pmos_bias settles in 20 ns
XFOLDSINK fold_bias ibuf vss vss sky130_fd_pr__nfet_01v8 w=1.45 l=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ 10 uA
XFOLDDIODE fold_bias fold_bias vdda vdda sky130_fd_pr__pfet_01v8 w=9.4 l=6 ad=2.726 as=2.726 pd=19.38 ps=19.38 $ 10 uA, 0.7 of one fold source at the same length
XCASCPSINK cascode_p ibuf vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ 4 uA
XCASCPDIODE cascode_p cascode_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.5 V below vdda, keeps the fold sources saturated
XCASCNSOURCE cascode_n pmos_bias vdda vdda sky130_fd_pr__pfet_01v8 w=0.66 l=0.5 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ 4.5 uA
XCASCNDIODE cascode_n cascode_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.1 V above saturation for the mirror at every corner

* POWER-UP
* The PMOS gates rise with vdda at power-up and their sinks are small, so these
* clamps pull fold_bias and cascode_p down until ibuf is up. They are off in operation.
XFOLDKICK vss ibuf fold_bias fold_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamps fold_bias to a threshold above ibuf
XCASCPKICK vss ibuf cascode_p cascode_p sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamps cascode_p to a threshold above ibuf

* FOLLOWERS
* The sense follower must be back at its settled Vgs when the hold switch opens,
* about 0.5 ns after the pump step, or its gate charge moves the held value. It
* therefore runs at 72 uA and drives nothing but the two input pair gates. The
* source is the middle diffusion, which halves the junction on the sense node.
XSENSE vdda vh sense vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.9 nf=2 ad=13.92 as=6.96 pd=97.16 ps=48.58 $ 43 um2 for 1.9 mV between the pair, 30 fF on vh
XSENSESINK sense ibuf vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ 72 uA, sets the falling slew of the sense node
XREPLICA vdda fb replica vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.9 nf=2 ad=13.92 as=6.96 pd=97.16 ps=48.58 $ matches XSENSE
XREPLICASINK replica ibuf vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ matches XSENSESINK

* INPUT PAIRS
* The native pair carries the gain over the whole follower range at every corner,
* and its off-state gate is the main load on the sense node. The LVT PMOS pair
* adds gain where the follower output is lowest. Its thin oxide puts about
* 8 fF/um2 on the sense node, and at equal gate capacitance its threshold
* mismatch is more than twice the native's, so it stays small and takes a tenth
* of the input gm. Its n-well is tied to its tail.
XTAILN tail ibuf vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=3 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 13 uA, 6.7 uA per side
XPAIR1 fold_top_right sense tail vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.9 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ 27 um2 at the longest binned length, 45 fF off
XPAIR2 fold_top_left replica tail vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.9 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ matches XPAIR1
XTAILP tail_p pmos_bias vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.7 uA, 1.3 uA per side
XPAIRP1 fold_bottom_right sense tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 um2, 17 fF of gate on sense
XPAIRP2 fold_bottom_left replica tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches XPAIRP1

* FOLDED CASCODE
XFOLDL fold_top_left fold_bias vdda vdda sky130_fd_pr__pfet_01v8 w=13.4 l=6 nf=2 ad=1.943 as=3.886 pd=13.98 ps=27.96 $ 13.4 uA, 80 um2 at long length for low gm
XFOLDR fold_top_right fold_bias vdda vdda sky130_fd_pr__pfet_01v8 w=13.4 l=6 nf=2 ad=1.943 as=3.886 pd=13.98 ps=27.96 $ matches XFOLDL
XCASCPL mirror cascode_p fold_top_left vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, for a fast fold node
XCASCPR first cascode_p fold_top_right vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XCASCPL
XCASCNL mirror cascode_n fold_bottom_left vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short, for a fast fold node
XCASCNR first cascode_n fold_bottom_right vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XCASCNL
XMIRRORL fold_bottom_left mirror vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.5 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ 8 uA, 24 um2 at long length for low gm
XMIRRORR fold_bottom_right mirror vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=4.5 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ matches XMIRRORL

* OUTPUT STAGE
XDRIVE vout first vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 77 uA, minimum length keeps the gate load on first small
XLOAD vout pmos_bias vdda vdda sky130_fd_pr__pfet_01v8 w=18.4 l=0.5 nf=2 ad=2.668 as=5.336 pd=18.98 ps=37.96 $ 77 uA, 30 V/us pull-up into 2.3 pF
XNULL first miller vss sky130_fd_pr__res_high_po w=0.69 l=22 $ 11 kohm, puts the zero near the unity-gain frequency
XMILLER vout miller sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.34 pF, 55 MHz unity gain

* SIZING (DR-12)
* Typical corner at vin 0.85 V, on the schematic. The offset column is each
* group's mismatch alone over the 60 samples of the buffer bench. Slew, unity
* gain and phase margin are the worst of the three corners in the stability bench.
*
* Group             Devices                   Area per device   Current per device   Offset sigma
* followers         XSENSE XREPLICA           43 um2            72 uA                1.89 mV
* follower sinks    XSENSESINK XREPLICASINK   30 um2            72 uA                0.39 mV
* native pair       XPAIR1 XPAIR2             27 um2            6.7 uA               2.14 mV
* LVT PMOS pair     XPAIRP1 XPAIRP2           2 um2             1.3 uA               1.18 mV
* fold sources      XFOLDL XFOLDR             80 um2            13.4 uA              0.42 mV
* mirror            XMIRRORL XMIRRORR         24 um2            8.1 uA               0.49 mV
* cascodes          XCASCPL/R XCASCNL/R       1.5 and 0.75 um2  6.7 uA               0.28 mV
* tails             XTAILN XTAILP             12.6 and 0.25 um2 13.3 and 2.7 uA
* output stage      XDRIVE XLOAD              1.5 and 9.2 um2   77 uA
* bias branches     four diodes and sinks                       26 uA in all
* Miller capacitor  XMILLER                   169 um2           0.34 pF
*
* The buffer draws 276 uA from vdda (0.497 mW) and has 3.24 mV of offset sigma.
* Its slew is at least 25.6 V/us (slow), its unity gain at least 47 MHz and its
* phase margin at least 67.8 deg (fast).

.ends buffer
