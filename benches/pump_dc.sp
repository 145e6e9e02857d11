pump DC currents testbench

* Each range has one pump held on up and one held on down, each with its own bias block, and
* vx of all four is swept over the held output's range. The drawn pump runs this bench, because
* its extraction has a device for every finger and the pulsed pump bench would take half an
* hour a corner.

* SUPPLIES
vddd vddd 0 {vdd}
vdda vdda 0 {vdda}
vss vss 0 0
vref vref 0 0.85
vsweep vxs 0 0.85

* PUMPS
* Logic inputs sit at the rails, where the pfd's drivers leave them between edges.
.subckt held_pump up dnb finel vx vref vddd vdda vss
xpump up dnb vss finel vx vref ibp ibpc ibn ibnc vddd vss pump
xbias iref ibp ibpc ibn ibnc ibuf vdda vss bias
iref iref vss 20e-6
xbufferdiode ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

vvxupw vx_upw vxs 0
vvxdnw vx_dnw vxs 0
vvxupf vx_upf vxs 0
vvxdnf vx_dnf vxs 0
xupw vddd vddd vss vx_upw vref vddd vdda vss held_pump
xdnw vss vss vss vx_dnw vref vddd vdda vss held_pump
xupf vddd vddd vddd vx_upf vref vddd vdda vss held_pump
xdnf vss vss vddd vx_dnf vref vddd vdda vss held_pump

.control
dc vsweep 0.59 1.11 0.026
* A vx source takes up current in and gives down current out.
let iupw = i(vvxupw)
let iupf = i(vvxupf)
let idnw = -i(vvxdnw)
let idnf = -i(vvxdnf)
meas dc mid_upw find iupw at=0.85
meas dc max_upw max iupw
meas dc min_upw min iupw
echo "reading i_mid_upw $&mid_upw"
echo "reading i_max_upw $&max_upw"
echo "reading i_min_upw $&min_upw"
meas dc mid_dnw find idnw at=0.85
meas dc max_dnw max idnw
meas dc min_dnw min idnw
echo "reading i_mid_dnw $&mid_dnw"
echo "reading i_max_dnw $&max_dnw"
echo "reading i_min_dnw $&min_dnw"
meas dc mid_upf find iupf at=0.85
meas dc max_upf max iupf
meas dc min_upf min iupf
echo "reading i_mid_upf $&mid_upf"
echo "reading i_max_upf $&max_upf"
echo "reading i_min_upf $&min_upf"
meas dc mid_dnf find idnf at=0.85
meas dc max_dnf max idnf
meas dc min_dnf min idnf
echo "reading i_mid_dnf $&mid_dnf"
echo "reading i_max_dnf $&max_dnf"
echo "reading i_min_dnf $&min_dnf"
.endc
.end
