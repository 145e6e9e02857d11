PFD layout
==========

The pfd is drawn by ``layout/pfd.tcl``, a batch Magic script that places the
kit's transistor generators in two standard-cell rows and routes them in a
channel inside each row. ``make layout`` writes ``build/layout/pfd.gds``, and
``make pfd-plot`` draws ``doc/pfd_layout.png`` from it. This second cut
passes DRC in both decks and LVS, and with the sizes in ``spice/pfd.spice``
retuned for its wiring, the extracted pfd meets every pfd row at tt, slow and
fast. Every figure below comes from the extracted layout unless it says
otherwise.

.. image:: ../pfd_layout.png

Floorplan
---------

- Row 1 (bottom) holds the phase detector. The ref half runs from the left
  edge to the clear driver in the middle, in signal order: the stage that
  starts the delay chain, the input buffer, the clock stage, the master, the
  slave, the output stages and the clear gate. The meas half is the same
  sequence mirrored about the clear driver, device for device, and each meas
  net takes its ref twin's track.
- Row 2 holds the hold register, then the delay chain, the rst and trk logic,
  the hold latch and the range latch. The chain starts at the phasec feed.
- phasec (row 1 to row 2) and rsti (row 2 to the clear gates) cross between
  the rows on metal3, in columns kept free of devices.

Each row has a vss rail at the bottom and a vddd rail at the top, each on a
continuous tap strip, so no device has a guard ring. The NMOS hang below a
metal2 channel with their gate contact on top, and the PMOS stand above it
with the gate contact below. Source and drain stay on local interconnect along
the device, with one contact to metal1 at the channel end (signals) or at the
rail end (supplies).

The NMOS and PMOS of a gate share a column, and outputs leave on the right.
Every signal terminal rises or falls on a metal1 lane, on a 0.36 um pitch:
the gate at the device centre, drain and source 0.36 um to either side (0.37
and 0.47 um for the input buffer and the long-channel stages). Lanes of one
net in one column join straight across the channel, and nets whose lanes are
neighbours with nothing between them are joined by a metal1 jumper. Every other net takes a metal2
track. Where an NMOS lane and a PMOS lane of different nets share a column,
the PMOS net must take the higher track, and the tracks are packed left edge
first under that rule. The two transmission gates of each flip-flop whose
NMOS and PMOS would ask for opposite orders of ck and ckb are split over two
columns.

The cell is 64.7 x 40.3 um (2605 um\ :sup:`2`, ``pfd.area_um2``). Row 1 has
7 tracks and row 2 has 8.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ref, meas, up, dn, dnb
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

Wiring
------

``signoff extract signoff/pfd.toml pfd`` gives 200 fF of wiring capacitance
on signal nets, and ``signoff run signoff/pfd.toml`` reports 363 fF in all
(``pfd.wiring_fF``), against 382 fF and 597 fF in the first cut. The table
gives the total on each net, rails included.

.. list-table:: Wiring capacitance per net (fF)
   :header-rows: 1

   * - Net
     - First cut
     - Second cut
   * - up, dn
     - 12.0, 12.5
     - 6.9, 7.2
   * - dnb
     - 5.3
     - 2.4
   * - rst, trk
     - 3.1, 3.1
     - 2.5, 2.6
   * - clear, clearb
     - 16.6, 16.0
     - 9.8, 9.6
   * - qupb, qdnb
     - 13.9, 13.9
     - 8.1, 8.1
   * - refck, measck
     - 10.8, 10.8
     - 4.8, 4.8
   * - phasec
     - 11.3
     - 8.2
   * - early
     - 17.0
     - 10.5
   * - phasea
     - 20.2
     - 11.8
   * - chain3, chain4
     - 4.0 to 4.6
     - 1.9, 1.8
   * - rsti
     -
     - 15.3

The signal wiring did not reach the 95 fF that the schematic sizes tolerate.
With the schematic's sizes, about 78 fF of it belonged to the devices alone
(gate contacts, source and drain strips and their contacts), which we measured
by extracting the layout with every lane and track left out. The lanes that
cross the channel add most of the rest: five empty tracks more in each row
(2.3 um of channel height) added 35 fF.

The twin nets of the two halves agree within 0.03 fF, except up and dn,
which lie on different tracks, and upb and dnb (2.2 and 2.4 fF), because
only dnb is a port with its own track.

Sizes retuned for the wiring
----------------------------

With the schematic's sizes, the extracted second cut gave at tt a 256.5 ps
reset pulse, trk_rise at 2.351 ns and no valid hold cycle (hold_ok 0), and a
meas edge 200 ps ahead of ref found its master not yet armed, which gave a
2311 ps width error (``signoff sim signoff/ankjit.toml pfd --corner tt``).
We therefore changed these sizes in ``spice/pfd.spice`` and in the layout.

.. list-table:: Size changes (W in um, n / p; L 0.15 um unless given)
   :header-rows: 1

   * - Device
     - Was
     - Now
     - Reason
   * - chain3, chain4 (pfd_slow)
     - L 0.85
     - L 0.5
     - chain delay back near the schematic's, rst falls early enough to arm the masters
   * - xrefphase, xmeasdummy, xchain1
     - 0.84 / 1.68
     - 1.68 / 3.36
     - phasec and early carry 8 and 10 fF
   * - xchain2
     - 0.84 / 1.68
     - 3.36 / 6.72
     - trk_rise at slow
   * - xchain6
     - 0.42 / 0.84
     - 0.84 / 1.68
     - phasea carries 12 fF
   * - xrstout, xtrkout
     - 1.68 / 3.36
     - 3.36 / 6.72
     - rst_rise and trk_rise at slow
   * - xrstint
     - 0.84 / 1.68
     - 1.68 / 3.36
     - rsti carries 15 fF, and it releases the clear
   * - xclear
     - 1.68 / 3.36
     - 5.04 / 10.08
     - reset pulse at slow
   * - pfd_nand2
     - 1.68 / 0.84
     - 3.36 / 1.68
     - rst_rise and rst_fall at slow
   * - pfd_oai21 xnb, xnc
     - 1.68
     - 3.36
     - trk_rise at slow
   * - pfd_clear
     - 1.68 / 0.84, xpc 1.68
     - 3.36 / 1.68, xpc 3.36
     - reset pulse, and the clear's release after rst
   * - pfd_master xnr
     - 3.36
     - 5.04
     - reset pulse
   * - pfd_master xpc, xpr
     - 1.68
     - 3.36
     - arms m after rst
   * - pfd_slave xpm
     - 5.04
     - 8.4
     - reset pulse
   * - pfd_drive
     - 4.2 / 5.04
     - 6.72 / 8.4
     - width error at slow and fast
   * - pfd_drive_b
     - 2.8 / 8
     - 2.8 / 6.72
     - equal up and down charge again with the stronger pfd_drive

The pump bench copies pfd_drive and pfd_drive_b as bench_drive and
bench_drive_b, so ``benches/pump.sp`` carries the new sizes. With the
stronger up driver alone, ``signoff sim signoff/ankjit.toml pump --corner
tt`` read a zero-skew charge of 13.6 ps, an on-time difference of 20.9 ps
and a supply sensitivity of 37.4 ps/V. The down driver's PMOS was then
trimmed: 12.8 um (with the NMOS at 4.48 um) gave 16.7 ps, 5.04 um gave
21.9 ps of the other sign, and 6.72 um gives 3.15 ps, 9.00 ps and
29.7 ps/V. Before the retune the pending list gave 2.84 ps, 9.71 ps and
11.3 ps/V at tt, so the supply sensitivity now misses its 20 ps/V at tt
as well.

.. list-table:: Pump bench with the new drivers (``signoff sim signoff/ankjit.toml pump --corner C``), against the pending list
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - zero_charge_ps
     - at most 2
     - 3.15 (2.84)
     - 13.8 (16.6)
     - 7.97 (7.30)
   * - supply_charge_ps_per_v
     - at most 20
     - 29.7 (11.3)
     - 62.2 (67.8)
     - 20.9 (28.6)
   * - ontime_diff_ps
     - at most 2
     - 9.00 (9.71)
     - 10.7 (15.3)
     - 13.9 (11.9)

Extracted figures
-----------------

.. list-table:: pfd bench, schematic and extracted, with the retuned sizes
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
     - 151.7
     - 191.1
     - 132.4
     - 192.1
     - 243.9
     - 165.7
   * - width_error_ps
     - at most 1
     - 0.67
     - 0.45
     - 0.79
     - 0.60
     - 0.93
     - 0.88
   * - trk_fall_ns
     - 0.7 to 1.5
     - 0.655
     - 0.862
     - 0.544
     - 1.020
     - 1.374
     - 0.831
   * - rst_rise_ns
     - 2.05 to 2.2
     - 2.111
     - 2.142
     - 2.093
     - 2.144
     - 2.186
     - 2.118
   * - trk_rise_ns
     - 2.1 to 2.3
     - 2.163
     - 2.206
     - 2.138
     - 2.231
     - 2.296
     - 2.193
   * - rst_fall_ns
     - 2.7 to 3.5
     - 2.599
     - 2.772
     - 2.503
     - 2.888
     - 3.161
     - 2.737
   * - hold_ok, fine_ok
     - 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - vddd_power_mw
     -
     - 0.588
     - 0.511
     - 0.710
     - 0.822
     - 0.722
     - 0.977

The extracted columns come from ``signoff sim signoff/ankjit.toml pfd
--corner C`` and the schematic ones from ``signoff sim signoff/pfd.toml pfd
--corner C --schematic``. Every extracted figure is within its limits. The
tightest are trk_rise at slow (4 ps inside), the reset pulse at slow (6 ps)
and rst_fall at fast (37 ps). The schematic alone now misses trk_fall and
rst_fall at tt and fast, because its chain was shortened to make up for the
wiring. The pfd's supply power at tt doubled, from 0.408 to 0.822 mW. The
schematic columns were run before the trim of pfd_drive_b, which the pfd
bench sees only in its power.

Whole circuit
-------------

With the extracted pfd and sampler, ``signoff sim signoff/ankjit.toml top
--corner tt`` gave a span error of 13.85% (function_typ, at most 18%), where
the schematic pfd gave 15.7%. The fine gain read 3.79 mV/ps and the wide gain
1.01 mV/ps, with held outputs of 0.991 and 0.689 V at +150 and -150 ps and
0.685 and 0.988 V at -40 and +40 ps. Before the trim of pfd_drive_b the same
run gave 15.91%. ``signoff/ankjit.toml`` therefore keeps the pfd's layout
key. The 6 fF wire estimates on up, dn and dnb stay out of
``spice/ankjit.spice``. up and dn carry more than that inside the pfd, but
dnb carries only 2.4 fF, and this run had no estimate on it.

``signoff sim signoff/ankjit.toml pfd_match --corner tt`` (60 samples) gave
a zero-width sigma of 1.47 ps (-3.74 to +3.51 ps) against 1 ps, so
pfd_zero_width is still missed. The schematic read 1.40 ps before the
retune, and the design note "PFD mismatch between the ref and meas paths"
covers where it comes from.

First cut
---------

The first cut placed every transistor as a single finger inside its own
generator guard ring, on a 2.5 um pitch, and ran every net through a metal2
channel, with PMOS lanes on metal3. It passed DRC and LVS with 382 fF of
signal wiring (597 fF in all). The delay chain was the first to fail, because
its weak long-channel stages drove 4 to 4.6 fF of lanes each: at tt rst fell
at 3.89 ns against 2.97 ns on the schematic, and no up or dn pulse appeared at
tt or slow. Scaling every wiring capacitor in scratch decks showed that the
schematic sizes needed about a quarter of that wiring (95 fF) and failed at
0.4 of it.

The fix was this second cut (no rings, taps along the rails, a 0.36 um lane
pitch, local interconnect on source and drain, jumpers between neighbours,
2605 um\ :sup:`2` against 5103) together with the size changes above.

Attempts
--------

Each layout was DRC and LVS clean (``signoff run signoff/pfd.toml --only
drc,lvs``). Wiring is the signal part of ``signoff extract signoff/pfd.toml
pfd``, and the figures come from ``signoff sim signoff/ankjit.toml pfd
--corner C``.

.. list-table:: Second-cut attempts
   :header-rows: 1

   * - Change
     - Signal wiring
     - Result
   * - No rings, 0.36 um lanes, metal1 source and drain strips
     - 224 fF
     - tt: reset 262.1 ps, width error 2337 ps, trk_rise 2.365 ns, rst_fall 3.519 ns, hold_ok 0
   * - Neighbours on metal1 jumpers, local interconnect strips
     - 188 fF
     - tt: reset 256.5 ps, width error 2311 ps, trk_rise 2.351 ns, hold_ok 0; fast met every row
   * - Chain L 0.6, xrefphase and xchain1 doubled, xchain6 doubled
     - 189 fF
     - tt: reset 259.2 ps, other rows met; slow: reset 332.1 ps, width error 2358 ps, rst_rise 2.204 ns, trk_rise 2.347 ns, hold_ok 0
   * - xclear, xrstout, xtrkout to 3.36 / 6.72, xchain2 doubled, xnr 5.04, xpm 6.72, clear stacks 2.52
     -
     - tt: every row met, reset 208.2 ps; slow: the masters never armed after rst, no up pulse
   * - xrstint doubled, master arming stack 2.52, xpm back to 5.04
     -
     - tt: every row met; slow: reset 289.5 ps, width error 2344 ps, rst_rise 2.216 ns, trk_rise 2.323 ns, hold_ok 0
   * - clear gates 3.36 / 1.68 (xpc 3.36), nand2 3.36 / 1.68, oai21 3.36, xpm 6.72
     -
     - tt: every row met; slow: reset 273.1 ps, width error 8.87 ps, trk_rise 2.305 ns, hold_ok 0; fast: width error 1.33 ps
   * - clear stacks 5.04, arming stack 3.36, chain L 0.55
     - 197 fF
     - slow: reset 267.5 ps, width error 1.22 ps, trk_rise 2.304 ns, hold_ok 0
   * - clear stacks back to 3.36, xclear 5.04 / 10.08, xchain2 to 3.36 / 6.72
     - 198 fF
     - slow: reset 267.4 ps, width error 1.20 ps; fast: width error 1.29 ps
   * - pfd_drive 5.04 / 6.72
     -
     - slow: reset 259.9 ps, width error 1.10 ps; fast: every row met (width error 0.99 ps)
   * - pfd_drive 6.72 / 8.4, xpm 8.4
     -
     - slow: reset 243.8 ps, width error 1.25 ps (a meas edge 200 ps early); fast: every row met
   * - Chain L 0.5 (kept)
     - 200 fF
     - every row met at tt, slow and fast (table above)
   * - Tried instead: pfd_drive back to 4.2 / 5.04, clear stacks 5.04, xnr 6.72
     -
     - slow: reset 244.4 ps, width error 1.14 ps; fast: width error 2.34 ps. Not kept
