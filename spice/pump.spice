* LEG
.subckt pump_leg up dnb en enb clampn clampp vx vref ibp ibpc ibn ibnc vddd vss ratio=33
.param wkickp = {5.5*ratio/21.6}
.param wkickn = {3*ratio/21.6}
.param norp = 6.75
.param norn = 1.3
.param dn1p = 3.2
.param dn1n = 1.75
.param dn2p = 10
.param dn2n = 2.75

* CURRENT PATH
XPSRC ptop ibp vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.29 as=0.29 pd=2.29 ps=2.29 m={ratio} mult={ratio} $ copies of the diode finger, whose threshold depends on its own width
XPSWI pmid pgate ptop vddd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=22 mult=22 $ 60 mV at I_u, L=0.18 keeps the off leakage low at 100 C
XPCAS vx ibpc pmid vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.2175 pd=1.79 ps=1.79 m=22 mult=22 $ LVT keeps its gate above 0.3 V at the slow corner
XNCAS vx ibnc nmid vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.25 ad=0.1015 as=0.1015 pd=0.99 ps=0.99 m=22 mult=22 $ LVT, 15 um keeps vx and nmid light
XNSWI nmid ngate nbot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 m=22 mult=22 $ 50 mV at I_u
XNSRC nbot ibn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.18125 as=0.18125 pd=1.54 ps=1.54 m={ratio} mult={ratio} $ copies of the diode finger

* UP DRIVE
* Up and down take the same number of full-swing stages, each sized for its own load.
XUNANDP1 upn up vddd vddd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ four legs load up, so the NAND stays small
XUNANDP2 upn en vddd vddd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XUNANDN1 upn up ups vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair pulls upn down through 11 fF of drawn wiring
XUNANDN2 ups en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XUINV1P upd upn vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising upd turns the switch on, and carries the dummy and 15 fF of drawn wiring
XUINV1N upd upn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XUINV2P pgate upd vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives the 44 um switch gate
XUINV2N pgate upd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DOWN DRIVE
* enb sits at the rail side of the PMOS stack, so dnb switches the device next to the output.
XDNORP1 dtop enb vddd vddd sky130_fd_pr__pfet_01v8 w={norp} l=0.15 ad={0.29*norp} as={0.29*norp} pd={2*norp+0.58} ps={2*norp+0.58} $ stack of two, sized with the NAND's N pair for the drawn wiring
XDNORP2 dnor dnb dtop vddd sky130_fd_pr__pfet_01v8 w={norp} l=0.15 ad={0.29*norp} as={0.29*norp} pd={2*norp+0.58} ps={2*norp+0.58} $ stack of two
XDNORN1 dnor dnb vss vss sky130_fd_pr__nfet_01v8 w={norn} l=0.15 ad={0.29*norn} as={0.29*norn} pd={2*norn+0.58} ps={2*norn+0.58} $ sets the turn-off edge, tuned for equal on-times
XDNORN2 dnor enb vss vss sky130_fd_pr__nfet_01v8 w={norn} l=0.15 ad={0.29*norn} as={0.29*norn} pd={2*norn+0.58} ps={2*norn+0.58}
XDINV1P dnd dnor vddd vddd sky130_fd_pr__pfet_01v8 w={dn1p} l=0.15 ad={0.29*dn1p} as={0.29*dn1p} pd={2*dn1p+0.58} ps={2*dn1p+0.58} $ turn-off edge, tuned for equal on-times
XDINV1N dnd dnor vss vss sky130_fd_pr__nfet_01v8 w={dn1n} l=0.15 ad={0.29*dn1n} as={0.29*dn1n} pd={2*dn1n+0.58} ps={2*dn1n+0.58} $ turn-on edge; wider moves the drawn pump's zero-skew charge toward dn
XDINV2P ngate dnd vddd vddd sky130_fd_pr__pfet_01v8 w={dn2p} l=0.15 ad={0.29*dn2p} as={0.29*dn2p} pd={2*dn2p+0.58} ps={2*dn2p+0.58} $ drives the 11 um switch gate and 13 fF of drawn wiring
XDINV2N ngate dnd vss vss sky130_fd_pr__nfet_01v8 w={dn2n} l=0.15 ad={0.29*dn2n} as={0.29*dn2n} pd={2*dn2n+0.58} ps={2*dn2n+0.58} $ turn-off edge, tuned for equal on-times

* KICK DUMMY
* A source device releases gate charge when its drain leaves the rail at turn-on. The dummy on
* ibp takes it back from upd, which rises one stage before the switch turns on. The NMOS source
* has its dummy on dnd for the same reason.
XKPS upd ibp upd vddd sky130_fd_pr__pfet_01v8 w={wkickp} l=0.5 ad={0.29*wkickp} as={0.29*wkickp} pd={2*wkickp+0.58} ps={2*wkickp+0.58} $ the source's release onto ibp
XKNS dnd ibn dnd vss sky130_fd_pr__nfet_01v8 w={wkickn} l=1 ad={0.29*wkickn} as={0.29*wkickn} pd={2*wkickn+0.58} ps={2*wkickn+0.58} $ the source's release onto ibn

* CLAMPS
* pmid and nmid are held at vref while rst is high, so every leg, idle or not, starts the cycle
* from the same level whatever the last sample was. They are let go at about the moment the
* sampler's reset switch opens. vx and the clamped nodes are both at vref then, so no cascode
* conducts between them whichever opens first. Complementary halves cancel most of the channel
* charge, which would otherwise follow vddd.
XCPN pmid clampp vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 40 fF within the 0.6 ns reset
XCPP pmid clampn vref vddd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNN nmid clampp vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNP nmid clampn vref vddd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_leg

.subckt pump up dnb rst finel vx vref ibp ibpc ibn ibnc vddd vss

* I_u is ratio times the 20 uA of a diode finger. It sets the number of source fingers in every
* leg, the kick dummies, and the switch and cascode fingers of the diodes, which run at the current
* density of the legs' 22 fingers. XNDSWI's length is trimmed at ratio 36 and must be trimmed again
* if ratio changes. Above 36 the NMOS diode's LVT cascode finger falls under the kit's 0.42 um.
.param ratio = 36

* PMOS BIAS DIODES
XPDSRC prep_top ibp vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ four source fingers at 20 uA each, which halves the mismatch that every leg copies
XPDSWI prep_mid vss prep_top vddd sky130_fd_pr__pfet_01v8 w={2*22/ratio} l=0.18 ad={0.58*22/ratio} as={0.58*22/ratio} pd={4*22/ratio+0.58} ps={4*22/ratio+0.58} m=4 mult=4 $ switch fingers, held on
XPDCAS pcd ibpc prep_mid vddd sky130_fd_pr__pfet_01v8_lvt w={1.5*22/ratio} l=0.35 ad={0.435*22/ratio} as={0.435*22/ratio} pd={3*22/ratio+0.58} ps={3*22/ratio+0.58} m=4 mult=4 $ cascode fingers

* The sources run in triode at the slow corner, where 1 mV more across a leg's source adds about
* 1% to its current. The diode's cascode drain is therefore held near vx, as the legs' are, and
* not at ibp (0.32 V at the slow corner before), where its cascode took 19 mV less vsg than a leg's.
XPDLVL pcd vss ibp vddd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 mult=3 $ gate on vss, so pcd sits one vsg up, 0.77 to 0.90 V over the corners
XPDCASB ibpc ibpc vddd vddd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ibpc 0.13 V higher than at L = 1.4, so the idle legs' cascodes turn on later as vx rises
XPCBIAS vddd ibp vddd vddd sky130_fd_pr__pfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 pF to vddd
XPCCAS vddd ibpc vddd vddd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3 pF to vddd

* NMOS BIAS DIODES
XNDSRC nrep_bot ibn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m=2 mult=2 $ two source fingers at 20 uA each
XNDSWI nrep_mid vddd nrep_bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ held on, drops what a leg switch drops at I_u. The scaled length of 0.21 um dropped 7 to 12 mV less
XNDCAS ibn ibnc nrep_mid vss sky130_fd_pr__nfet_01v8_lvt w={0.7*22/ratio} l=0.25 ad={0.203*22/ratio} as={0.203*22/ratio} pd={1.4*22/ratio+0.58} ps={1.4*22/ratio+0.58} m=2 mult=2 $ cascode fingers
XNDCASB ibnc ibnc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leaves 0.3 V across source and switch
XNCBIAS vss ibn vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 pF to vss
XNCCAS vss ibnc vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.6 pF to vss

* RANGE AND CLAMP DRIVE
XFINEP finelb finel vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
XFINEN finelb finel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRSTBP rstb rst vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on rst
XRSTBN rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCLPP clampp rstb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight NMOS clamp gates
XCLPN clampp rstb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCLNP clampn clampp vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight PMOS clamp gates
XCLNN clampn clampp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* LEGS
* Leg 1 is always on. Its gates take the rails where legs 2 to 4 take finel, so all four see the
* same stacks. The idle legs stay on vx in the wide range, because parking them dumped charge on
* the bias lines at every change of range.
XLEG1 up dnb vddd vss clampn clampp vx vref ibp ibpc ibn ibnc vddd vss pump_leg ratio={ratio}
XLEG2 up dnb finel finelb clampn clampp vx vref ibp ibpc ibn ibnc vddd vss pump_leg ratio={ratio}
XLEG3 up dnb finel finelb clampn clampp vx vref ibp ibpc ibn ibnc vddd vss pump_leg ratio={ratio}
XLEG4 up dnb finel finelb clampn clampp vx vref ibp ibpc ibn ibnc vddd vss pump_leg ratio={ratio}

.ends pump
