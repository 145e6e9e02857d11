pfd block testbench

.param tstart = 20e-9
.param edge = 50e-12
.func onset(n, s) {tstart + n*tclk + s - edge/2}
.csparam tstart = {tstart}
.csparam period = {tclk}
.csparam half = {vdd/2}

* SUPPLY
vddd vddd 0 pwl(0 0 5e-9 {vdd})
vss vss 0 0

* CLOCKS
vref refsource 0 pulse(0 {vdd} {tstart - edge/2} {edge} {edge} {tclk/2 - edge} {tclk})
rref refsource ref 50

* Cycles 2 to 8 step the skew of meas over -200, -50, -5, 0, 5, 50 and 200 ps
* (negative when meas leads ref). Cycle 16 runs at +200 ps, and fine rises in
* the middle of its up pulse.
vmeas meassource 0 pwl(0 0
+ {onset(0, 0)} 0 {onset(0, 0) + edge} {vdd} {onset(0, 0) + tclk/2} {vdd} {onset(0, 0) + tclk/2 + edge} 0
+ {onset(1, 0)} 0 {onset(1, 0) + edge} {vdd} {onset(1, 0) + tclk/2} {vdd} {onset(1, 0) + tclk/2 + edge} 0
+ {onset(2, -200e-12)} 0 {onset(2, -200e-12) + edge} {vdd} {onset(2, -200e-12) + tclk/2} {vdd} {onset(2, -200e-12) + tclk/2 + edge} 0
+ {onset(3, -50e-12)} 0 {onset(3, -50e-12) + edge} {vdd} {onset(3, -50e-12) + tclk/2} {vdd} {onset(3, -50e-12) + tclk/2 + edge} 0
+ {onset(4, -5e-12)} 0 {onset(4, -5e-12) + edge} {vdd} {onset(4, -5e-12) + tclk/2} {vdd} {onset(4, -5e-12) + tclk/2 + edge} 0
+ {onset(5, 0)} 0 {onset(5, 0) + edge} {vdd} {onset(5, 0) + tclk/2} {vdd} {onset(5, 0) + tclk/2 + edge} 0
+ {onset(6, 5e-12)} 0 {onset(6, 5e-12) + edge} {vdd} {onset(6, 5e-12) + tclk/2} {vdd} {onset(6, 5e-12) + tclk/2 + edge} 0
+ {onset(7, 50e-12)} 0 {onset(7, 50e-12) + edge} {vdd} {onset(7, 50e-12) + tclk/2} {vdd} {onset(7, 50e-12) + tclk/2 + edge} 0
+ {onset(8, 200e-12)} 0 {onset(8, 200e-12) + edge} {vdd} {onset(8, 200e-12) + tclk/2} {vdd} {onset(8, 200e-12) + tclk/2 + edge} 0
+ {onset(9, 0)} 0 {onset(9, 0) + edge} {vdd} {onset(9, 0) + tclk/2} {vdd} {onset(9, 0) + tclk/2 + edge} 0
+ {onset(10, 0)} 0 {onset(10, 0) + edge} {vdd} {onset(10, 0) + tclk/2} {vdd} {onset(10, 0) + tclk/2 + edge} 0
+ {onset(11, 0)} 0 {onset(11, 0) + edge} {vdd} {onset(11, 0) + tclk/2} {vdd} {onset(11, 0) + tclk/2 + edge} 0
+ {onset(12, 0)} 0 {onset(12, 0) + edge} {vdd} {onset(12, 0) + tclk/2} {vdd} {onset(12, 0) + tclk/2 + edge} 0
+ {onset(13, 0)} 0 {onset(13, 0) + edge} {vdd} {onset(13, 0) + tclk/2} {vdd} {onset(13, 0) + tclk/2 + edge} 0
+ {onset(14, 0)} 0 {onset(14, 0) + edge} {vdd} {onset(14, 0) + tclk/2} {vdd} {onset(14, 0) + tclk/2 + edge} 0
+ {onset(15, 0)} 0 {onset(15, 0) + edge} {vdd} {onset(15, 0) + tclk/2} {vdd} {onset(15, 0) + tclk/2 + edge} 0
+ {onset(16, 200e-12)} 0 {onset(16, 200e-12) + edge} {vdd} {onset(16, 200e-12) + tclk/2} {vdd} {onset(16, 200e-12) + tclk/2 + edge} 0
+ {onset(17, 0)} 0 {onset(17, 0) + edge} {vdd} {onset(17, 0) + tclk/2} {vdd} {onset(17, 0) + tclk/2 + edge} 0)
rmeas meassource meas 50

* HOLD AND RANGE PINS
* hold is high at the edges of cycles 10 to 13 and low again at cycle 14.
vhold holdsource 0 pwl(0 0 {onset(9, 0.75*tclk)} 0 {onset(9, 0.75*tclk) + edge} {vdd}
+ {onset(13, 0.75*tclk)} {vdd} {onset(13, 0.75*tclk) + edge} 0)
rhold holdsource hold 50
vfine finesource 0 pwl(0 0 {onset(16, 350e-12)} 0 {onset(16, 350e-12) + edge} {vdd})
rfine finesource fine 50

xdut ref meas hold fine up dn dnb rst trk finel vddd vss pfd

* LOADS
cup up 0 15f
cdn dn 0 15f
cdnb dnb 0 15f
crst rst 0 10f
ctrk trk 0 10f
cfinel finel 0 10f

.tran 10e-12 {tstart + 18*tclk}
.save v(ref) v(up) v(dn) v(rst) v(trk) v(fine) v(finel) i(vddd)

.control
run

* Raw edge times only; benches/figures.py pfd turns them into figures.
* Measures print their own lines, so they go to /dev/null.
echo "reading half $&half"

* PULSE WIDTHS, CYCLES 2 TO 8
let cycle = 2
foreach offset -200e-12 -50e-12 -5e-12 0 5e-12 50e-12 200e-12
  let from = tstart + (cycle - 0.25)*period
  meas tran uprise when v(up)=$&half rise=1 td=$&from > /dev/null
  meas tran upfall when v(up)=$&half fall=1 td=$&from > /dev/null
  meas tran dnrise when v(dn)=$&half rise=1 td=$&from > /dev/null
  meas tran dnfall when v(dn)=$&half fall=1 td=$&from > /dev/null
  let upwidth = upfall - uprise
  let dnwidth = dnfall - dnrise
  echo "sample up $offset $&upwidth"
  echo "sample dn $offset $&dnwidth"
  let cycle = cycle + 1
end

* PHASES OF CYCLE 9
let from = tstart + 8.75*period
meas tran refrise when v(ref)=$&half rise=1 td=$&from > /dev/null
meas tran trkfall when v(trk)=$&half fall=1 td=$&refrise > /dev/null
meas tran rstrise when v(rst)=$&half rise=1 td=$&refrise > /dev/null
meas tran trkrise when v(trk)=$&half rise=1 td=$&refrise > /dev/null
meas tran rstfall when v(rst)=$&half fall=1 td=$&refrise > /dev/null
echo "reading ref_rise $&refrise"
echo "reading trk_fall $&trkfall"
echo "reading rst_rise $&rstrise"
echo "reading trk_rise $&trkrise"
echo "reading rst_fall $&rstfall"

* HOLD
* trk must stay low from the opening in cycle 10 until cycle 14, then rise
* in its window after the release edge.
let from = tstart + 10.4*period
let to = tstart + 14.5*period
meas tran trkheld max v(trk) from=$&from to=$&to > /dev/null
let from = tstart + 13.75*period
meas tran releaserise when v(ref)=$&half rise=1 td=$&from > /dev/null
meas tran releasetrk when v(trk)=$&half rise=1 td=$&releaserise > /dev/null
echo "reading trk_held_max $&trkheld"
echo "reading release_ref $&releaserise"
echo "reading release_trk $&releasetrk"

* RANGE LATCH
let from = tstart + period
meas tran finerise when v(fine)=$&half rise=1 td=$&from > /dev/null
meas tran finelrise when v(finel)=$&half rise=1 td=$&from > /dev/null
meas tran rstafter when v(rst)=$&half rise=1 td=$&finerise > /dev/null
meas tran rstend when v(rst)=$&half fall=1 td=$&rstafter > /dev/null
let to = tstart + 17.9*period
meas tran finellow min v(finel) from=$&rstend to=$&to > /dev/null
echo "reading finel_rise $&finelrise"
echo "reading rst_after_fine $&rstafter"
echo "reading rst_end_after_fine $&rstend"
echo "reading finel_min_after $&finellow"

* SUPPLY CURRENT
let from = tstart + 2*period
let to = tstart + 10*period
meas tran supply avg i(vddd) from=$&from to=$&to > /dev/null
echo "reading supply_current $&supply"
.endc

.end
