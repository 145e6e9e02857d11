Whole-circuit decks started from an operating point
===================================================

The decks ramp both rails from zero and start the clocks at 400 ns, because
the pump's bias lines need about 0.4 us to settle. We tried the plan's other
way to save CPU once the pump's switched nodes were clamped during rst: rails
at their final values from the start, a DC operating point with the pfd's
flip-flops and the hold and range latches set by ``.ic``, and clocks from
20 ns.

``top`` at the typical corner, on the schematic with the second-cut pump
(scratch copies of the deck run by ``signoff sim``):

.. list-table::
   :header-rows: 1

   * - Start
     - CPU time
     - Held values (V)
   * - ramp, clocks from 400 ns
     - 125.4 s
     - 0.99205, 0.67943, 0.64426, 1.01180
   * - operating point, clocks from 20 ns
     - 113.0 s
     - 0.99201, 0.67894, 0.64371, 1.01160

The idle 0.4 us costs little, because ngspice takes long steps while nothing
switches, so the operating point saved only 10%. The held values moved by up
to 0.55 mV, against the 0.2 mV that such a start may move them, because nodes
that float between pulses start elsewhere than after a ramp. The decks keep
the ramp. CPU time follows the number of clock cycles simulated, about 1.8 s
a cycle for this deck.
