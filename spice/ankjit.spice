.subckt ankjit ref meas hold fine vref iref vout vddd vdda vss

XPFD ref meas hold fine up dn dnb rst trk finel vddd vss pfd
XPUMP up dnb rst finel vx vref ibp ibpc ibn ibnc vddd vss pump
XSAMPLER vx vh vref rst trk vddd vdda vss sampler
XBIAS iref ibp ibpc ibn ibnc ibuf vdda vss bias
XBUFFER vh vout vout ibuf vdda vss buffer

* ESTIMATED WIRE LOADS
* These leave once the pfd, pump and sampler are drawn and extracted. vx and
* vh have none: the extracted sampler carries more wiring on them than these
* estimates gave the whole nets. up and dn have none for the same reason
* with the extracted pfd. dnb has none either, although the second-cut pfd
* carries only 2.4 fF of its former 6 fF estimate. rst, trk and finel keep
* theirs for the route to the sampler and the pump.
CWRST rst vss 8f
CWTRK trk vss 8f
CWFINE finel vss 6f
CWBP ibp vss 5f
CWBPC ibpc vss 5f
CWBN ibn vss 5f
CWBNC ibnc vss 5f
CWBUF ibuf vss 5f
CWOUT vout vss 10f

.ends ankjit
