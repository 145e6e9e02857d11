Held output following the later cycles
======================================

A kept sample must stay where it is while the clocks run on, whatever skew
the later cycles have. With the sampler drawn and extracted it did not.
The ``kept`` bench keeps a cycle at full-scale skew, runs 20 more cycles at
the same skew and then the rest of the microsecond at the other end of the
range, all at 100 C, and prints the largest distance of vout from its value
40 ns after the hold switch opened (row ``kept_shift``, 2 mV, the droop
row's limit over the whole hold).

.. list-table:: ``signoff sim signoff/ankjit.toml kept --corner C`` before the fix (mV, pfd, pump and sampler extracted)
   :header-rows: 1

   * - Kept skew
     - tt
     - slow
     - fast
   * - +200 ps
     - 4.19
     - 3.86
     - 5.01
   * - -200 ps
     - 4.21
     - 3.69
     - 5.19

The droop and hold decks did not show it. They keep every later cycle at
one skew, so the shift is over before their first reading.

Cause
-----

The extracted sampler has 3.5 fF between vx and vh, most of it between the
drain and source strips of the hold gate (design note "Sampler layout").
While a sample was held, the pump went on integrating on vx every cycle and
vx sat at the later cycle's level from the end of the pulse until rst, about
half of each cycle. vh followed vx by 3.5 fF over about 150 fF, and the
buffer passed the mean, which follows the later cycles' skew with either
sign. With the same 3.5 fF added to the sampler schematic (scratch copy), the
``kept`` bench read 4.59 and 4.64 mV at tt and 5.66 and 5.76 mV at fast, and
0.12 to 0.16 mV at tt without it.

First attempt: two gates in series
----------------------------------

Two transmission gates in series, with their middle node clamped to vref by
an LVT NMOS on trkp while open, isolate vh from vx. On the sampler schematic
(scratch worktrees, pfd and pump extracted) the ``kept`` figure stayed within
0.19 mV, but the series gates hold far more channel than one gate for the
same resistance. An AC run of the sampler alone in track mode at tt and
0.85 V put 583 fF on vx with two gates of 1.5 times the single gate's width,
against 465 fF with the single gate. The ``top`` bench lost gain with every
size we tried:

.. list-table:: ``top``, sampler schematic without wiring, span error (%)
   :header-rows: 1

   * - Hold switch
     - tt
     - slow
   * - single gate (6 um NMOS, 12/0.35 PMOS)
     - 4.84
     - 29.6
   * - two gates, each the single gate's size
     - 10.99
     - 34.7
   * - two gates, each 1.5 times
     - 13.83
     - 39.3
   * - two gates, each twice
     - 17.87
     - 40.0

On the extracted sampler the same loss would have taken function_typ past
18%, so the series gates were dropped.

Fix
---

vx no longer needs to keep its value once the hold switch is open, so the
sampler now resets it from then on. The first stage of the reset chain is a
NOR of rst and trkp, the hold chain's last stage, which rises after both
halves of the hold gate are off. The reset switch then closes two gate
delays after the hold switch opens and stays closed until rst falls, or for
as long as a sample is kept. Behind a kept sample the pump's pulses drain
through the reset switch into vref. The mean of vx above vref over a cycle is
then the pulse charge times the reset resistance over the period. Against the
old mean, that is the reset switch's time constant (about 0.1 ns at tt and
0.5 ns at slow) over the 1.7 ns that vx used to sit at its level.

In a probed copy of the ``top`` deck at fast, trk fell at 0.84 ns, trkp rose
at 1.04 ns and the reset switch's gate at 1.16 ns, against rst at 2.14 ns.
In the reads of two cycles behind a kept sample (at 0, 0.3, 0.5, 0.7, 1.0,
1.5, 2.0, 3.0 and 3.5 ns), vx stood at most 36 mV from vref and was within
1 mV of it from 1.5 ns, and vh moved by at most 0.9 mV. The 3.5 fF is still drawn, so vh still
sees the reset step of its own cycle, as before, now about 0.3 ns after trk
falls instead of at 2.1 ns.

With 3.5 fF on the sampler schematic, the fix took the ``kept`` figure from
4.64 to 0.40 mV at tt and from 5.76 to 0.35 mV at fast, and the ``top`` span
error from 5.57 to 4.59% at tt and from 32.1 to 29.1% at slow. The held
sample after a hold now follows a released cycle whose pulse also drained
into vref, which removes part of the previous cycle's share from it.

Layout
------

The NOR takes the place of the first reset inverter in the driver row, and
the hold chain moves 3.6 um to the right, so the cell is now 75.2 um wide
(3286 um\ :sup:`2`). Its trkp pair is mirrored, so the middle node of the
PMOS stack joins two left strips on metal2, and an nwell bridge merges the
two PMOS wells (nwell.2a). ``signoff run signoff/sampler.toml`` reports no
DRC error in either deck, an LVS match and the planted missing hold via still
caught. The wiring on vx and vh is unchanged (30.3 and 16.6 fF, 3.5 fF
between them).

Figures with the fix
--------------------

From ``signoff sim signoff/ankjit.toml BENCH --corner C``, pfd, pump and
sampler extracted, bias and buffer schematic, and the same in the CI run of
7eac1ef. The "before" column is the CI run of f3bceaf except for ``kept``,
which is the table above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Before (tt, slow, fast)
   * - kept_shift (mV, +200 and -200 ps)
     - 0.41, 0.23
     - 0.64, 0.39
     - 0.36, 0.19
     - see above
   * - top span error (%)
     - 11.12
     - 31.81
     - 6.75
     - 11.7, 37.1, 8.65
   * - top gains, wide and fine (mV/ps)
     - 0.994, 3.91
     - 0.901, 3.00
     - 1.026, 4.28
     -
   * - transfer gains, wide and fine (mV/ps)
     - 0.986, 3.96
     - 0.892, 3.03
     - 1.016, 4.23
     - 0.976, 3.86 (tt), 0.847, 2.87 (slow), 1.004, 4.14 (fast)
   * - settle (mV, worst of +-200 ps)
     - 0.03
     - 0.14
     - 0.08
     - 0.69, 0.64, 0.69
   * - droop at 100 C (mV, worst of +-200 ps)
     - 0.16
     - 0.17
     - 0.17
     - 0.17, 0.23, 0.16
