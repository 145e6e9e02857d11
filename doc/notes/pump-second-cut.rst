Pump second cut
===============

The second cut keeps the four cascoded legs of the first and changes how they
are driven, how their switched nodes start a cycle, and how the legs copy the
bias diodes.

Design
------

- Up and down have the same number of full-swing stages. NAND(up, en) and two
  inverters drive the PMOS switch, NOR(dnb, not en) and two inverters drive
  the NMOS switch.
- The pfd provides dnb through a ``pfd_inv4`` on qdnb and a driver
  (``pfd_drive_b``) whose n and p strengths are roughly those of
  ``pfd_drive`` swapped, so the falling start of dnb keeps the timing of the
  rising start of up. Its sizes were trimmed in the pump bench for equal up
  and down charge at zero skew. The same two stages hang on qupb as a dummy
  load, so up and dn see equal loads.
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

The ``pump`` bench drives three pumps through copies of ``pfd_drive`` (up)
and of ``pfd_inv4`` and ``pfd_drive_b`` (dnb). Pump n runs at the corner's
rail and carries the supply tones, pumps l and h run at 1.7 and 1.9 V. vx is held by a source at 0.85 V, except in
the cycles at full scale, where it moves as the held value would and returns
during rst. The deck prints raw readings, and ``figures.py pump`` turns them
into figures.

====================== ============================================================================================= =======
Figure                 Definition                                                                                    Limit
====================== ============================================================================================= =======
zero_charge_ps         charge of a zero-skew cycle over I_up, 0.2 ns before to 1 ns after the edge                   2 ps
supply_charge_ps_per_v the same at 1.9 V less at 1.7 V, over 0.2 V                                                   20 ps/V
ontime_diff_ps         up less down effective on-time (charge over DC current), 150 and 350 ps pulses, 1.7 and 1.9 V 2 ps
updn_mismatch_pct      DC up and down currents at vref                                                               1%
swing_change_pct       current at 0.59 and 1.11 V against 0.85 V, up and down                                        1%
up_ripple_pct          up current p-p over its mean, 50 mVpp at 10 and 120 MHz                                       0.6%
memory_pct             charge after a +full-scale cycle less after a -full-scale one, over full scale                0.2%
kick_mv                largest step of ibp, ibpc, ibn or ibnc in the fine range's zero-skew cycle                    2 mV
====================== ============================================================================================= =======

Each figure is the worse of the two ranges, except the kick, which is judged
with four legs. The bench's DC levels last 5 ns, because the bias lines take a few ns to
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
  350 ps at the typical and slow corners and within 5 ps at the fast one, at
  the corner's own rail in the bench's first block. At 1.7 V the difference
  was larger (see the results).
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
- That inverter loaded qdnb alone and broke the pfd's width error at the slow
  and fast corners (2.04 and 1.13 ps against 1 ps). The dummy stages on qupb
  brought it back to 0.44 to 0.56 ps (``signoff sim signoff/ankjit.toml pfd``
  at the three corners). The pfd now draws 0.41 mW at the typical corner,
  against 0.35 mW before.
- With ``pfd_drive_b`` at its first sizes, the low pulse on dnb came out
  7.3 ps narrower than up at the pfd's outputs at zero skew (typical corner),
  which the pump bench could not see while it drove dnb from an ideal edge.
  The bench now copies the inverter too, and the trim of ``pfd_drive_b`` to
  2.8 and 8 um brought the zero-skew charge of the wide range from 7.7 to
  2.1 ps in a scratch run of the bench's first block.

Results
-------

Every figure below comes from the schematic. The pump rows are from
``signoff sim signoff/ankjit.toml pump --corner X`` at commit e17fcba (ratio
33, dnb through ``pfd_inv4`` and the trimmed ``pfd_drive_b``), the worse of
the two ranges.

================== ======== ======== ======== ========
Row                tt       slow     fast     limit
================== ======== ======== ======== ========
pump_zero_charge   1.07     13.5     7.48     2 ps
pump_supply_charge 17.4     65.3     22.3     20 ps/V
pump_ontime_diff   8.39     12.4     11.6     2 ps
pump_updn_match    1.38     2.39     2.73     1%
pump_swing         4.65     6.70     3.55     1%
pump_up_ripple     1.39     2.52     0.93     0.6%
pump_memory        0.215    0.093    0.573    0.2%
pump_kick          39.2     25.4     54.4     2 mV
================== ======== ======== ======== ========

The memory of the previous cycle was 6 to 7% in the first cut and is now 0.03
to 0.2% in most runs. The exception is the wide range at the fast corner
(0.57%), where the cycle after +full scale delivered 0.75 fC less than the one
after -full scale, and that has not been traced. The fine range is the worse
one for the kick and the DC match. At the slow corner the wide range's down
pulse of 150 ps delivers 12 ps less than the up pulse at 1.7 V and 1 ps more
at 1.9 V, which is also the slope of its zero-skew charge against vddd. The
pfd's dnb path (``pfd_inv4`` and ``pfd_drive_b``) slows more than the up path
at low supply.

Whole circuit at the typical corner, at the same commit, each from
``signoff sim signoff/ankjit.toml BENCH --corner tt`` (transfer with
``--at fine=0`` and ``--at fine=1``):

================== ================================================ ======
Bench              Figure                                           Limit
================== ================================================ ======
top                span error 5.27%, gains 1.042 and 4.594 mV/ps    18%
transfer, wide     gain 1.049 mV/ps, residual 14.0 ps, offset -4.0  3 ps
transfer, fine     gain 4.607 mV/ps, residual 9.09 ps, offset -0.54 1 ps
power              2.130 mW                                         2 mW
================== ================================================ ======

``top`` at the slow corner read a span error of 25.6% (gains 0.950 and
3.273 mV/ps), and at the fast corner 16.4% (1.056 and 3.680 mV/ps). The wide
``transfer`` read a gain of 0.908 mV/ps, a residual of 16.0 ps and an offset
of -10.1 ps at the slow corner, and 1.036 mV/ps, 16.7 ps and -10.7 ps at the
fast one. The fine range there carries about -77 mV of offset, which the
pump bench's zero-skew charge (2.7 ps in the fine range at the slow corner)
does not explain.

The wide residual does not bow smoothly. Neighbouring skews differ by up to
15 ps from the line, so the samples still depend on what the bias lines went
through in the cycles before. The transfer runs at 500 MHz (stretch rows) held
every sample near vref, as the first cut's did.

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
dnb through pfd_inv4, pfd_drive_b trimmed  1.07   17.4   8.39   1.38   4.65   1.39   0.215  39.2
(e17fcba)
========================================== ====== ====== ====== ====== ====== ====== ====== ======

At the slow and fast corners, the run at 315db43 gave zero charge 7.40 and
9.16 ps, supply charge 19.7 and 39.2 ps/V, on-time difference 14.3 and
10.6 ps, DC match 2.39 and 2.73%, swing 6.70 and 3.55%, ripple 2.52 and 0.93%,
memory 0.048 and 0.038%, and kick 24.2 and 54.5 mV. The run at e17fcba is in
the results table above.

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
dnb through pfd_inv4, pfd_drive_b trimmed                     5.27%       1.042     4.594
============================================================= =========== ========= =========

At ratio 33 before the dnb trim, ``top`` gave 30.4% at the slow corner (gains
0.916 and 3.063) and 6.26% at the fast one (1.057 and 4.125), and the
``transfer`` runs at the typical corner gave a wide residual of 21.8 ps with
19.1 ps of offset and a fine residual of 10.2 ps (gain 4.137 mV/ps) with
20.4 ps of offset. The power bench read 2.094 mW.

Whole circuit with the extracted sampler
----------------------------------------

Once the drawn sampler was simulated extracted, and the decks moved to gear
integration (design note "Whole-circuit runs capped at a 10 ps step"), the
trapezoidal figures above no longer held. ``top`` at the typical corner with
``ratio`` at 33 gave 0.943 and 3.54 mV/ps. I_u was raised to ``ratio`` 36,
the most that the NMOS diode's LVT cascode finger allows at 0.42 um. The whole
CI run that followed (``.ci/run`` on a clean clone of 42c5712) gave:

============== ======= ======= ======= ==============
Row            tt      slow    fast    limit
============== ======= ======= ======= ==============
gain_wide      1.025   0.909   1.035   0.9 to 1.3
gain_fine      3.733   3.187   3.830   3.6 to 5.2
residual_wide  16.5    17.7    15.8    3 ps
residual_fine  8.19    8.56    8.34    1 ps
function       15.7%   24.5%   13.1%   18%
============== ======= ======= ======= ==============

The fine range gives 3.6 to 3.7 times the wide gain, not 4, at every corner.
