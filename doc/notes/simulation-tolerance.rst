Pump charge wrong by up to 20 mV at ngspice's default tolerance
===============================================================

Every whole-circuit figure up to commit 0da7f9f, and every pump bench figure,
came from gear integration at ngspice's default truncation-error tolerance
(``trtol`` 7). That tolerance is too loose for this circuit. A pump pulse's
charge came out up to 20 mV wrong on vx, and wrong by a different amount from
cycle to cycle, so part of the residual, the fine range's compression and the
pump's memory figure were numerical.

How it showed
-------------

The power-up run (``powerup`` at tt, 146 cycles at +100 ps) held one sample,
at cycle 132, 4.2 mV above its neighbours. A copy of the deck run for 300
cycles gave the same value there and settled values after it, so the end of
the run was not the cause. Probing the copy showed that in cycle 132 trk fell
18 ps earlier than in the other sample cycles (0.858 ns against 0.876 ns after
the ref edge) and vx was 4 mV higher before trk fell, with the bias lines and
vref unchanged. Nothing in the circuit differs in that cycle.

The same copy, run to 150 cycles with tighter tolerances (``ngspice -b`` on
copies of the deck that ``signoff sim`` writes, KLU, 100 ps step cap), held:

.. list-table:: Held samples at tt, mV above 950
   :header-rows: 1

   * - Setting
     - Accepted points
     - 67
     - 80
     - 106
     - 119
     - 132
   * - default (trtol 7)
     - not recorded
     - 6.89
     - 7.17
     - 6.14
     - 5.87
     - 10.08
   * - trtol 3
     - 28,937
     - 7.52
     - 8.79
     - 7.72
     - 7.46
     - 7.86
   * - trtol 1
     - 44,039
     - 8.05
     - 8.38
     - 7.35
     - 6.91
     - 6.81
   * - chgtol 1e-16
     - 62,390
     - 8.07
     - 8.27
     - 7.14
     - 6.84
     - 6.70

trtol 1 and a hundredfold tighter charge tolerance agree within 0.2 mV, so
we take trtol 1 as converged. In cycle 132 trk fell at 0.8766 ns with trtol 1,
as in every other cycle.

Effect on the figures
---------------------

``top`` at tt (62 cycles after the 400 ns start), held values in V:

.. list-table::
   :header-rows: 1

   * - trtol
     - Accepted points
     - wide +150 ps
     - wide -150 ps
     - fine -40 ps
     - fine +40 ps
   * - 7 (default)
     - 13,038
     - 0.99393
     - 0.69205
     - 0.70879
     - 1.00560
   * - 5
     - 14,350
     - 0.99506
     - 0.68739
     - 0.68285
     - 0.99091
   * - 3
     - 16,546
     - 0.99499
     - 0.68823
     - 0.68778
     - 0.99612
   * - 2
     - 18,911
     - 0.99654
     - 0.68958
     - 0.68795
     - 0.99790
   * - 1
     - 23,114
     - 0.99580
     - 0.68905
     - 0.68837
     - 0.99805

``transfer`` at tt, 21 skews (the CI run's deck with KLU added, and the same
with trtol 1):

.. list-table::
   :header-rows: 1

   * - Range, trtol
     - Gain (mV/ps)
     - Residual (ps)
     - Offset (ps)
   * - wide, 7
     - 1.025
     - 16.5
     - -5.88
   * - wide, 1
     - 1.033
     - 10.6
     - -5.35
   * - fine, 7
     - 3.733
     - 8.19
     - -0.07
   * - fine, 1
     - 3.887
     - 2.41
     - -3.43

The pump bench at tt moved as much (``signoff sim signoff/ankjit.toml pump
--corner tt`` with trtol 2, and a copy of its deck with trtol 1). Its memory
figure, a small difference of two charges, had not settled at trtol 2:

.. list-table::
   :header-rows: 1

   * - Figure
     - trtol 7 (CI run of 42c5712)
     - trtol 2
     - trtol 1
   * - zero-skew charge (ps)
     - 2.84
     - 2.29
     - 2.75
   * - supply sensitivity (ps/V)
     - 11.3
     - 27.2
     - 23.0
   * - on-time difference (ps)
     - 9.71
     - 9.61
     - 8.68
   * - up/down match (%)
     - 1.46
     - 1.46
     - 1.46
   * - memory (%)
     - 0.207
     - 1.63
     - 0.308
   * - kick (mV)
     - 40.7
     - 41.6
     - 41.2

The held output's settling is not sensitive: ``hold`` at tt and +200 ps gave
1.03420 and 1.03346 V with trtol 1 against 1.03411 and 1.03337 V at the
default, the same 0.74 mV settle figure.

Fix
---

The whole-circuit decks that read the pump's charge (``top``,
``transfer``, ``offset``, ``ripple``, ``powerup``, ``capture``) set trtol 2,
which stayed within 0.8 mV of trtol 1 on ``top`` at about 1.45 times the time
points of the default. They set it in their control block at 4 ns clocks
only: the 500 MHz stretch runs keep the default, because the pfd's reset
leaves no room for a pulse there and their transfer, offset and ripple
figures mean nothing. ``hold``, ``droop`` and ``power`` keep the default. The
pump bench sets trtol 1.
This adds CPU time to CI, which was already over its budget (``ci_time`` in
signoff/pending). Every figure of a pump row and of a whole-circuit row from
before this change (the notes "Pump first cut", "Pump second cut" and the
README's results of commit 42c5712) carries this error.

What the residual is once the tolerance is tight
------------------------------------------------

With trtol 1 (tt) and trtol 2 (slow, ``signoff sim signoff/ankjit.toml
transfer --corner slow``), the residual against the calibration line at
±80% of range is a smooth bow, not a scatter between neighbouring skews.
In ps, from the same runs:

.. list-table::
   :header-rows: 1

   * - Run
     - -200
     - -100
     - 0
     - +60
     - +100
     - +200
   * - wide, tt
     - +1.3
     - -1.4
     - +3.3
     - +10.6
     - +9.4
     - -9.4
   * - wide, slow
     - -13.4
     - -2.0
     - +1.0
     - +9.9
     - +10.0
     - -9.5

The negative side is nearly straight, and the positive side bends over as
vx rises. At slow the -200 ps point also falls off, where vx reaches about
0.64 V. The fine range's residual is a bow of about 2.5 ps. Which part of the
pump bends the positive side is split in the note "Pump third attempt: bias
diodes".
