.subckt bias iref ibp ibpc ibn ibnc ibuf vdda vss

* Every mirror is a self-cascode pair on one gate. The wide upper device holds the drain of the
* long lower one, so an output stays within 1.2% of iref over the voltages that the pump and
* buffer diodes put on it.

* REFERENCE DIODE
XREFLOW iref_mid iref vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 20 uA at 0.3 V overdrive
XREFTOP iref iref iref_mid vdda sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 16x the W/L of the lower device

* SOURCES INTO THE NMOS DIODES
XBNLOW ibn_mid iref vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ 40 uA for the two fingers of the NMOS diode
XBNTOP ibn iref ibn_mid vdda sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=2 mult=2
XBNCLOW ibnc_mid iref vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBNCTOP ibnc iref ibnc_mid vdda sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XBUFLOW ibuf_mid iref vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBUFTOP ibuf iref ibuf_mid vdda sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* FEED OF THE SINK DIODE
XFEEDLOW feed_mid iref vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XFEEDTOP sink_gate iref feed_mid vdda sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* SINKS FROM THE PMOS DIODES
XSINKLOW sink_mid sink_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA at 0.2 V overdrive
XSINKTOP sink_gate sink_gate sink_mid vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16x the W/L of the lower device, saturated down to 0.3 V
XBPLOW ibp_mid sink_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ 80 uA for the four fingers of the PMOS diode
XBPTOP ibp sink_gate ibp_mid vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=4 mult=4
XBPCLOW ibpc_mid sink_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBPCTOP ibpc sink_gate ibpc_mid vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends bias
