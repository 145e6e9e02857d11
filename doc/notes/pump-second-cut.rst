Pump second cut
===============

The second cut keeps the four cascoded legs of the first and changes how they
are driven, how their switched nodes start a cycle, and how the legs copy the
bias diodes.

Design
------

- Up and down have the same number of full-swing stages. NAND(up, en) and two
  inverters drive the PMOS switch, NOR(dnb, not en) and two inverters drive
  the NMOS switch. The pfd provides dnb from its own inverter on qdnb and a
  driver (``pfd_drive_b``) whose n and p strengths are those of ``pfd_drive``
  swapped, so the falling start of dnb keeps the timing of the rising start
  of up.
- pmid and nmid are clamped to vref by complementary LVT switches while rst is
  high. The clamp lets go with rst, so every idle and active switched node
  starts the cycle at the level that vx starts at, and no cascode conducts
  between them when the sampler's reset switch opens.
- The source devices of a leg are ``ratio`` copies of the diode's own finger
  (m = ratio). The diodes' switch and cascode fingers are scaled to run at the
  current density of the legs' 22 fingers.
- I_u is 33 x 20 uA, about 650 uA at the typical corner. That puts the whole
  circuit's wide gain at 1.02 to 1.06 mV/ps at the typical corner.

Pump bench
----------

The ``pump`` bench drives three pumps through copies of ``pfd_drive`` and
``pfd_drive_b``. Pump n runs at the corner's rail and carries the supply tones,
pumps l and h run at 1.7 and 1.9 V. vx is held by a source at 0.85 V, except in
the cycles at full scale, where it moves as the held value would and returns
during rst. The deck prints raw readings, and ``figures.py pump`` turns them
into figures.

=================== ============================================================== ========
Figure              Definition                                                     Limit
=================== ============================================================== ========
zero_charge_ps      charge of a zero-skew cycle over I_up, 0.2 ns before to 1 ns   2 ps
                    after the edge, worse range
supply_charge_ps_v  the same at 1.9 V less at 1.7 V, over 0.2 V                    20 ps/V
ontime_diff_ps      up less down effective on-time (charge over DC current) for    2 ps
                    150 and 350 ps pulses, at 1.7 and 1.9 V
updn_mismatch_pct   DC up and down currents at vref                                1%
swing_change_pct    current at 0.59 and 1.11 V against 0.85 V, up and down         1%
up_ripple_pct       up current p-p over its mean, 50 mVpp at 10 and 120 MHz        0.6%
memory_pct          charge after a +full-scale cycle less after a -full-scale      0.2%
                    one, over the full-scale charge
kick_mv             largest step of ibp, ibpc, ibn or ibnc in the zero-skew cycle  2 mV
                    of the fine range (four legs)
=================== ============================================================== ========

The bench's DC levels last 5 ns, because the bias lines take a few ns to
recover from the turn-on kick and a 3 ns level read the current about 1% low.

What was met on the way
-----------------------

These were found with the pump bench and short scratch decks of its first
block at the three corners, all on the schematic.

- Drive timing. With both switches driven through three stages from
  ``pfd_drive``, dnb's falling start came 19 ps before up's rising start,
  because ``pfd_drive`` has the strong n. The down gate was 53 ps wider than
  the up gate and the effective on-times were 136 and 196 ps at the typical
  corner. ``pfd_drive_b`` fixed the start. The NOR and its inverters were
  then sized in four steps (down on-time 87, 247, 176 and 133 ps against
  139 ps up), and the last step left up and down within 2 ps at 150 and
  350 ps at the typical and slow corners and within 5 ps at the fast one.
- Up and down currents differed by 6.1% (typical), 7.0% (slow) and 4.6%
  (fast) although the two 20 uA references agreed within 0.3%. The legs' source
  fingers were 1.64 times as wide as the diode fingers, and the kit's
  threshold depends on the finger width. With the legs made of copies of the
  diode finger the currents agree within 0.03% at the typical corner and
  0.3% at the slow one (DC operating point).
- Current over the swing. The PMOS source sits at 0.16 to 0.19 V of Vds at the
  slow corner, in triode, so the up current falls 7.2% from 0.85 to 1.11 V at
  the slow corner (5.0% at the typical one). Longer and wider sources, wider
  cascodes and longer cascode diodes brought it to 1.2 to 1.6%, but they
  lowered ibpc and raised ibnc, so the idle cascodes conducted between vx and
  their switched nodes over more of the range. The capacitance on vx then
  grew from 685 to 975 fF at 0.85 V and to 1.36 pF at 1.1 V. Those changes
  were taken back, and the swing stays unmet.
- Kick dummies. Moving the dummies onto inverters after the switch gates, and
  adding dummies for the cascode gates, either swallowed the 150 ps up pulse
  (the NAND then drove three inverters) or left the same 8 to 13 mV, because
  the dummy inverters could not swing 150 fF in time. The first cut's dummies
  on upd and dnd stay.
- Start-up aid. A helper per line that pulls it towards its level while a
  replica of its diode carries less than a weak load was tried. It let go by
  10 ns, 40 to 160 mV short of the level, and the P lines then rose again,
  because the bias block's sink only comes up 40 to 60 ns after the supplies
  (20 uA into 1.2 pF of mirror gates on iref). Near its level a line settles
  with C/gm of 10 to 30 ns, so a helper would have to let go within a few mV
  to settle within 100 ns. The aid was removed, and the decks still start
  their clocks at 400 ns.
- The whole circuit's offset was +95 mV in the wide range when dnb was driven
  from qdn, the minimum inverter inside the flip-flop's loop, whose slow
  rising edge started the down pulse late. dnb now has its own inverter.

Results
-------

Every figure below comes from the schematic. The pump rows are from
``signoff sim signoff/ankjit.toml pump --corner X`` at commit 315db43 (ratio
33), the worse of the two ranges.

================== ======== ======== ======== ========
Row                tt       slow     fast     limit
================== ======== ======== ======== ========
pump_zero_charge   5.06     7.40     9.16     2 ps
pump_supply_charge 11.2     19.7     39.2     20 ps/V
pump_ontime_diff   7.82     14.3     10.6     2 ps
pump_updn_match    1.37     2.39     2.73     1%
pump_swing         4.65     6.70     3.55     1%
pump_up_ripple     1.39     2.52     0.93     0.6%
pump_memory        0.131    0.048    0.038    0.2%
pump_kick          37.4     24.2     54.5     2 mV
================== ======== ======== ======== ========

The memory of the previous cycle, 6 to 7% in the first cut, is now within
0.05 to 0.13%. The fine range is the worse one for the kick, the match and the
zero charge. The on-time difference is largest at 1.7 V, where the down pulse
of 350 ps delivers 10 to 15 ps less than the up pulse.

Whole circuit at the typical corner:

=========================================================== ============================== ========
Run                                                         Figure                         Limit
=========================================================== ============================== ========
``signoff sim signoff/ankjit.toml top --corner tt``         span error 6.31%, gains 1.056  18%
                                                            and 4.12 mV/ps
``signoff sim signoff/ankjit.toml transfer --corner tt      gain 1.024 mV/ps, residual     3 ps
--at fine=0``                                               21.8 ps, offset 19.1 ps
``signoff sim signoff/ankjit.toml power --corner tt``       2.094 mW                       2 mW
=========================================================== ============================== ========

The wide residual does not bow smoothly. Neighbouring skews differ by up to
15 ps from the line, so the samples still depend on what the bias lines went
through in the cycles before. The same transfer run at 500 MHz (a stretch
row) held every sample near vref.

Attempts on the rows
--------------------

Pump bench at the typical corner, in the order they were run:

========================================== ====== ====== ====== ====== ====== ====== ====== ======
Change (commit)                            zero   supply ontime match  swing  ripple memory kick
                                           ps     ps/V   ps     %      %      %      %      mV
========================================== ====== ====== ====== ====== ====== ====== ====== ======
first cut, old bench (014bdef)             16     n/a    n/a    6.40   2.79   1.17   n/a    n/a
new drives, clamps, ratio 36 (3fc6ba2)     8.29   18.0   10.1   1.45   5.40   1.64   0.226  40.2
dnb from its own inverter, ratio 27        2.62   19.2   15.2   1.10   3.06   0.95   0.094  34.0
(63b2d1a)
ratio 33 (315db43)                         5.06   11.2   7.82   1.37   4.65   1.39   0.131  37.4
========================================== ====== ====== ====== ====== ====== ====== ====== ======

The first cut's zero charge is its 10.0 fC over its 633 uA, read by its own
bench, which had no supply, on-time, memory or kick readings. Its swing was
read over 0.63 to 1.07 V.

Whole circuit, ``top`` at the typical corner:

============================================================= =========== ========= =========
Change                                                        span error  wide gain fine gain
============================================================= =========== ========= =========
ratio 36, dnb from qdn                                        50.2%       1.450     6.609
ratio 27, dnb from its own inverter                           20.0%       0.880     3.651
ratio 33                                                      6.31%       1.056     4.122
============================================================= =========== ========= =========
