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
