Buffer complementary input pair
===============================

The buffer now has the complementary input pair of the plan. The native NMOS
pair (30/0.9) stays as it was, and an LVT PMOS pair (4/0.5, two fingers, n-well
tied to its tail) sits on the same two follower outputs, with its drains on the
bottom of the folded cascode. The native follower still takes vh at constant
current, and the matched follower still closes the loop. At 0.85 V and the
typical corner the PMOS pair runs at 2.7 uA and gives about a tenth of the input
gm. At the slow corner and 0.55 V the native pair still runs at 6.4 uA per side
with its tail at 0.31 V, so the PMOS half is a margin on the gain there rather
than the only path.

Unless a row says otherwise, the figures below come from the schematic at the
typical corner. Offsets are sigmas over 60 samples with the seeds of the buffer
bench. The final design was run with ``signoff sim signoff/ankjit.toml buffer
--corner tt``, and the attempts with a scratch copy of the same deck, which
gives the same figure for the same netlist.

Thin oxide on the sense node
----------------------------

The first attempt put a 40/1 LVT PMOS pair at 12 uA beside the native pair.
Offset fell from 3.82 to 2.88 mV, but the held value moved by up to 12 mV in
the step bench below, and the sense follower was still 29 mV from its settled
Vgs 0.5 ns after the step. The thin oxide puts about 8 fF/um2 on the sense node,
against about 3 fF/um2 for the native gate. The input gm also doubled, which
took the phase margin at the typical corner to 58 deg at 100 MHz
(``signoff sim signoff/ankjit.toml stability --corner tt``).

Fix: the PMOS pair is 2 um2 per device at 2.7 uA. Its threshold mismatch at
equal gate capacitance is more than twice the native's, so it is weighted by a
small share of gm rather than made large. The offset that this costs was won
back with longer fold and mirror devices at the same area and with followers
of 48/0.9 instead of 38/0.9.

Attempts
--------

The step figures are the worst held-value move, bow and earlier-cycle
dependence at the typical corner, from the step bench below.

======  ==========================================================  ============  ======================
Run     Change                                                      Offset sigma  Move, bow, dependence
======  ==========================================================  ============  ======================
first   one native pair (the committed first cut)                   3.82 mV       1.51, 0.79, 0.82 mV
c1      PMOS 40/1, 12 uA tail                                       2.88 mV       12.1, 4.37, 3.09 mV
v1      PMOS 8/1, 4.7 uA                                            3.24 mV       2.77, 0.99, 1.09 mV
v2      v1, followers 56/0.9                                        3.01 mV       3.02, 1.18, 1.27 mV
v4      PMOS 4/0.5, 4.7 uA                                          3.56 mV       1.15, 0.83, 0.97 mV
v5      v1 with the PMOS n-well on vdda                             3.24 mV       2.86, 1.08, 1.19 mV
v7      v4 at 2.7 uA, fold 13.4/6, mirror 5.4/4.5                   3.38 mV       1.12, 0.75, 0.73 mV
v6      v7, followers 56/0.9                                        3.16 mV       1.71, 0.89, 0.86 mV
v8      v7, native pair 38/0.9, sinks 30/4                          3.14 mV       3.27, 1.03, 0.92 mV
v9      v7, followers 46/0.9, sinks 30/4                            3.21 mV       1.95, 0.90, 0.81 mV
v10     v7, PMOS 2/2                                                3.30 mV       2.08, 0.95, 0.92 mV
v11     v7, PMOS 2/4                                                3.31 mV       4.42, 1.14, 1.07 mV
v6p     v6, output stage 77 uA                                      3.16 mV       1.71, 0.88, 0.84 mV
final   v6p, followers 48/0.9                                       3.24 mV       1.42, 0.83, 0.79 mV
======  ==========================================================  ============  ======================

Some findings from these runs:

- The 30/4 sinks of v8 and v9 moved the held value more, most likely through
  their larger gate-drain capacitance on ibuf, which every sink and tail
  shares. They also ran about 6 uA above 72 uA.
- Fold sources of 10/8 and a mirror of 4/6 took another 0.01 mV off the offset
  but cut the unity gain to 41 MHz at the fast corner, so they were dropped.
- Followers of 56/0.9 (v6p) gave the most offset margin, but at the slow
  corner they moved the held value by 2.13 mV, bowed by 0.93 mV and depended
  on the earlier cycle by 0.94 mV, against 1.79, 0.80 and 0.75 mV for the
  first cut. At 48/0.9 every held-charge figure stays within 0.16 mV of the
  first cut at every corner, so we kept 48/0.9 and 3.24 mV.
- The 48/0.9 followers add about 6 fF on vh (24 to 30 fF, from an ac run at
  1 MHz), which raises C_x by about 1% and lowers the gain by as much. The
  pump's I_u must be re-centred with it.

Offset of each group
--------------------

Each group's mismatch alone, with the others switched off, over the same
60 samples (scratch deck):

=================  ============
Group              Offset sigma
=================  ============
native pair        2.14 mV
followers          1.89 mV
LVT PMOS pair      1.18 mV
mirror             0.49 mV
fold sources       0.42 mV
follower sinks     0.39 mV
cascodes           0.28 mV
=================  ============

The native pair and the followers set the offset, and both trade against the
load on the sense node or on vh. The ``buffer_offset`` row reads 3.24 mV
against 3.3 mV.

Held charge
-----------

The step bench is a scratch deck. An ideal step on vx, 0.2 ns into each 4 ns
cycle, reaches vh through a 1 kohm switch with 100 fF on vh, and the switch
opens 0.55 ns after the step. vx and vh return to 0.85 V from 2.1 ns and the
switch closes again at 2.2 ns, as in the sampler's cycle. Steps run from -0.3
to +0.3 V, and +0.2 and -0.2 V each follow a step of either sign. The move is
the held vh 2 ns into the cycle less the step level, the bow is the largest
deviation from the line through the moves at -0.2 and +0.2 V, and the
dependence is the largest difference between equal steps after different
cycles. The lag is the sense follower's distance from its settled Vgs 0.5 ns
after the step.

======  ===================  =====================  =====================  =====================
Corner  Buffer               Move                   Bow                    Dependence, lag
======  ===================  =====================  =====================  =====================
tt      first cut            1.51 mV                0.79 mV                0.82 mV, 5.6 mV
tt      final                1.42 mV                0.83 mV                0.79 mV, 5.7 mV
slow    first cut            1.79 mV                0.80 mV                0.75 mV, 4.7 mV
slow    final                1.83 mV                0.85 mV                0.88 mV, 4.7 mV
fast    first cut            1.12 mV                0.75 mV                0.84 mV, 6.9 mV
fast    final                1.28 mV                0.76 mV                0.79 mV, 7.2 mV
======  ===================  =====================  =====================  =====================

This bench returns vh to 0.85 V every cycle while the loop is still settling
from the last one, so its bow and dependence read higher than those of the
follower-lag note (0.54 and 0.22 mV), for the first cut too. Against the first
cut on the same bench, the final buffer is worse by at most 0.16 mV in move
(fast), 0.05 mV in bow and 0.13 mV in dependence (slow), and its sense
follower is within 7.2 mV of its settled Vgs 0.5 ns after the step.

Stability, slew and power
-------------------------

From ``signoff sim signoff/ankjit.toml stability --corner tt`` (then slow and
fast) and ``signoff sim signoff/ankjit.toml buffer --corner tt``, on the
schematic:

======  ====================  ===============  =============
Corner  Phase margin          Unity gain       Slew
======  ====================  ===============  =============
tt      72.9 to 73.3 deg      54.1 to 55.4 MHz 29.9 V/us
slow    74.6 to 74.7 deg      57.4 to 60.3 MHz 25.6 V/us
fast    67.8 deg              47.1 to 48.0 MHz 34.6 V/us
======  ====================  ===============  =============

The stability deck now steps vh between 0.6 and 1.1 V after its ac runs and
prints the slower of the two 20 to 80% slew rates. A rising step of 0.5 V
overshoots by about 70 mV at the typical corner while the first stage slews,
in the first cut too, and settles well within the 40 ns of the settle row.

The buffer draws 0.497 mW from vdda at the typical corner, against 0.502 mW
for the first cut in the same deck (bias block apart). The PMOS pair adds
2.7 uA, and the output stage went from 80 to 77 uA to pay for it.
