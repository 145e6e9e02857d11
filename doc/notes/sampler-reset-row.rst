Sampler reset switch over the full swing
========================================

The sampler's own configuration judges the reset switch's resistance from
the ``sampler`` bench over 0.55 to 1.15 V on vx, against the plan's Hold
budget (R_on x C_x at most an eighth of the reset time). With C_x at about
400 fF that gives 400 ohm at the slow corner (1.3 ns of reset), 265 ohm at
the typical one (0.85 ns in ``signoff sim signoff/ankjit.toml pfd --corner
tt``: rst rises at 2.124 ns and falls at 2.976 ns) and 190 ohm at the fast
one (0.6 ns).

.. list-table:: ``signoff run signoff/sampler.toml``, extracted, and
   ``signoff sim signoff/sampler.toml sampler --schematic``
   :header-rows: 1

   * - Corner
     - Limit (ohm)
     - Schematic (ohm)
     - Extracted (ohm)
   * - slow
     - 400
     - 776.8
     - 806.0
   * - tt
     - 265
     - 156.3
     - 157.1
   * - fast
     - 190
     - 91.0
     - 90.7

Cause: the reset switch is an LVT NMOS alone, chosen for its charge (see the
design note "Reset switch charge and load on vx"). Above vref it saturates,
and its large-signal resistance at the slow corner reaches 777 ohm at 1.15 V
on the schematic, against about 250 ohm near vref. The layout's 7 um fingers
add 4% through the kit's width bins.

Fix: none in the layout. The row is listed in ``signoff/pending``. The
earlier note's 40/0.15 switch with a 19/0.15 dummy would take about a third
off, which still leaves the slow corner over 400 ohm, so the choice belongs to
the schematic, judged by the function row at the slow corner.
