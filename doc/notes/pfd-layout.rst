PFD layout
==========

The pfd is drawn by ``layout/pfd.tcl``, a batch Magic script that places the
kit's device generators and paints the wiring between them. ``make layout``
writes ``build/layout/pfd.gds``, and ``make pfd-plot`` draws
``doc/pfd_layout.png`` from it. The layout passes DRC and LVS, but its
wiring slows the PFD loop and the delay chain so much that the extracted pfd
no longer works at the typical and slow corners. Every figure below comes
from the extracted layout unless it says otherwise.

.. image:: ../pfd_layout.png

Floorplan
---------

- Row 1 (bottom) holds the phase detector. The ref half runs from the left
  edge to the clear driver in the middle: the stage that starts the delay
  chain (phasec), the input buffer, the clock stage, the master, the slave, the output stages and
  the clear gate. The meas half is the same sequence mirrored about the clear
  driver, device for device, with each meas net on its ref twin's track, so
  both paths have the same placement and wire lengths.
- Row 2 holds the delay chain, the rst and trk logic, the hold register and
  the range latch. The chain starts next to the phasec feed, and the first
  hold flip-flop sits to the left of that feed, which keeps early and phasec
  short.
- phasec (row 1 to row 2) and rsti (row 2 to the clear gates in row 1) cross
  between the rows on metal4 in empty columns, the rsti column next to the
  clear driver.
- vss rails reach further left and vddd rails further right, so one metal1
  strap at each end joins the two rows.

Every device is a single finger with the generator's guard ring, at the
schematic's size, so no model bin changes. The NMOS sit below and the PMOS
above a channel of metal2 tracks, aligned to it, and metal1 under the NMOS
and over the PMOS reaches the rails. Drains and sources leave sideways to
lanes over the ring's sides, which reach the channel on metal1 from the NMOS
and on metal3 from the PMOS, so NMOS and PMOS lanes never meet. Tracks are packed from the left. clear,
rsti, clearb, an empty track, up and dn have their own tracks in row 1,
because they cross the axis, and clear and clearb, which switch in opposite
directions, do not sit side by side.

The cell is 137.7 x 37.1 um. signoff reports 5103 um\ :sup:`2`
(``pfd.area_um2``). Row 1 has 12 tracks and row 2 has 8.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ref, meas
     - metal2
     - left end of their tracks in row 1, at the two outer edges
   * - up, dn, dnb
     - metal2
     - left end of their tracks in row 1
   * - hold, fine, rst, trk, finel
     - metal2
     - left end of their tracks in row 2
   * - vss
     - metal1
     - strap at the left end
   * - vddd
     - metal1
     - strap at the right end

DRC and LVS
-----------

LVS matched on the first run (170 devices). DRC found one kind of error in
both decks, m3.6 (met3.6 in Magic) at the two metal4 feeds, where the via2
and via3 stack left only 0.13 um\ :sup:`2` of metal3. A 0.5 um metal3 pad
was added at each stack. Magic also moved port labels onto via2 when the
label point fell on a via, so each label now sits 0.03 um inside the end of
its track. ``signoff run signoff/pfd.toml`` reports no DRC error in either
deck and an LVS match.

Extracted wiring
----------------

``signoff run signoff/pfd.toml`` reports 597 fF of wiring capacitance
(``pfd.wiring_fF``), of which 215 fF lies between vddd and vss. The other
382 fF loads signal nets.

.. list-table:: Wiring capacitance on the output nets (fF, ``signoff extract signoff/pfd.toml pfd``)
   :header-rows: 1

   * - Net
     - Total
     - to vss
     - to vddd
     - largest to a signal
   * - up
     - 12.0
     - 3.0
     - 2.3
     - clearb 1.8
   * - dn
     - 12.5
     - 3.1
     - 2.4
     - up 1.3
   * - dnb
     - 5.3
     - 1.3
     - 2.6
     - dnbi 0.9
   * - rst
     - 3.1
     - 0.8
     - 1.2
     - rstb 0.6
   * - trk
     - 3.1
     - 0.8
     - 1.2
     - trkb 0.4

The inner nets carry more. clear has 16.6 fF, clearb 16.0, qupb and qdnb
13.9, refck and measck 10.8, early 17.0, phasea 20.2 and phasec 11.3. Even a
net between two neighbouring cells, such as chain3 or chain4, has 4 to
4.6 fF, because each of its four lanes crosses part of the channel. The twin
nets of the two halves agree within 0.03 fF, except up and dn (12.0 and
12.5 fF), which lie on different tracks.

In ``spice/ankjit.spice`` the estimated loads on up, dn and dnb (6 fF each)
were removed, because the extracted pfd carries as much on them or more.
The loads on rst, trk and finel (8, 8 and 6 fF) stay, because the pfd
carries only 3.1, 3.1 and 2.2 fF of them and the nets still have to reach the
sampler and the pump.

Extracted figures
-----------------

.. list-table:: pfd bench, schematic and extracted
   :header-rows: 1

   * - Figure
     - Limit
     - Schematic tt
     - Schematic slow
     - Schematic fast
     - Extracted tt
     - Extracted slow
     - Extracted fast
   * - reset_pulse_ps
     - 100 to 250
     - 184.2
     - 236.4
     - 153.2
     - no pulse
     - no pulse
     - 262.6
   * - width_error_ps
     - at most 1
     - 0.44
     - 0.51
     - 0.56
     - no pulse
     - no pulse
     - 2332
   * - trk_fall_ns
     - 0.7 to 1.5
     - 0.878
     - 1.120
     - 0.756
     - no pulse
     - no pulse
     - 1.567
   * - rst_rise_ns
     - 2.05 to 2.2
     - 2.124
     - 2.158
     - 2.104
     - no pulse
     - no pulse
     - 2.179
   * - trk_rise_ns
     - 2.1 to 2.3
     - 2.204
     - 2.262
     - 2.172
     - no pulse
     - no pulse
     - 2.353
   * - rst_fall_ns
     - 2.7 to 3.5
     - 2.976
     - 3.258
     - 2.823
     - no pulse
     - no pulse
     - 3.562
   * - hold_ok, fine_ok
     - 1
     - 1, 1
     - 1, 1
     - 1, 1
     - no pulse
     - no pulse
     - 0, 1
   * - vddd_power_mw
     -
     - 0.408
     - 0.355
     - 0.486
     - no pulse
     - no pulse
     - 0.895

The schematic columns come from ``signoff sim signoff/pfd.toml pfd --corner C
--schematic`` and the extracted ones from ``signoff sim signoff/ankjit.toml
pfd --corner C``. "No pulse" means that the bench found no up or dn pulse
to measure, so it printed no figure. ``signoff run signoff/pfd.toml``
gives the same three results for its row, pfd_width_error.

``signoff sim signoff/ankjit.toml pfd_match --corner tt`` gave no value in
any of its 60 samples, for the same reason, so pfd_zero_width has no
extracted figure (1.40 ps on the schematic).

Why the extracted pfd fails
---------------------------

The delay chain is the first to go. In a scratch deck with the ``pfd`` bench's
stimulus at the typical corner, each stage is slower than on the schematic,
and the long-channel stages lose the most, because their weak outputs now
carry 4 to 4.6 fF of wiring besides the next gate.

.. list-table:: Delay chain after a falling ref edge at 2.0 ns, typical corner (ns after the rising edge)
   :header-rows: 1

   * - Node
     - Schematic
     - Extracted
   * - phasec rises
     - 2.04
     - 2.07
   * - early falls
     - 2.09
     - 2.20
   * - chain3 rises
     - 2.50
     - 2.84
   * - chain4 falls
     - 2.69
     - 3.22
   * - chain5 rises
     - 2.74
     - 3.36
   * - phasea falls
     - 2.81
     - 3.56
   * - rst falls
     - 2.97
     - 3.89

rst then ends only 0.11 ns before the next rising ref edge, and no up or dn
pulse appears in later cycles.
phasea also rises at 1.46 ns instead of 0.68 ns. At the fast corner the chain
is quick enough for pulses, but rst still falls at 3.56 ns, trk rises late,
and the PFD loop gives a 263 ps reset pulse.

To find how much wiring the design can take, we scaled every wiring
capacitor of the extracted netlist by one factor in scratch copies of the
``pfd`` deck. With the schematic unchanged:

.. list-table:: pfd bench with the extracted wiring scaled, typical corner
   :header-rows: 1

   * - Scale
     - reset_pulse_ps
     - width_error_ps
     - rst_fall_ns
     - trk_rise_ns
     - hold_ok
   * - 1 (as drawn)
     - no pulse
     - no pulse
     - no pulse
     - no pulse
     - no pulse
   * - 0.6
     - 266.6
     - 2330
     - 3.532
     - 2.340
     - 0
   * - 0.5
     - 256.7
     - 2277
     - 3.441
     - 2.317
     - 0
   * - 0.4
     - 242.9
     - 4.77
     - 3.349
     - 2.295
     - 1
   * - 0.25
     - 221.2
     - 0.51
     - 3.210
     - 2.261
     - 1

At 0.5 and 0.6 the slow corner still gave no pulse. Scaling only the wiring
of row 1 by 0.25 left the chain too slow for any pulse, and scaling only the
rest gave a 328 ps reset pulse and a 7.8 ps width error, so both rows need the
reduction. The pfd therefore needs at most about 95 fF of signal wiring, a
quarter of this layout's. The schematic also leaves little room at the slow
corner, where rst_rise and trk_rise are within 42 and 38 ps of their limits
before any wiring.

Attempts
--------

Each was judged with ``signoff run signoff/pfd.toml`` or ``signoff sim
signoff/pfd.toml pfd --corner C``.

#. First layout, every device hung from its rail. Small devices then had
   long lanes: early carried 25.6 fF, phasea 27.4 fF and chain3 5.4 fF. No
   pulse at tt and slow.
#. Devices aligned to the channel, with the rails reached by metal1 under and
   over them, and row 2 reordered so that the chain starts at the phasec
   feed. early fell to 17.0 fF, phasea to 20.2 fF and phasec to 11.3 fF, and
   rst still fell at 3.89 ns at tt. No pulse at tt and slow.
#. A trial retune of the chain in ``spice/pfd.spice``, the long-channel
   stages at L = 0.4 um instead of 0.85 um and the inverter that drives
   phasea doubled. At tt it gave pulses again, but a 340 ps reset pulse, a
   7.4 ps width error, trk_rise at 2.42 ns, rst_rise at 2.217 ns and hold_ok
   0, with 0.82 mW from vddd. The slow corner still gave no pulse. The
   change did not keep the schematic's figures, so it was taken back and
   ``spice/pfd.spice`` is unchanged.
#. clear and clearb moved apart in row 1, with rsti between them and an
   empty track between clearb and up, because 4.8 fF joined them while they
   switch in opposite directions. With the trial chain, the reset pulse at tt
   went from 340 to 330 ps. This is kept.

A second cut has to bring the signal wiring down by about four times, which
needs shared diffusion between neighbouring devices, taps along the rails
instead of a ring round every device, and nets joined inside their cells on
metal1 rather than through a channel.

Whole circuit
-------------

With the extracted pfd and sampler, ``signoff sim signoff/ankjit.toml top
--corner tt`` held 0.851 V at all four skews (within 0.3 mV of each other),
because no pump pulse reaches vx. The span error read 99.97% against 18%
(function_typ), where the schematic pfd gave 15.7% in the run of the
README's results table.

Planted fault
-------------

``tests/faults/master_clock_gate.patch`` wires the gate of the clocked
pull-down in each master to mb instead of the clock. The [[fault]] in
``signoff/pfd.toml`` rebuilds the GDS with ``make layout``, and LVS catches
it.
