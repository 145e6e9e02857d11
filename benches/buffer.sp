Ankjit output buffer offset bench
* The buffer has its own supply source, so that its current is read apart
* from the bias block's.

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdda}
Vbuffer vdda buffer_supply 0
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
Vhold vh 0 0.85
XBUFFER vh vout vout ibuf buffer_supply 0 buffer
CADC vout 0 2p

.control
op
let offset_mv = 1000*(v(vout) - v(vh))
let power_mw = 1000*i(vbuffer)*v(vdda)
echo "offset_mv = $&offset_mv"
echo "power_mw = $&power_mw"
.endc
.end
