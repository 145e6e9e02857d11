Whole-circuit runs capped at a 10 ps step
=========================================

The first whole-circuit run of ``top`` took 222 s of CPU for 288 ns, about
13 minutes per simulated microsecond, where the plan's CI budget assumes 1.
A 100 ns profile showed 10,383 time points with none rejected: ngspice caps
the step at the print step when no maximum is given, so ``.tran 10p`` forced
a 10 ps step through every quiet stretch.

Fix: the decks give a 100 ps maximum step (``MAX_STEP`` in
``benches/make_decks.py``). The same profile then took 2,720 points at a
50 ps cap and 1,761 at 200 ps, with vout within 0.03 mV of the 10 ps run.
In the first whole ``signoff run`` (eight runs in parallel on eight cores)
the ``top`` deck, 0.648 us of simulated time, took 144 to 155 s at the three
corners: about 3.7 CPU-minutes per simulated microsecond on the schematic,
against the 1 minute that the plan's CI budget assumed. The whole run is
therefore longer than the 30 minutes that CI aims at; see the README.

Trapezoidal ringing with the second-cut pump
--------------------------------------------

With the second-cut pump (switched nodes clamped to vref during rst) the held
values of ``top`` at the typical corner moved with the step cap by far more
than the 0.03 mV above. Scratch copies of the deck, run by ``signoff sim``
with the extracted sampler and ``ratio`` at 33:

.. list-table::
   :header-rows: 1

   * - Integration, step cap
     - Held values (V)
     - CPU (s)
   * - trapezoidal, 250 ps
     - 0.97884, 0.69562, 0.65694, 0.99654
     - 102
   * - trapezoidal, 100 ps
     - 0.97907, 0.69307, 0.65393, 0.99662
     - 114
   * - trapezoidal, 50 ps
     - 0.97860, 0.69419, 0.67354, 0.99619
     - 119
   * - trapezoidal, 25 ps
     - 0.98076, 0.69537, 0.70091, 1.00310
     - 177
   * - gear, 100 ps
     - 0.98305, 0.70019, 0.70693, 0.99064
     - 174
   * - gear, 25 ps
     - 0.98319, 0.69992, 0.70605, 0.98944
     - 275

The trapezoidal runs did not converge: the fine-range sample at -40 ps moved
by 47 mV between 100 and 25 ps. Gear integration agreed within 1.2 mV between
100 and 25 ps. The decks now set ``method=gear`` and keep the 100 ps cap, at
about 50% more CPU than the trapezoidal rule. Every whole-circuit figure
recorded before this change (the pump notes' ``top`` and ``transfer`` tables
among them) came from trapezoidal runs and can be off by tens of mV in the
fine range.

Solver and step trials for CI time
----------------------------------

The whole CI run took 503.6 CPU-minutes against about 150 (README). A profile
of ``top`` at the typical corner (62 cycles after the 400 ns start, run alone
with ``ngspice -b`` on a copy of the deck that ``signoff sim`` writes) spent
73% of its time loading devices, at about 210 accepted time points and 3.6
Newton iterations per clock cycle. The 400 ns start with the clocks off costs
14 s of a run.

.. list-table::
   :header-rows: 1

   * - Trial
     - CPU against the decks' gear, 100 ps, sparse solver
     - Held values
   * - KLU solver
     - 13% less on ``top`` (70 s against 81 s)
     - ``transfer`` at tt, wide: 20 of 21 samples within 0.006 mV, one 0.34 mV
   * - KLU, 200 ps cap
     - 3% less than KLU at 100 ps on ``transfer``
     - up to 3.5 mV off (the +60 ps sample)
   * - trapezoidal, xmu 0.3 and 0.4, KLU
     - 40% more on ``top``
     - fine-range -40 ps sample 29 to 56 mV off
   * - gear, 25 ps cap, KLU
     - 2.4 times as much on ``top``
     - within 1.05 mV of the 100 ps cap

The decks that ``benches/make_decks.py`` writes now use KLU. ``top`` at the
slow and fast corners gave the held values of the last CI run with it. The
pump bench does not: with KLU it stopped at 5.05 ns on a time step too small
at the typical corner, so it keeps the default solver.

Droop deck at a 500 ps step cap
-------------------------------

The droop deck runs 1.1 us of clocks, the longest of the decks, and reads
the difference of two held values 1 us apart. We ran it with the step capped
at 500 ps instead of 100 ps (``signoff sim signoff/ankjit.toml droop`` for
one cap, and ``ngspice -b`` on a copy of its deck with signoff's
``.spiceinit`` for the other):

.. list-table::
   :header-rows: 1

   * - Case
     - Cap
     - Time points
     - Held at 50 ns (V)
     - Droop (mV)
   * - tt, +200 ps, 100 C
     - 100 ps
     - 46067
     - 1.0324
     - 0.18
   * - tt, +200 ps, 100 C
     - 500 ps
     - 41077
     - 1.03449
     - 0.173
   * - fast, -200 ps, 100 C
     - 100 ps
     - 44779
     - 0.656698
     - 0.110
   * - fast, -200 ps, 100 C
     - 500 ps
     - 38817
     - 0.658547
     - 0.110

The edges of every cycle set most of the time points, so the cap saves only
11 to 13% of them. The held level moves by up to 2.1 mV, because the deck
keeps ngspice's default truncation tolerance and its pump charge is read
with that error, but the droop between the two reads moves by less than
0.01 mV. The droop deck uses the 500 ps cap; no other deck does.
