Pump layout
===========

The pump is drawn by ``layout/pump.tcl``, a batch Magic script that places
the kit's device generators and paints the wiring between them. A procedure
draws one leg and is called four times. ``make layout`` writes
``build/layout/pump.gds``, and ``make layout-plot`` draws
``doc/pump_layout.png`` from it. Every figure below comes from the extracted
layout unless it says otherwise.

.. image:: ../pump_layout.png

Floorplan
---------

- The four legs stand side by side on a pitch of 31.6 um, with the bias
  diodes in a column of 15 um between legs 2 and 3. Each leg is a column:
  the up drive on top, then the P source, switch and cascode rows, a band of
  3 um for vx, the N cascode, switch and source rows, and the down drive at
  the bottom. Every row of the diode column is level with the same row of
  the legs.
- A leg's source row is one generator device of 38 fingers: the 36 of the
  schematic and a dummy at each end, whose gate and both strips sit on the
  rail. The diodes' source fingers have a dummy on each side, with the gate
  on the neighbouring strip. Netgen drops the shorted dummies.
- Every stack device has its own guard ring. The rings of a stack are joined
  on metal1 between the rows, and the P rows share one well. Strips go to
  metal2 bars beyond the gate pads, and facing bars of two rows meet on
  metal2.
- The bias lines run on metal3 across all four legs and the diode column,
  each at the centre of the row that it biases. The kick dummies drop onto
  ibp and ibn beside the source rows.
- The clamps of pmid sit in the first column of the up drive and those of
  nmid in the first column of the down drive. pmid reaches them on metal2
  beside the P rows, and nmid on metal4 across the N source row.
- vx: each leg's cascode drains meet on a metal2 strip of 3 um in the band
  and rise to one metal3 line of 0.6 x 141 um across the legs and the diode
  column. The line is as short as the legs' pitch allows, which the 38
  fingers of the N source row set.
- up and dnb run on straight metal3 lines across the four legs, next to
  the up and down driver blocks, fed at the middle and taken into each leg
  by a metal4 riser. clampp and clampn reach the legs through H trees of
  metal3 lines and metal4 risers, fed at the middle of each trunk. rst
  enters the rstb inverter at the centre, and the clamp drivers behind it
  feed the two clamp H trees above and below the legs. Lines of different
  nets are 2 um apart, and vref climbs to its lines on metal4 risers over
  the up and dnb lines.
- The leg drivers' wide devices are folded into fingers of 3 um (P) or
  1.5 um (N) and stand in two rows, one on each rail of the block. Each
  column's drains meet on a short metal2 join, and its gates on a metal1
  strip between the rows, where the lines between stages run on metal3.
- The range and clamp drivers sit above the diode column. finelb, clampp,
  clampn and vref go down to the lower lines on metal4 trunks in the diode
  column, beside a vss and a vddd rail on metal4 that take the held-on
  switch gates of the diodes. Leg 1 takes en from the vddd bar of its
  source row and enb from the vss bar, as in the schematic.
- The P bypass capacitors stand left of leg 1 on the upper vddd rail and
  the N ones right of leg 4 on the lower vss rail, at the ends of their
  lines.

The cell is 188.7 x 79.1 um (14937 um\ :sup:`2`). The sizes of the bias
diodes and of the four bypass capacitors are variables at the top of the
script.

Devices are drawn as in ``spice/pump.spice``, with m = 36 as 36 fingers and
m = 22 as 22. Widths that fall between the 5 nm grid points are drawn at the
nearest one: the P kick dummy at 2 x 4.585 um (9.167), the P diode's switch at
1.22 um (1.222), its cascode at 0.92 um (0.917) and the N diode's cascode at
0.43 um (0.428), all within the 1% that LVS allows. The N diode's held-on
switch had L = 0.206 um, which the generator draws as 0.21 um. Its L in
``spice/pump.spice`` is now rounded to the nearest 10 nm, 0.21 um at
``ratio`` 36, and the switch drops 2% more than before at 20 uA.

The bias diodes of the third attempt keep the column of 15 um. The P
diode's source, switch and cascode are generator devices of four fingers
(the source row six, with its two dummies) and the N diode's of two, so
m = 4 and m = 2 are drawn as 4 and 2 fingers. Gates shorter than 0.35 um
have their pads on alternate sides, so the two straps of such a device meet
on a metal3 patch over it as in the legs, and both straps of the N switch
go to the vddd rail. The cascode drains now reach ibp and ibn 2.3 um from
the column's centre, clear of the wider source rows, and XPDCASB (now
1 um long) is placed 5 um right of the centre.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - up, dnb
     - metal3
     - middle of the up and dnb lines, above and below the legs
   * - rst
     - metal4
     - top of the riser to the rstb inverter
   * - finel
     - metal3
     - range line above the legs
   * - vx
     - metal3
     - vx line
   * - vref
     - metal3
     - vref line above the legs
   * - ibp, ibpc, ibn, ibnc
     - metal3
     - bias lines in the diode column
   * - vddd, vss
     - metal1
     - rails at the top of the P source row and the bottom of the N one

DRC and LVS
-----------

One leg was drawn first and matched as a cell of its own against a copy of
``pump_leg`` with ``ratio`` at 36 (its default in the file is 33). Then the
diodes, drivers and capacitors were added. These were met on the way, each
seen by Magic's DRC unless it says otherwise:

- met1.6 on the lone gate pads of one-finger devices (126 of them). Unused
  pads are widened to 0.37 um.
- Subcells whose tap layers partly overlapped, where the driver rings sat on
  the source rows' rings. The drivers now start 1 um away, joined by a
  metal1 band.
- met3.2 notches where stack pads met a line, and met3.6 on stacks that
  passed through metal3. Stacks now carry square pads of 0.5 um.
- met2.3b between a wide bar and a gate via of the N cascode, and met2.3a
  (Magic's full rules only) where the vx plate ended beside the P cascode's
  strips. The bars moved 0.1 um further out, and vx now meets on a narrow
  strip.
- met2.1 where the bars of the N diode's switch and source barely
  overlapped. Facing bars now meet over the union of their widths.
- LVS: the kick dummies' gates reached ibp and ibn only once the bias lines
  ran through every leg, and the N diode's switch length (above).

``signoff run signoff/pump.toml`` reports no error in either DRC deck and an
LVS match, and the planted fault (``tests/faults/missing_ibp_diode_via.patch``,
the via2 between the P diode's cascode drain and ibp) is caught by LVS.

Extracted wiring
----------------

``signoff extract signoff/pump.toml pump`` gives 1715 fF of wiring
capacitance (``pump.wiring_fF``) and 768 devices, one for each finger.
The figures in this section predate the third-attempt diodes, whose
extra fingers bring the count to 780 devices. They are those of the second
drawing (c76d384), and the third layout's are in its own section below.

.. list-table:: Wiring capacitance (fF)
   :header-rows: 1

   * - Net
     - Total
     - Largest parts
   * - vx
     - 84.1
     - vss 14.1, ibpc 13.9, ibnc 13.6, vddd 8.9, each leg's pmid 5.0 and
       nmid 3.3
   * - ibp
     - 115.0
     - vddd 78.8, each leg's ptop 4.8
   * - ibpc
     - 78.3
     - vddd 42.5, vx 13.9
   * - ibn
     - 125.3
     - vss 96.9, each leg's nbot 4.5
   * - ibnc
     - 65.8
     - vss 38.6, vx 13.6
   * - up
     - 29.7
     - vss 13.2, vddd 4.9, clampp 3.4
   * - dnb
     - 24.6
     - vss 12.2, clampp 3.7, vddd 3.1
   * - pgate, ngate (leg 1)
     - 18.7, 13.2
     - vddd 9.6 and vss 6.5
   * - upn, upd, dnor, dnd (leg 1)
     - 8.6, 11.2, 6.8, 7.3
     - mostly the rails

About two thirds of vx's wiring lies inside the cascodes: their drain and
source strips side by side (pmid and nmid, 33 fF for four legs) and the
strips beside the gates (ibpc and ibnc, 27.5 fF). The line and strips add
about 23 fF to the rails. The first drawing, with a full-width metal2 plate
in a band of 6 um and a second gate strap on the P cascode, had 91.9 fF.

The bias lines carry 65 to 125 fF each, against the 5 fF estimated in
``spice/ankjit.spice``, so those estimates are gone.

Extracted against schematic
---------------------------

The extracted column comes from ``signoff run signoff/pump.toml`` at
bff2343, the schematic one from ``signoff sim signoff/pump.toml pump
--corner C --schematic`` at the same commit. Both use the bias block's
schematic. Each figure is the worse of the two ranges.

.. list-table:: pump bench, schematic and extracted
   :header-rows: 1

   * - Figure
     - Unit
     - tt schematic
     - tt extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - pump_zero_charge
     - ps
     - 2.75
     - 0.349
     - 16.5
     - 0.74
     - 7.38
     - 133
   * - pump_supply_charge
     - ps/V
     - 11.3
     - 438
     - 68.1
     - 3.31
     - 28.6
     - 370
   * - pump_ontime_diff
     - ps
     - 9.72
     - 89.1
     - 15.3
     - 10.3
     - 11.9
     - 142
   * - pump_updn_match
     - %
     - 1.38
     - 1.68
     - 2.08
     - 1.59
     - 2.91
     - 2.96
   * - pump_swing
     - %
     - 5.41
     - 5.63
     - 7.36
     - 7.55
     - 4.3
     - 4.55
   * - pump_up_ripple
     - %
     - 1.64
     - 1.73
     - 2.78
     - 2.86
     - 1.08
     - 1.17
   * - pump_memory
     - %
     - 0.207
     - 0.088
     - 0.118
     - 1.18
     - 0.131
     - 0.218
   * - pump_kick
     - mV
     - 40.7
     - 3.62
     - 26.1
     - 0.226
     - 56
     - 22.4
   * - 150 ps up pulse, wide, on-time
     - ps
     - 139
     - 1.09
     - 103
     - 1.19
     - 164
     - 23.5

Only the rows that do not depend on the 150 ps pulses can be compared. The
DC match is 1.68% at the typical corner against 1.38%, 1.59% at the slow
corner against 2.08% and 2.96% at the fast one against 2.91%, so
``pump_updn_match`` is missed at every corner, as on the schematic. Swing
and ripple move by less than a tenth. The N diode's switch at 0.21 um moved
the schematic's DC match at the typical corner from 1.46% (``.ci/run`` at
42c5712) to 1.38%.

Whole circuit
-------------

With the second drawing's layout in ``signoff/ankjit.toml`` and the sampler
extracted, ``signoff sim signoff/ankjit.toml top --corner tt`` gave a span error of
14.05% and gains of 0.994 and 3.782 mV/ps, against 15.7%, 1.025 and
3.733 mV/ps with the schematic pump and its estimated loads (``.ci/run`` at
42c5712). In the whole circuit the pfd's pulses are never shorter than its
reset pulse (184 ps at this corner), and the held values still follow the
skew.

Narrow pulses lost in the drive chain
-------------------------------------

On the extracted layout the pump no longer passes the bench's 150 ps
pulses: at the typical corner they deliver 0.3 ps of effective on-time
against 139 ps on the schematic, while 350 ps pulses still give 338 ps
against 353 ps. The zero-skew, supply, on-time and kick figures below are
therefore those of switches that hardly turn on in those cycles, not a
better pump.

Cause: wiring on the input and inside the drive chain. The bench drives up
through a copy of ``pfd_drive`` that was sized for 6 fF of wire, and the
extracted H tree adds 29.7 fF. Inside leg 1, upn, upd and pgate carry 8.6,
11.2 and 18.7 fF, mostly the long metal2 joins between P devices on the
lower rail and N devices under the upper one, and the pgate drop across the
P source row. In a scratch copy of the bench's first block with pump n alone
on the schematic, at the typical corner, up rose to 1.47 V within 150 ps
with 20 fF added on up and the pulse still passed. With up loaded as
extracted and the three internal loads added as well, upn fell only to
0.86 V and the pulse was lost, exactly as on the layout. With 15 fF on up
and the full internal loads it was still lost (upd reached 0.68 V). With
15 fF on up and half the internal loads it passed.

Attempts:

- The first drawing (a106683) had 37.1 fF on up and 28.8 fF on dnb, with
  the H trees 0.8 um from the clamp and range lines and the leg inputs in
  the middle of the driver columns. ``signoff sim signoff/pump.toml pump
  --corner tt`` gave 0.33 ps for the 150 ps up pulse.
- Moving the leg inputs next to the outer rails, spacing the H trees 2 um
  from other nets and narrowing them to 0.3 um (c76d384) brought up to
  29.7 fF and dnb to 24.6 fF. The pulses were still lost in the scratch run
  of the extracted pump.

What remains: the H trees cannot get much shorter while the N source row of
38 fingers sets the legs' pitch, so the pulses need either a shorter
floorplan (the source rows in two rows of fingers, and each driver's N
device next to its P device rather than under the far rail, which takes
most of the internal wire away) together with a stronger pfd output stage,
or a drive chain sized for the wire. Both are changes to the pfd or to the
pump's schematic and were not made here.

Third layout: folded drivers and a drive chain for the wiring
-------------------------------------------------------------

This attempt redrew the leg drivers and the up and dnb lines, sized the
drive chain for the wiring that remained, and added a merged extraction
for the whole-circuit runs. The source rows keep one row of 38 fingers, so
the legs' pitch and the diode column are as before. Every step below passed
``signoff run signoff/pump.toml --only drc,lvs`` with no DRC error and an
LVS match. Figures marked extracted come from the merged extraction of the
commit named, and the scratch deck is described under "Scratch deck" below.

Floorplan changes
~~~~~~~~~~~~~~~~~

- The up block's tall one-finger devices (the 12 and 6 um inverters and the
  9.17 um kick dummy) are folded into fingers, which takes the block from
  22.8 to 14 um. The six crossing lines of the range and clamp drivers above
  the diode column set those 14 um. The down block keeps its 12.6 um, and
  its NOR and last P stage are folded.
- up and dnb run on one straight line each instead of an H tree, which
  saves about 30 um of each. The legs' skew on a 110 um metal3 line, about
  17 ohm into 30 fF, is well under 1 ps.
- Both lines then moved next to their driver blocks, so each leg's riser is
  6.6 um long instead of 15 um, and vref climbs across them on metal4.

The cell is now 14937 um\ :sup:`2`, with 864 fingers (780 before, the rest
from the folded drivers).

.. list-table:: Wiring capacitance of the leg 1 drivers and the shared inputs (fF)
   :header-rows: 1

   * - Net
     - Second drawing (c76d384)
     - Folded, second-cut sizes
     - Third layout (8ac6567)
   * - up
     - 29.7
     - 25.1
     - 28.3
   * - dnb
     - 24.6
     - 24.1
     - 29.8
   * - upn
     - 8.6
     - 8.9
     - 11.2
   * - upd
     - 11.2
     - 13.9
     - 15.3
   * - pgate
     - 18.7
     - 18.7
     - 18.6
   * - dnor
     - 6.8
     - 6.8
     - 7.7
   * - dnd
     - 7.3
     - 7.4
     - 9.5
   * - ngate
     - 13.1
     - 13.2
     - 15.0
   * - all nets
     - 1726
     - 1564
     - 1620

The target was half of the internal loads and about 15 fF on up and dnb,
and it is not met. Folding shortened the joins between the rows from about
17 um to 5 um, but upn and upd did not drop. Magic's node areas show why:
of upn's wiring only a third is the metal3 line, and the rest is the gate
straps, strips and via stacks of the folded devices and the coupling from
one stage's input to its output (upn to upd 2.0 fF, upd to pgate 2.0 fF,
up to each leg's upn 1.1 fF). pgate is mostly the switch row's own gate
straps beside the vddd ring. The stronger stages below added their own
straps. On up, the 110 um line alone is about 11 fF to the substrate, so
15 fF needs a shorter leg pitch, which the 38-finger N source row sets.

Scratch deck
~~~~~~~~~~~~

The pump bench's deck as ``signoff sim`` writes it, cut to pump n alone and
to one block (463 ns, or 683 ns for the fine block), with leg 1's driver
nodes saved and the pulse widths and delays measured at 0.9 V in cycles 6
and 7. vdd is set to 1.7 or 1.9 V for the other rails. A run takes 25 to
47 s against 4 to 6 minutes for the bench. Stage sizes were tried by
scaling the widths in a copy of the merged netlist, so the wiring stayed
that of the drawn sizes.

.. list-table:: 150 ps pulses through leg 1 at 1.8 V, wide block, typical corner (scratch deck, ps)
   :header-rows: 1

   * - Node
     - Schematic, second-cut sizes
     - Extracted, folded, second-cut sizes
   * - up, width
     - 136
     - 127
   * - upn, width and delay
     - 152, 42
     - 128, 73
   * - upd, width and delay
     - 151, 55
     - 67, 89
   * - pgate, width and delay
     - 165, 36
     - lost
   * - dnb, width
     - 138
     - 136
   * - dnor, width and delay
     - 133, 41
     - 119, 66
   * - dnd, width and delay
     - 163, 43
     - 125, 63
   * - ngate, width and delay
     - 159, 39
     - 89, 70

Every delay rose by 60 to 80%, so the wiring is about as large as the
devices' own load. The pulses are lost where a slow leading edge follows a fast
trailing one. upd rises through the first inverter's 6 um P device into the
kick dummy, whose channel forms only as upd rises, and ngate rises through
the 5 um P device of the last down stage.

Sizing attempts
~~~~~~~~~~~~~~~

The extracted figures in this list and in the pump bench table below come
from the first merge, before b832b3f, whose misplaced junctions moved the
span error of 8ac6567 by 0.56 points (see "Merged extraction and run
time").

- The folded floorplan with the second cut's sizes (not committed) gave
  0.02 ps for the 150 ps up pulse and 67 ps for the down pulse in the pump
  bench at tt (1.8 V, wide block).
- 709497c: the NAND at 2.25 um P and 3 um N, the first up inverter at
  12/4.5 um, the NOR's P pair at 6.75 um and the last down P device at
  10 um. The pump bench at tt passed at 1.8 and 1.9 V. At 1.7 V the wide
  block gave 97 ps up and 74 ps down for 150 ps, and the fine block lost
  both, likely because all four legs' upn fall with up there, and their
  coupling to up (1.1 fF each) slows its rising edge. ``top`` at tt read
  12.58%.
- Scratch runs at 1.7 V in the fine block found the NAND's N pair and the
  NOR's P pair the slow leading edges. A wider first up inverter alone made
  upn slower and the pulse shorter. A 13.5 um P device on dnb loaded the
  bench's copy of the pfd driver, whose dnb fell 20 ps later, and lost the
  pulse. Widening the NOR's rail-side P device instead (its gate is static)
  did not load dnb.
- 0e618c8: the NAND's N pair at 4 um, the NOR's rail-side P device at
  18 um, the first down inverter at 4.8/4.5 um. Every 150 and 350 ps pulse
  of the pump bench passed at tt (1.7 V fine block 175 ps up and 142 ps
  down, ``pump_ontime_diff`` 32.8 ps), but ``top`` at tt read 28.3%, with
  the fine gain at 3.15 mV/ps.
- Scaled copies of 0e618c8's netlist in the ``top`` deck at tt split that
  loss. Taking the first down inverter back to 3.2/1.75 um gave 14.6%, and
  the NAND and NOR back gave 15.8%. The NAND's N pair at 4 um on the final
  sizes gave 15.2%, and the first down inverter's N device at 3.5 um gave
  22.0%. Each stronger leading edge lowered the fine gain. The zero-skew
  held value moved as well, but not in step with the gain, and the
  mechanism was not isolated.
- 8ac6567 (kept): 709497c's sizes on 0e618c8's lines.

Figures
~~~~~~~

.. list-table:: Effective on-times in the pump bench, typical corner (ps)
   :header-rows: 1

   * - Pulse
     - Schematic, second-cut sizes
     - Schematic, 8ac6567 sizes
     - Extracted, 8ac6567
   * - 150 up, wide, 1.8 V
     - 163
     - 199
     - 180
   * - 150 down, wide, 1.8 V
     - 150
     - 192
     - 160
   * - 350 up, wide, 1.8 V
     - 376
     - 401
     - 415
   * - 350 down, wide, 1.8 V
     - 359
     - 401
     - 411
   * - 150 up, fine, 1.8 V
     - 165
     - 200
     - 168
   * - 150 down, fine, 1.8 V
     - 154
     - 200
     - 138
   * - 150 up, wide, 1.7 V
     - 157
     - 200
     - 115
   * - 150 down, wide, 1.7 V
     - 140
     - 189
     - 78
   * - 150 up, fine, 1.7 V
     - 158
     - 199
     - 0.3
   * - 150 down, fine, 1.7 V
     - 144
     - 195
     - lost
   * - 350 up, fine, 1.7 V
     - 376
     - 404
     - 417
   * - 350 down, fine, 1.7 V
     - 361
     - 412
     - 422

The schematic columns come from ``signoff sim signoff/ankjit.toml pump
--corner tt`` on main (66c2e57) and on 8ac6567, the extracted one from
``signoff sim`` of the same bench with the pump's layout and
``extracted = "build/merged/pump.spice"`` in a scratch copy of
``signoff/ankjit.toml``. The 150 ps pulses now pass at 1.8 and 1.9 V in
both ranges. At 1.7 V they are short in the wide block and lost in the
fine block. The new sizes also move the schematic, whose
``pump_zero_charge`` went from 10.3 to 4.6 ps and ``pump_ontime_diff``
from 20.4 to 11.1 ps at tt. On the extracted pump they read 26.9 and
36.7 ps.

Merged extraction and run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's extraction has one device for each finger, 864 here against about
130 instances in the schematic, where m multiplies. ``make pump-merged``
runs ``signoff extract signoff/pump.toml pump`` and ``layout/merge.py``,
which writes ``build/merged/pump.spice`` with each set of parallel fingers
(same model, gate, bulk, drain and source pair, w and l) as one instance
with ``m`` and ``mult`` equal to the count, and with the junction areas and
perimeters averaged over the fingers, so m restores their totals. A finger
drawn the other way round gives its drain junction to the merged device's
source. Every
wiring capacitor is kept. Only fingers of one device merge, so the legs and
the diodes stay separate instances and draw their own mismatch, and a
merged device draws once as the schematic's m copies do. The file is not
committed. With ``extracted = "build/merged/pump.spice"`` on the pump's cell
``signoff sim`` matched it against the schematic (netgen: circuits match
uniquely), and it holds all 543 of Magic's wiring capacitors.

The per-finger devices are the cost. Two ``top`` runs at tt were started
together each time, so that they shared the machine's load.

.. list-table:: ``signoff sim ... top --corner tt``, wall time (s)
   :header-rows: 1

   * - Pump in the run
     - Time
     - Schematic run beside it
     - Ratio
   * - Second drawing, merged
     - 148
     - 127
     - 1.17
   * - Third layout (8ac6567), merged before b832b3f
     - 310
     - 241
     - 1.29
   * - Third layout (8ac6567), one device per finger
     - 847
     - 265
     - 3.20

The machine was carrying other runs during the last two pairs, so their
times are longer than the first pair's, and the schematic run of the last
pair ended after 265 s while the per-finger run went on alone. The merged
pump keeps a whole-circuit run within the 1.5 times aimed at. The first
merge averaged each finger's drain junction into the merged drain even
where the finger was drawn the other way round. That run read 12.65%
against 13.22% for the per-finger run. With the junctions on their own nets
(b832b3f) the merged run read 13.21% in 306 s, and its held values are
within 2.2 mV of the per-finger run's.

Whole-circuit runs
~~~~~~~~~~~~~~~~~~

.. list-table:: ``signoff sim ... top --corner tt``
   :header-rows: 1

   * - Pump
     - Span error
     - Held values (V)
     - Gains (mV/ps)
   * - Schematic, second-cut sizes (main)
     - 11.17%
     - 1.0078, 0.69722, 0.69117, 1.0038
     - 1.035, 3.909
   * - Schematic, 8ac6567 sizes
     - 19.80%
     - 0.98839, 0.68749, 0.63028, 0.91259
     - 1.003, 3.529
   * - Extracted, 8ac6567, merged (b832b3f)
     - 13.21%
     - 0.99307, 0.70574, 0.63615, 0.94167
     - 0.958, 3.819
   * - Extracted, 8ac6567, one device per finger
     - 13.22%
     - 0.99327, 0.70572, 0.6383, 0.94376
     - 0.958, 3.818
   * - Extracted, 0e618c8, first merge
     - 28.30%
     - 0.96844, 0.69569, 0.63126, 0.88364
     - 0.909, 3.155

The held values are, in order, the wide range at +150 and -150 ps and the
fine range at -40 and +40 ps. The extracted pump at 8ac6567 meets the
function row at tt with 13.21%, against 11.17% for the schematic that the
whole circuit uses today. The same sizes on the schematic, which has no
wiring and so drives harder, read 19.80% and miss the row's 18%, the same
loss of fine gain that the stronger chain of 0e618c8 showed on the
extracted pump. So one set of sizes cannot keep the gain on both the
schematic and the extracted pump, and the whole circuit should switch to
the merged extraction together with these sizes. The slow and fast
corners were not run.

What remains
~~~~~~~~~~~~

- up and dnb carry 28 and 30 fF and the legs' driver nets are not halved.
  A shorter leg pitch (the source rows in two rows of fingers) is still the
  way to a shorter line, and it moves the diode column's rows.
- 150 ps pulses are short at 1.7 V in the wide block and lost in the fine
  block. The sizes that pass them lowered the whole circuit's fine gain,
  whose mechanism is open.
- The pump rows of the bench (zero charge 26.9 ps, on-time difference
  36.7 ps, kick 44.0 mV at tt, extracted) stay far from their limits, as
  on the schematic.

With the merged extraction in the whole circuit (``signoff sim
signoff/ankjit.toml pump --corner slow`` at c9de0e6, the merge of
this layout with the fourth attempt's diodes), the pump bench at the slow
corner lost the 150 ps up pulse of the wide range as well (0.12 ps of
on-time), and its zero-charge, memory, kick and up-down rows then read as
met (0.09 ps, 0.16%, 0.24 mV, 0.12%) because the cases they measure
carried no pulse. The bench's figure script now refuses any pulse that was
on for under half its width, so those runs fail instead.

The whole circuit now simulates this layout through the merged extraction
(c9de0e6). In ``.ci/run`` on a clean clone of f3bceaf the function row read
11.7% at tt, 37.1% at slow and 8.65% at fast, against 11.2%, 26.2% and
12.0% with the pump schematic in the run of 4a65dc0, and power rose from
2.767 to 3.456 mW with the drawn pump's wiring and its larger leg drivers,
which were not split further. The extracted pump's own DC
match (``signoff run signoff/pump.toml`` in the same CI run) was 0.44, 0.37
and 0.51% at tt, slow and fast.

Where the 150 ps pulse is lost at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch copy of the pump bench's deck from the CI run of f3bceaf, at the
slow corner, stopped after the first 150 ps up pulse of the wide range
(pump n, 1.7 V) and read leg 1's drive chain (``ngspice -b`` with signoff's
``.spiceinit``). The same deck ran once on the merged extraction and once
with spice/pump.spice in its place, same sizes:

.. list-table:: Extremes during the 150 ps up pulse (V) and charge delivered
   :header-rows: 1

   * - Node
     - merged extraction
     - schematic
   * - up, highest
     - 1.570
     - 1.789
   * - upn (NAND output), lowest
     - 0.502
     - -0.058
   * - upd (first inverter), highest
     - 0.307
     - 1.683
   * - pgate (switch gate), lowest
     - 1.684
     - -0.040
   * - charge into vx (pC)
     - 0.0000866
     - 0.140

up itself still reaches 1.57 V of 1.7 V through its 28 fF of wire. The
pulse is lost at the NAND: its series NMOS pair pulls upn, with 11.2 fF of
wire and the first inverter's gates, only down to 0.50 V within the pulse,
and from there the first inverter never flips. A stronger NAND pull-down
loads up four times over, so the next attempt should shorten that stage's
load (its wire and the first inverter's gates) or replace the series stack
at the chain's input, rather than size the later stages.
