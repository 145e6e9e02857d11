Ankjit output buffer loop gain bench
* The loop is broken at fb by double injection (Tian), with a zero-volt source in
* series and a zero-amp source into fb, so the operating point stays the closed loop's.

* SUPPLY AND REFERENCE
Vdda vdda 0 {vdda}
Iref iref 0 20u

* PUMP BIAS OUTPUTS
* The pump's diodes are absent, so their mirror outputs are parked on the
* rails where the pump's diodes would hold them (ibp and ibpc on vddd).
Vddd vddd 0 {vdd}
Vibp ibp vddd 0
Vibpc ibpc vddd 0
Vibn ibn 0 0
Vibnc ibnc 0 0

* BIAS, BUFFER AND ADC LOAD
XBIAS iref ibp ibpc ibn ibnc ibuf vdda 0 bias
* The step to the other end of the range and back gives the slew in both
* directions; the ac analyses see only its dc level.
Vhold vh 0 dc {vin} pulse({vin} {1.7 - vin} 50n 1n 1n 200n 400n)
XBUFFER vh vout fb ibuf vdda 0 buffer
CADC vout 0 2p

* LOOP BREAK
Vbreak fb vout dc 0 ac 1
Iinject 0 fb dc 0 ac 0

.csparam vstart = {vin}
.csparam vstep = {1.7 - vin}

.control
ac dec 40 1k 10g
let loop_v = -v(vout)/v(fb)
set voltage_run = $curplot

alter @vbreak[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 10g
let returned = -i(vbreak)
let loop_i = -returned/(returned + 1)
let loop_v = {$voltage_run}.loop_v
let t = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
wrdata loopgain.txt real(t) imag(t)

let magnitude = abs(t)
let phase = 180/pi*cph(t)
meas ac crossing when magnitude=1 fall=1
meas ac phase_at_crossing find phase at=crossing
let phase_margin_deg = 180 + phase_at_crossing
let ugb_mhz = crossing/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugb_mhz = $&ugb_mhz"

* SLEW, 20 TO 80% OF THE STEP
tran 0.1n 400n
let low = vstart
let high = vstep
if vstep < vstart
  let low = vstep
  let high = vstart
end
let lower = low + 0.2*(high - low)
let upper = low + 0.8*(high - low)
meas tran rise_lower when v(vout)=$&lower rise=1 > /dev/null
meas tran rise_upper when v(vout)=$&upper rise=1 > /dev/null
meas tran fall_upper when v(vout)=$&upper fall=1 > /dev/null
meas tran fall_lower when v(vout)=$&lower fall=1 > /dev/null
let rising = 0.6*(high - low)/(rise_upper - rise_lower)
let falling = 0.6*(high - low)/(fall_lower - fall_upper)
let slew_v_per_us = rising*1e-6
if falling < rising
  let slew_v_per_us = falling*1e-6
end
echo "slew_v_per_us = $&slew_v_per_us"
.endc
.end
