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
- up, dnb, clampp and clampn reach the four legs through H trees of metal3
  lines and metal4 risers, fed at the middle of each trunk, so every leg
  sees the same length. rst enters the rstb inverter at the centre, and the
  clamp drivers behind it feed the two clamp H trees above and below the
  legs. Lines of different nets are 2 um apart, with up and dnb outermost.
- The range and clamp drivers sit above the diode column. finelb, clampp,
  clampn and vref go down to the lower lines on metal4 trunks in the diode
  column, beside a vss and a vddd rail on metal4 that take the held-on
  switch gates of the diodes. Leg 1 takes en from the vddd bar of its
  source row and enb from the vss bar, as in the schematic.
- The P bypass capacitors stand left of leg 1 on the upper vddd rail and
  the N ones right of leg 4 on the lower vss rail, at the ends of their
  lines.

The cell is 188.7 x 86.7 um (16354 um\ :sup:`2`). The sizes of the bias
diodes and of the four bypass capacitors are variables at the top of the
script.

Devices are drawn as in ``spice/pump.spice``, with m = 36 as 36 fingers and
m = 22 as 22. Widths that fall between the 5 nm grid points are drawn at the
nearest one: the kick dummy at 9.17 um (9.167), the P diode's switch at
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
     - middle of the H tree's trunk, above and below the legs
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
extra fingers bring the count to 780 devices.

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

With the pump's layout in ``signoff/ankjit.toml`` and the sampler extracted,
``signoff sim signoff/ankjit.toml top --corner tt`` gave a span error of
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
