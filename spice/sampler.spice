.subckt sampler vx vh vref rst trk vddd vdda vss

* CAPACITORS
* 11.03 um square, 250 fF at 2 fF/um2
XCINT vx vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* 6.92 um square, 100 fF
XCHOLD vh vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* two 1 pF units, vref decoupling against the 50 ohm source
XCREF1 vref vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCREF2 vref vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* RESET DRIVERS
* A NOR with trkp keeps vx reset from the opening of the hold switch to the
* end of rst, and for as long as a sample is kept. Behind a kept sample the
* pump's pulses then drain into vref, where vx would otherwise swing with the
* later cycles' skew and reach vh through the hold gate's 3.5 fF.
XDR1NA rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR1NB rstb trkp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pair, twice the inverter's width
XDR1PA rsts rst vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDR1PB rstb trkp rsts vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drives 35 fF of switch gate
XDR2N rstn rstb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDR2P rstn rstb vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* drives the dummy one stage after the switch, so the dummy takes the charge as the switch lets it go
XDR3N rstp rstn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDR3P rstp rstn vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RESET SWITCH
* One side is always vref, so an LVT NMOS alone conducts at every vx level:
* below 260 ohm at 0.85 V at ss, 1.7 V, -20 C, and harder away from vref.
* A PMOS half would add 70 fF of nonlinear load on vx and a charge that no
* dummy cancels over the corners.
XSRN vx rstn vref vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
* half-size dummy, within 3.3 mV of no charge on vx at the three corners
XDMRN vx rstp vx vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* HOLD DRIVERS
XDT1N trkb trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDT1P trkb trk vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDT2N trkn trkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDT2P trkn trkb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDT3N trkp trkn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDT3P trkp trkn vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HOLD SWITCH
* below 1 kohm at ss over the swing, so vh shares within 1/8 of the settle window
XSHN vx trkn vh vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSHP vx trkp vh vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* dummies on vh, where the held value would otherwise take half the channel charge
XDMHN vh trkp vh vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDMHP vh trkn vh vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends sampler
