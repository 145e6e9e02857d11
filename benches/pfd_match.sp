pfd zero-skew match testbench
* Mismatch runs of the pfd need only one clean zero-skew cycle, so this deck
* runs four cycles where the pfd bench runs eighteen.

.param tstart = 20e-9
.param edge = 50e-12
.csparam tstart = {tstart}
.csparam period = {tclk}
.csparam half = {vdd/2}

* SUPPLY
vddd vddd 0 pwl(0 0 5e-9 {vdd})
vss vss 0 0

* CLOCKS
vref refsource 0 pulse(0 {vdd} {tstart - edge/2} {edge} {edge} {tclk/2 - edge} {tclk})
rref refsource ref 50
vmeas meassource 0 pulse(0 {vdd} {tstart - edge/2} {edge} {edge} {tclk/2 - edge} {tclk})
rmeas meassource meas 50

* HOLD AND RANGE PINS
vhold holdsource 0 0
rhold holdsource hold 50
vfine finesource 0 0
rfine finesource fine 50

xdut ref meas hold fine up dn dnb rst trk finel vddd vss pfd

* LOADS
cup up 0 15f
cdn dn 0 15f
cdnb dnb 0 15f
crst rst 0 10f
ctrk trk 0 10f
cfinel finel 0 10f

.tran 10e-12 {tstart + 3.5*tclk}
.save v(up) v(dn)

.control
run

* WIDTHS OF CYCLE 3
let from = tstart + 2.75*period
meas tran uprise when v(up)=$&half rise=1 td=$&from > /dev/null
meas tran upfall when v(up)=$&half fall=1 td=$&from > /dev/null
meas tran dnrise when v(dn)=$&half rise=1 td=$&from > /dev/null
meas tran dnfall when v(dn)=$&half fall=1 td=$&from > /dev/null
let upwidth = upfall - uprise
let dnwidth = dnfall - dnrise
echo "sample up 0 $&upwidth"
echo "sample dn 0 $&dnwidth"
.endc

.end
