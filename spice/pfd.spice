* LOGIC CELLS

.subckt pfd_inv a y vddd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
.ends

.subckt pfd_inv2 a y vddd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout of three to four
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for equal edges
.ends

.subckt pfd_inv4 a y vddd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 10 fF in about 40 ps
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice n for equal edges
.ends

.subckt pfd_inv8 a y vddd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives a long extracted net
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ twice n for equal edges
.ends

.subckt pfd_inv12 a y vddd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ clear into both masters
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74 $ twice n for equal edges
.ends

* Drives up or dn into four pump drivers. The edge must settle well inside
* the reset pulse, or the later of the two pulses comes out short.
.subckt pfd_drive a y vddd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ ends the reset pulse
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ settles up and dn under the clear gates and wiring
.ends

* Drives dnb, whose pump pulse starts on a falling edge and ends on a rising
* one. Its PMOS is trimmed against pfd_drive in the pump bench, so that a
* zero-skew cycle delivers equal up and down charge at the typical corner.
.subckt pfd_drive_b a y vddd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ starts the down pulse, trimmed for equal charge
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ ends the down pulse, trimmed for equal charge
.ends

* Input stage of ref and meas. Four times the area of a plain stage halves the
* threshold mismatch that turns into offset, and the larger pin capacitance
* costs no supply power.
.subckt pfd_inbuf a y vddd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.3 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ area for 7 mV of threshold mismatch
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w=6.72 l=0.3 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ twice n for equal edges
.ends

.subckt pfd_slow a y vddd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the chain delay
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
.ends

.subckt pfd_nand2 a b y vddd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stack of two, rst rise is timed
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stack of two, rst rise is timed
xpa y a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ rst falls with phasea
xpb y b vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ rst falls with phasea
.ends

* y = not((a or b) and c)
.subckt pfd_oai21 a b c y vddd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
xnb y b mid vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stack of two, trk rise is timed
xnc mid c vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stack of two, trk rise is timed
xpa top a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two
xpb y b top vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of two
xpc y c vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
.ends

* Static positive-edge D flip-flop, transmission-gate master and slave. The
* data inputs change far from the clock edges, so the clock and one local
* inverter serve as the two phases.
.subckt pfd_dff d ck q vddd vss
xckb ck ckb vddd vss pfd_inv

xnin d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xpin d ck m1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xm1 m1 m2 vddd vss pfd_inv
xm2 m2 m3 vddd vss pfd_inv
xnmk m3 ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xpmk m3 ckb m1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

xnsl m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xpsl m2 ckb s1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xs1 s1 q vddd vss pfd_inv
xs2 q s3 vddd vss pfd_inv
xnsk s3 ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xpsk s3 ck s1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
.ends

* PFD FLIP-FLOP
* With D tied high, the master m arms while the clock is low, and the slave
* output qb falls on the rising clock edge if m is armed. The clear r empties
* the master first. The slave's set branch holds qb low until m falls, so a
* late slave whose edge is still settling is cleared from the same state as an
* early one.

* m = not(ck and mb or r)
* The mb device sits above the ck device, so the node between them is empty
* while the clock is high and gives no charge back to m during a clear.
.subckt pfd_master ck mb r m vddd vss
xnm m mb mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xnc mid ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xnr m r vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ clear edge into the slave gates and m's wiring
xpc top ck vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stack of two, arms m after rst
xpm top mb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds only
xpr m r top vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stack of two, arms m after rst
.ends

* qb = not(ck and m or q and rb)
.subckt pfd_slave ck m q rb qb vddd vss
xnc qb ck set vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stack of two, settles qb within 60 ps
xnm set m vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stack of two, settles qb within 60 ps
xnq qb q keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xnr keep rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xpm qb m vddd vddd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ clear edge into the output stage
xpq hold q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xpc qb ck hold vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
.ends

* Clear, y = not(a and b or c), low while both outputs are high or rst is high
.subckt pfd_clear a b c y vddd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stack of two, part of the reset pulse
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stack of two, part of the reset pulse
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst is not timed
xpa top a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ in parallel with xpb after rst
xpb top b vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ in parallel with xpa after rst
xpc y c top vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stack of two, release after rst
.ends

.subckt pfd ref meas hold fine up dn dnb rst trk finel vddd vss

* INPUT BUFFERS
* The ref and meas paths are the same cells with the same loads, because any
* delay difference between them is offset. The chain has its own input stage
* on ref, so meas carries an equal dummy stage.
xrefin ref refb vddd vss pfd_inbuf
xrefck refb refck vddd vss pfd_inv4
xrefphase ref phasec vddd vss pfd_inv4
xmeasin meas measb vddd vss pfd_inbuf
xmeasck measb measck vddd vss pfd_inv4
xmeasdummy meas dummy vddd vss pfd_inv4

xholdin hold holdb vddd vss pfd_inv
xholdbuf holdb holdi vddd vss pfd_inv
xfinein fine fineb vddd vss pfd_inv
xfinebuf fineb finei vddd vss pfd_inv

* PHASE DETECTOR
xmasterup refck mupb clear mup vddd vss pfd_master
xmupb mup mupb vddd vss pfd_inv
xslaveup refck mup qup clearb qupb vddd vss pfd_slave
xqup qupb qup vddd vss pfd_inv
xupout qupb up vddd vss pfd_drive

xmasterdn measck mdnb clear mdn vddd vss pfd_master
xmdnb mdn mdnb vddd vss pfd_inv
xslavedn measck mdn qdn clearb qdnb vddd vss pfd_slave
xqdn qdnb qdn vddd vss pfd_inv
xdnout qdnb dn vddd vss pfd_drive
* dnb feeds the pump's down path. qdn comes from a minimum inverter inside the
* flip-flop's loop and gave dnb a slow start, so dnb takes its own inverter
* from qdnb. Both edges of the down pulse are one stage later, which leaves its
* width alone.
xdnbbuf qdnb dnbi vddd vss pfd_inv4
xdnbout dnbi dnb vddd vss pfd_drive_b
* The same two stages hang on qupb, so up and dn keep equal loads and the
* width error stays within 1 ps.
xupbbuf qupb upbi vddd vss pfd_inv4
xupbout upbi upb vddd vss pfd_drive_b

* The clear is taken from up and dn themselves, so a pulse ends only after
* both outputs are high. Two gates with the inputs swapped give up and dn
* equal loads and put the later edge on the same stack position for both.
xclearup up dn rsti clearb vddd vss pfd_clear
xcleardn dn up rsti clearb vddd vss pfd_clear
xclear clearb clear vddd vss pfd_inv12

* DELAY CHAIN
* phasec carries not C, phasebb not B and phaseab not A.
xchain1 phasec early vddd vss pfd_inv4
xchain2 early phasebb vddd vss pfd_inv8
xchain3 early chain3 vddd vss pfd_slow
xchain4 chain3 chain4 vddd vss pfd_slow
xchain5 chain4 chain5 vddd vss pfd_inv
xchain6 chain5 phasea vddd vss pfd_inv2
xchain7 phasea phaseab vddd vss pfd_inv

* rst = A and not C
xrstn phasea phasec rstb vddd vss pfd_nand2
xrstout rstb rst vddd vss pfd_inv8
xrstint rstb rsti vddd vss pfd_inv4

* HOLD REGISTER
xholdreg holdi early heldnext vddd vss pfd_dff
xholdlatch heldnext phasea held vddd vss pfd_dff
xheldb held heldb vddd vss pfd_inv

* trk = not(A and B) and not held
xtrkg phaseab phasebb heldb trkb vddd vss pfd_oai21
xtrkout trkb trk vddd vss pfd_inv8

* RANGE LATCH
xfinereg finei rsti finelq vddd vss pfd_dff
xfinelb finelq finelb vddd vss pfd_inv
xfinelout finelb finel vddd vss pfd_inv2

.ends
