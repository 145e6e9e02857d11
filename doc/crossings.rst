Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings of
the specification's ranges: slow and cold (the slow corner: ss, 1.7 V, -20 C,
passives high), fast and hot at the low supply (ff, 1.7 V, 100 C, passives
low), and passives against transistors (ss with resistors and capacitors low,
ff with them high, each at its own corner's supply and temperature). The
corners are in ``benches/crossings.toml`` and ``make crossings`` runs them.
Every figure below comes from the schematic, except the sampler's, which come
from its extracted layout.

pfd
---

``signoff sim benches/crossings.toml pfd --corner slow,fast_low,slow_rc_low,fast_rc_high``.
Every pfd row is met at every crossing. The pfd has no kit resistor or
capacitor, so the two ss crossings read the same.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reset pulse (ps)
     - Width error (ps)
     - trk falls (ns)
     - rst rises (ns)
     - trk rises (ns)
     - rst falls (ns)
     - vddd power (mW)
   * - slow
     - 236.4
     - 0.51
     - 1.120
     - 2.158
     - 2.262
     - 3.258
     - 0.355
   * - fast_low
     - 179.2
     - 0.43
     - 0.893
     - 2.120
     - 2.197
     - 2.986
     - 0.380
   * - slow_rc_low
     - 236.4
     - 0.51
     - 1.120
     - 2.158
     - 2.262
     - 3.258
     - 0.355
   * - fast_rc_high
     - 153.2
     - 0.56
     - 0.756
     - 2.104
     - 2.172
     - 2.823
     - 0.486

Pump
----

``signoff sim benches/crossings.toml pump --corner ...``, with ``ratio`` at
36. The pump misses every one of its own rows at the crossings, as it does at
the three corners (listed in ``signoff/pending``). The crossings add two
things: the low supply at the fast corner takes the current change over the
swing to 11.1% and the memory to 0.76%, both the worst seen anywhere, and the
ss crossings read the same, because the pump bench uses no kit passive.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow
     - fast_low
     - slow_rc_low
     - fast_rc_high
   * - pump_zero_charge (2 ps)
     - 16.55
     - 8.78
     - 16.55
     - 7.30
   * - pump_supply_charge (20 ps/V)
     - 67.8
     - 28.3
     - 67.8
     - 28.6
   * - pump_ontime_diff (2 ps)
     - 15.3
     - 11.2
     - 15.3
     - 11.9
   * - pump_updn_match (1%)
     - 2.01
     - 0.50
     - 2.01
     - 2.97
   * - pump_swing (1%)
     - 7.36
     - 11.12
     - 7.36
     - 4.30
   * - pump_up_ripple (0.6%)
     - 2.78
     - 2.29
     - 2.78
     - 1.08
   * - pump_memory (0.2%)
     - 0.118
     - 0.765
     - 0.118
     - 0.130
   * - pump_kick (2 mV)
     - 26.1
     - 47.5
     - 26.1
     - 56.0

Sampler
-------

``signoff sim benches/crossings.toml sampler --corner ...``, extracted.
The bench is an operating point of each switch, so the passives do not
enter, and the ss crossings read the same.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reset switch (ohm)
     - Hold switch (ohm)
   * - slow
     - 806.0
     - 1331.8
   * - fast_low
     - 190.4
     - 590.2
   * - slow_rc_low
     - 806.0
     - 1331.8
   * - fast_rc_high
     - 90.7
     - 411.0

The reset switch misses its budget at both ss crossings, as it does at the
slow corner (listed in ``signoff/pending``). At fast_low it reads 190.4 ohm,
on the 190 ohm that the fast corner's shorter reset allows. The fast corner's
own reset is 0.6 ns, and at 1.7 V it is longer, so the fast row's limit does
not apply there as it stands; we record the figure and no row judges it.

Buffer
------

``signoff sim benches/crossings.toml stability --corner ...``. Phase margin,
unity-gain frequency and slew are met at every crossing, both ends of the
input range. The least margin, 60.1 deg at 1.1 V, comes at slow_rc_low,
where the nulling resistor and the Miller capacitor are both low. It is
met, with no margin left, so a change to the buffer must rerun this crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin (deg), 0.6 / 1.1 V
     - Unity gain (MHz)
     - Slew (V/us)
   * - slow
     - 74.7 / 74.6
     - 57.4 to 60.3
     - 25.6
   * - fast_low
     - 66.7 / 66.5
     - 45.3 to 45.6
     - 33.2
   * - slow_rc_low
     - 60.6 / 60.1
     - 53.7 to 55.7
     - 26.0
   * - fast_rc_high
     - 82.7 / 82.5
     - 50.0 to 51.3
     - 33.4

Whole circuit
-------------

Fast and hot at the low supply is also judged on the whole circuit, in CI,
by two project rows at the fast corner with both rails at 1.7 V: the ``top``
bench's span error (``function_fast_low``, 18%) and the ``transfer`` bench's
wide gain (``gain_wide_fast_low``, 0.9 to 1.3 mV/ps). In ``.ci/run`` on a
clean clone of 459049e (pfd, pump and sampler extracted) they read 19.7% and
0.872 mV/ps, both missed and listed in ``signoff/pending``. The idle legs'
P cascodes conduct at the top of vx's range there (design note "Pump
headroom at the low supply, fast and hot").
