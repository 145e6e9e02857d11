.subckt ankjit ref meas hold fine vref iref vout vddd vdda vss

XPFD ref meas hold fine up dn dnb rst trk finel vddd vss pfd
XPUMP up dnb rst finel vx vref ibp ibpc ibn ibnc vddd vss pump
XSAMPLER vx vh vref rst trk vddd vdda vss sampler
XBIAS iref ibp ibpc ibn ibnc ibuf vdda vss bias
XBUFFER vh vout vout ibuf vdda vss buffer

* ESTIMATED WIRE LOADS
* Only the routes between blocks are left here: the extracted pfd, pump and
* sampler carry their own wiring. vx, vh, up, dn and dnb have none, because
* the extracted blocks carry more on them than these estimates gave the whole
* nets. rst, trk and finel keep theirs for the route to the sampler and the
* pump, and the bias lines and ibuf for the route from the bias block, which
* is not drawn.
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
