Sampler layout
==============

The sampler is drawn by ``layout/sampler.tcl``, a batch Magic script that
places the kit's device generators and paints the wiring between them.
``make layout`` writes ``build/layout/sampler.gds``, and ``make layout-plot``
draws ``doc/sampler_layout.png`` from it. Every figure below comes from the
extracted layout unless it says otherwise.

.. image:: ../sampler_layout.png

Floorplan
---------

- The two 1 pF vref MIMs form the top row. The second one is mirrored, so
  both bottom-plate via3 columns face each other in the middle, and a metal4
  bar above the row joins the top plates.
- C_hold and C_int sit side by side under them, with the reset switch, its
  dummy, the hold gate and its dummies in one row to their right, and the
  drivers beyond: the NOR of rst and trkp and two inverters in the reset
  chain, three inverters in the hold chain.
- Every MIM bottom plate reaches a metal4 vss line between the two rows. One
  stack takes it down to the metal1 rail that runs under the switch row and
  the drivers.
- vx and vh leave their top plates downwards on metal4 and come up into the
  switch row on metal3 columns. vref comes down from the mirrored MIM the
  same way. Inside the row, vx, vh and vref run on metal2 across the device
  strips, and the four gate nets run on metal2 above the row to the driver
  outputs.
- Stacks that carry metal3 keep at least 1.5 um from every bottom plate.

The cell is 75.2 x 43.7 um (3286 um\ :sup:`2`), of which the MIM bottom
plates take 1299 um\ :sup:`2`. The driver row makes the cell 26 um wider
than the vref row, which leaves about 640 um\ :sup:`2` empty above it.

Devices are drawn as in ``spice/sampler.spice``, except that the wide ones
are folded: the reset switch is 4 fingers of 7 um, its dummy 2 of 7 um, the
hold NMOS 2 of 3 um and the hold PMOS 2 of 6 um. The NOR's trkp pair is
drawn mirrored, so the middle node of its PMOS stack joins two left strips
on metal2, and an nwell bridge merges the two PMOS wells (nwell.2a). Every
device has the generator's guard ring. NMOS rings go to vss, driver PMOS rings to vddd and
the hold gate's PMOS rings to vdda.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vx
     - metal4
     - track under C_int
   * - vh
     - metal4
     - track under C_hold and C_int
   * - vref
     - metal4
     - bar above the vref MIMs
   * - vss
     - metal4
     - line between the two MIM rows
   * - rst, trk
     - metal1
     - gates of the first driver of each chain
   * - vddd
     - metal1
     - rail above the drivers
   * - vdda
     - metal1
     - strap between the hold gate's PMOS rings

What was hard
-------------

- In our batch runs without a window, ``select area`` and ``select chunk``
  followed by ``select bbox`` returned an empty box, so terminal positions
  could not be read back from the placed generators. The
  script places devices by centre and uses the strip, gate-contact and ring
  offsets of each generator, read once from the generated cells.
- At L = 0.15 the generator puts one gate contact on each finger, alternately
  at the bottom and the top. Each multi-finger NMOS therefore has a metal1
  strap on both sides, joined by a column at its right edge.
- The hold PMOS has contacts at both ends of each finger. The bottom ones are
  strapped too, because a lone contact head is under the metal1 minimum area.

DRC and LVS
-----------

LVS matched on the first run (29 devices, 14 nets). The first DRC run found
four kinds of error, each seen by both the KLayout deck and Magic:

- m1.2 at the reset dummy: via1 pads on neighbouring strips, 0.48 um apart,
  left 0.12 um between them. The three strips (all vx) now share a metal1
  bar under one row of vias.
- m1.6 at the hold PMOS: the unstrapped bottom gate contacts
  (0.071 um\ :sup:`2` each). They are strapped.
- m3.6 at the vss stack: via2 and via3 alone left too little metal3. A
  0.5 um pad was added.
- m1.2 at the trkn driver: a notch of 0.08 um between the output's via pad and
  the PMOS drain bar. The gap is filled.

``signoff run signoff/sampler.toml`` now reports no DRC error in either deck
and an LVS match.

Extracted wiring
----------------

``signoff extract signoff/sampler.toml sampler`` gives 200 fF of wiring
capacitance in the cell (``sampler.wiring_fF``), most of it on vref.

.. list-table:: Wiring capacitance on the sampled nodes (fF)
   :header-rows: 1

   * - Net
     - Total
     - to vss
     - to vh or vx
     - to vref
     - to gate nets
     - to vdda
   * - vx
     - 30.3
     - 17.7
     - 3.5
     - 5.0
     - 3.0
     - 1.1
   * - vh
     - 16.6
     - 10.2
     - 3.5
     - 0.1
     - 1.4
     - 1.3

Note that much of the capacitance to vss is the MIMs' own edge. Extracted
alone with short exits, in a scratch Magic run with the same settings
(capacitance only), C_int showed 11.5 fF and C_hold 4.8 fF between
their plates besides the device, from the metal4 top plate's edge onto the
bottom plate's margin. The kit's MIM model already carries a perimeter term
(0.19 fF/um at the typical corner, 8.4 fF for C_int), so part of these
16 fF may be counted twice.

The vx to vh capacitance bypasses the open hold switch. In the first layout
it was 5.4 fF, with vh brought up next to the vx column and across the reset
switch's vx strips. vh now rises under the hold gate, which brought it to
3.5 fF. About 2.8 fF of that is inside the hold gate itself, between the
drain and source strips of its fingers. A lone 12/0.35 PMOS from the
generator, extracted the same way, showed 1.37 fF from drain to source, and
1.36 fF with its contact coverage halved or without full metal, so layout can
remove little more. Its effect on the whole circuit is in the
design note "Sampler feedthrough and the extracted C_x".

The reset switch's strips, folded into 7 um fingers, read higher than the
schematic's single 28 um device in the ``sampler`` bench, because the kit
selects its model bin by finger width.

.. list-table:: sampler bench, schematic and extracted
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted
   * - ron_reset_ohm
     - tt
     - 156.3
     - 157.1
   * - ron_reset_ohm
     - slow
     - 776.8
     - 806.0
   * - ron_reset_ohm
     - fast
     - 91.0
     - 90.7
   * - ron_hold_ohm
     - tt
     - 618.2
     - 633.0
   * - ron_hold_ohm
     - slow
     - 1231.2
     - 1331.8
   * - ron_hold_ohm
     - fast
     - 406.0
     - 411.0

These come from ``signoff sim signoff/sampler.toml sampler --corner C``,
with ``--schematic`` for the schematic column.

Planted fault
-------------

``tests/faults/missing_hold_via.patch`` leaves out the via1 on the middle
strip of the hold NMOS, so its source no longer reaches vh. The [[fault]]
in ``signoff/sampler.toml`` rebuilds the GDS with ``make layout``, and LVS
catches it (an extra net with one nfet_01v8_lvt source/drain).
