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
- I_u is 27 x 20 uA, about 530 uA at the typical corner.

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
