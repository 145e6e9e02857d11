Pump third attempt: bias diodes
===============================

The third attempt changes only the pump's bias diodes and the bias currents
that feed them. The legs, drivers, clamps and bypass devices are as in the
second cut.

Design
------

- The PMOS diode's source, switch and cascode are four copies of their
  finger (m = 4, mult = 4), and the bias block sinks 80 uA from ibp
  (XBPLOW and XBPTOP at m = 4). Every finger still carries 20 uA, so the
  legs copy it as before, and I_u stays at ratio x 20 uA.
- The NMOS diode is two copies of its fingers, fed with 40 uA (XBNLOW and
  XBNTOP at m = 2).
- The PMOS cascode diode XPDCASB is 1 um long instead of 1.4 um. That puts
  ibpc about 0.13 V higher (0.69 V at the typical corner, 0.48 V at the slow
  one), so the cascodes of the idle legs turn on later as vx rises.

The extra 60 uA on vddd and 20 uA on vdda cost about 0.14 mW.

Where the misses came from
--------------------------

Every figure in this section comes from scratch copies of the run decks that
``signoff sim signoff/ankjit.toml transfer --corner tt --at fine=0`` (or
``fine=1``) wrote under build/signoff, run with ``ngspice -b`` and
num_threads=1, on the schematic with the extracted sampler. Each copy changes
one thing. The residual and gain are computed as the ``transfer`` figure does.

.. list-table:: Wide range, typical corner
   :header-rows: 1

   * - Scratch deck
     - residual (ps)
     - gain (mV/ps)
   * - as built (second cut)
     - 16.49
     - 1.025
   * - ibp, ibpc, ibn and ibnc held by ideal sources at their levels
     - 16.28
     - 1.039
   * - hold switch and its dummies replaced by an ideal switch, vx to vh
       wiring capacitor removed
     - 13.71
     - 1.130
   * - legs 2 to 4 removed (they are idle in the wide range)
     - 8.51
     - 1.204
   * - XPDCASB at L = 1 and XNDCASB at L = 2
     - 9.88
     - 1.044
   * - XPDCASB at L = 1
     - 7.30
     - 1.052

.. list-table:: Fine range, typical corner
   :header-rows: 1

   * - Scratch deck
     - residual (ps)
     - gain (mV/ps)
   * - as built (second cut)
     - 8.19
     - 3.733
   * - bias lines held by ideal sources
     - 8.10
     - 4.038
   * - this attempt (diodes at m = 4 and 2, XPDCASB at L = 1)
     - 3.51
     - 3.674

We read these as follows.

- The bias lines' memory is not what bends the wide range. Stiff lines moved
  the wide residual by 0.2 ps. In the fine range they moved the residual by
  as little, but raised the gain by 8%, so the kicks of four legs do compress
  the fine gain.
- The idle legs carry most of the wide residual. The samples sat up to 16 ps
  above the line between +20 and +140 ps and fell 9 ps below it at +200 ps.
  Without legs 2 to 4 that bow was gone. The PMOS cascode of an idle leg has
  ibpc (0.56 V) on its gate and its pmid clamped to vref, so once vx rises
  past about 0.9 V it conducts and charges pmid from vx. Three such nodes of
  about 40 fF each then load vx over the top of the range. Raising ibpc by
  0.13 V removed about half of the bow.
- Lowering ibnc as well (XNDCASB at L = 2) left a step of 9 ps at zero skew
  and moved the offset from -5.9 to +12.9 ps, so the NMOS cascode diode
  keeps its length.
- The hold switch (its feedthrough to vh and its own capacitance on vx) is a
  smaller term, about 3 ps of the wide residual and 10% of the gain.
- The fine range's residual came from single samples 5 to 8 ps below the
  line (at -35, -20 and +20 ps), with their neighbours within 2 ps. Stiff
  bias lines left them, and this attempt's diodes reduced them to 2.7 to
  3.5 ps. The cause is not traced further.

Headroom. At the slow corner XPDCASB at L = 1 leaves 0.143 V across the PMOS
diode's source finger, against 0.197 V at L = 1.4 and 0.171 V at L = 1.2 (DC
levels of the same scratch decks, retargeted to the slow corner). The source
is deeper in triode there, which the slow runs below have to show.

Offset. We switched off one group's mismatch at a time by giving its devices
mult = 10000 without m, which divides the kit's threshold mismatch by 100 and
leaves the current alone. The scratch deck is the ``offset`` deck cut after
its zero-skew sample, with the same mismatch switch and seeds 1 to 4, and the
offset is the zero-skew sample less vref over 1.025 mV/ps.

.. list-table:: Zero-skew offset (ps), typical corner, wide range
   :header-rows: 1

   * - Seed
     - every device
     - pump diodes quiet
     - whole pump quiet
     - this attempt
   * - 1
     - -17.4
     - -9.9
     - -8.6
     - -8.5
   * - 2
     - -24.5
     - -1.1
     - -4.3
     - -6.6
   * - 3
     - -18.8
     - -3.9
     - -6.8
     - -2.2
   * - 4
     - -23.3
     - -15.1
     -
     -

Without mismatch the same sample reads -5.9 ps. The four bias diodes carry
nearly all of the pump's share. The kit gives the PMOS source finger
(2 x 0.25 um) about 8.3 mV of threshold sigma, about 8% of its current at
0.2 V of overdrive, and every leg copies it, while the 36 leg fingers
average their own.

Results of this attempt
-----------------------

Every figure here comes from the schematic with the extracted sampler, at
commit 0b82186, from ``signoff sim signoff/ankjit.toml transfer --corner X
--at fine=0`` (and ``fine=1``), ``offset --corner tt``, ``power --corner tt``
and ``top --corner X``. The second cut's figures are from the whole CI run of
42c5712.

.. list-table::
   :header-rows: 1

   * - Row
     - second cut, tt / slow / fast
     - this attempt, tt / slow / fast
     - limit
   * - gain_wide (mV/ps)
     - 1.025 / 0.909 / 1.035
     - 1.051 / 0.936 / 1.087
     - 0.9 to 1.3
   * - gain_fine (mV/ps)
     - 3.733 / 3.187 / 3.830
     - 3.674 / 3.653 / 3.879
     - 3.6 to 5.2
   * - residual_wide (ps)
     - 16.5 / 17.7 / 15.8
     - 7.07 / 9.97 / 20.1
     - 3
   * - residual_fine (ps)
     - 8.19 / 8.56 / 8.34
     - 3.51 / 10.8 / 7.69
     - 1
   * - offset (ps, 30 samples at tt)
     - 43.2 (mean -6.6, sigma 12.2)
     - 23.8 (mean +0.6, sigma 7.71)
     - 15
   * - power (mW, tt)
     - 2.200
     - 2.363
     - 2
   * - function (span error in ``top``, tt / slow)
     - 15.7% / 24.5%
     - 16.4% / 25.4%
     - 18%

- The slow corner gains most in ``transfer``. Its fine gain went from 3.19 to
  3.65 mV/ps, which meets gain_fine at every corner with 1.5% to spare at the
  slow one. ``top`` at the slow corner did not follow: its two samples per
  range gave 0.889 and 3.283 mV/ps, and the span error rose from 24.5 to
  25.4%. The two benches differ in the skews and in the cycles before each
  sample, and this difference is not traced.
- The wide residual fell at the typical and slow corners but rose at the fast
  one, where the samples between -140 and +20 ps sit 10 to 20 ps below the
  line. That sag is new and not traced.
- At the slow corner the fine residual is scatter of up to 11 ps between
  neighbouring skews, against 3.5 ps at the typical corner.
- The offset sigma fell from 12.2 to 7.7 ps. The buffer (3.24 mV, about
  3.1 ps) and the pfd (1.4 ps) give about 3.4 ps together, which leaves the
  pump about 3.4 ps at the present mean. The pump still carries about 6.9 ps,
  and another halving would need four times the diodes' current.
- Power rose by 0.16 mW, a little more than the 0.14 mW of the diodes'
  current. Power was already over its limit, and this attempt takes it
  further away.
- ``top`` at the typical corner gave 1.046 and 3.680 mV/ps. ``top`` at the
  fast corner, ripple, settle, droop, stability, power-up and the pump
  bench's rows were not run on this attempt.

Proposals outside these files
-----------------------------

- Idle legs. At the typical corner the wide samples still sit up to 7 ps
  above the line between +20 and +140 ps, the shape that removing the idle
  legs took away. Parking the idle
  legs' cascode gates was tried in the first cut and dumped charge on the
  bias lines at every change of range. A separate cascode line for legs 2 to
  4, driven to vddd (P) and vss (N) in the wide range through switches in
  the pump, would keep the shared ibpc and ibnc quiet. It needs devices in
  the leg subcircuit.
- Hold switch. An ideal switch took the wide residual from 16.5 to 13.7 ps
  and the wide gain up by 10%. The sampler note's proposal of two gates in
  series with the middle node tied to vref while open aims at this.
- Power. Removing the idle legs raised the wide gain by 17%, so most of that
  is their capacitance on vx. With them off vx, ratio could drop by about a
  sixth for the same gain, and the drivers, which scale with I_u, would pay
  back the 0.14 mW of these diodes.

At the tight tolerance, with the drawn pfd
------------------------------------------

The figures above came from ngspice's default truncation tolerance, which
put up to 20 mV of error on a pump pulse (design note "Pump charge wrong by
up to 20 mV at ngspice's default tolerance"). The whole CI run of 4a65dc0
(``.ci/run`` on a clean clone, truncation tolerance 2, pfd and sampler
extracted, pump schematic, pfd sizes retuned for its layout) gave:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
     - limit
   * - gain_wide (mV/ps)
     - 1.048
     - 0.906
     - 1.069
     - 0.9 to 1.3
   * - gain_fine (mV/ps)
     - 3.867
     - 3.259
     - 3.828
     - 3.6 to 5.2
   * - residual_wide (ps)
     - 7.17
     - 23.0
     - 16.8
     - 3
   * - residual_fine (ps)
     - 2.77
     - 3.92
     - 5.37
     - 1
   * - function (%)
     - 11.2
     - 26.2
     - 12.0
     - 18

The offset was 24.0 ps (mean +0.50, sigma 7.82, 30 samples at tt). The fine
gain at slow is not met after all. The shorter PMOS cascode diode also moved
the DC match of up and down: the pump's DC bench (``signoff sim
signoff/pump.toml pump_dc --schematic``) reads 2.0% at tt and 6.1% at slow,
where the second cut read 0.03% at tt. At slow the wide range now has a kink
at zero skew, and residual_wide rose from 13.4 to 23.0 ps there. A fourth
attempt should restore the PMOS diode's headroom at slow (a cascode diode
between L = 1 and 1.4, or a wider source finger in the diode and the legs
alike) before anything else.
