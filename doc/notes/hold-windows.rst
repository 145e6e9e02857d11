Hold windows of the sampled decks
=================================

The transfer, offset and ripple decks held each sample for 12 cycles
(47 ns) before reading vout, and each sample cost 13 or 14 cycles of
simulation. Ripple alone ran 144 cycles in each of its 24 runs, about a
third of the clock cycles that CI simulates. We measured how long the held
output really needs, and shortened the windows to what it showed.

Settling of the held output
---------------------------

A scratch copy of the ``top`` deck that ``signoff sim signoff/ankjit.toml top``
writes was run with ``ngspice -b`` and signoff's own ``.spiceinit``
(ngbehavior hsa), reading vout 0.2 ns before each ref edge from 5 to 12
cycles after each of its four samples. The table gives each read against the
read after 12 cycles, at even cycle counts only, for the reason given below.

.. list-table:: Held output against the read after 12 cycles (mV)
   :header-rows: 1

   * - Sample (step on vout)
     - tt, 6
     - tt, 8
     - tt, 10
     - slow, 6
     - slow, 8
     - slow, 10
   * - wide +150 ps, after tracking
     - -0.040
     - 0.020
     - 0.010
     - 0.035
     - 0.028
     - 0.013
   * - wide -150 ps, after +150 ps (0.27 to 0.31 V)
     - -0.028
     - 0.001
     - -0.002
     - 0.569
     - 0.119
     - 0.017
   * - fine -40 ps, after wide -150 ps (6 to 47 mV)
     - 0.015
     - 0.004
     - -0.002
     - 0.273
     - 0.069
     - 0.009
   * - fine +40 ps, after -40 ps (0.26 to 0.31 V)
     - -0.090
     - 0.010
     - 0.010
     - 0.196
     - 0.049
     - 0.010

A full-scale step is within about 0.05 mV after 9 cycles at the slow
corner, which is 0.05 ps in the wide range. A step of a few tens of mV is
within about 0.1 mV after 7 cycles.

When these reads were taken, the held output also moved by about 3.2 mV
between odd and even cycles of ``top``, at both corners, because top
alternates the skew every cycle while a sample is held and vx fed through to
vh (design note "Sampler feedthrough and the extracted C_x"). vx is now reset
while a sample is kept (design note "Held output following the later
cycles"). The transfer, offset and ripple decks repeat the sample's own skew
through the window, so every read of theirs follows a cycle at the same
skew.

Windows now
-----------

- transfer holds its 21 samples for 9 cycles each (214 cycles a run, was
  277).
- offset holds its zero-skew sample, which follows the lead at zero skew,
  for 7 cycles and the two calibration samples for 9 (32 cycles, was 43).
- ripple takes its eight samples first, 8 cycles apart, each held for 7,
  then the two calibration samples, each held for 9 (88 cycles, was 144).
  Samples 8 cycles apart fall on ripple phases 0.32 of a period apart at
  10 MHz and 0.84 at 120 MHz, so the eight spread over the whole period at
  both frequencies.
- top, capture and power-up keep 12 cycles.

Checks at the typical corner (``signoff sim``, schematic pump, pfd and
sampler extracted):

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - transfer, wide: gain, residual
     - 1.048 mV/ps, 7.17 ps (CI of 4a65dc0)
     - 1.0489 mV/ps, 6.88 ps
   * - ripple, 120 MHz, +150 ps: error, gain
     - 11.57 ps, 1.0667 mV/ps
     - 13.70 ps, 1.0456 mV/ps

The transfer figures agree within the 0.8 mV that truncation tolerance 2
leaves on a sample (design note "Pump charge wrong by up to 20 mV at
ngspice's default tolerance"). The ripple figure is a peak-to-peak over
eight phases, and the new samples fall on other phases of the same error, so
it moves. The calibration samples see the ripple too, which moves the gain
by 2%.
