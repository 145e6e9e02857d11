Ankjit datasheet
================

Ankjit converts the skew between a reference clock (ref) and a measured clock
(meas) into a held voltage, once per cycle, for a slow host ADC. A tri-state
PFD turns the skew into up and down pulses. A reset charge pump integrates
their difference on vx, which carries a 250 fF MIM integrating capacitor and,
through the closed hold switch, a 100 fF MIM hold capacitor. The hold switch
opens before ref falls, vx is then reset to vref, and the hold capacitor is
reset with it when the switch closes again. A small share of the previous
cycle remains on vx, more at the slow corner, and is part of the residual.
A unity-gain buffer on the quiet
analog rail drives the held value into the ADC.

The held output is

.. math::

   v_{out} = v_{ref} + \frac{I_{cp}\,t_{skew}}{C_x}, \qquad
   C_x = C_{int} + C_{hold} + C_{par}

so the gain is set by the pump current and the MIM capacitors. The fine pin
turns on three more equal pump legs, which multiplies the pump current by four.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vddd
     - supply
     - 1.7 to 1.9 V
     - digital rail of the pfd, the pump and the switch drivers
   * - vdda
     - supply
     - 1.7 to 1.9 V
     - quiet analog rail of the bias, the buffer and the switch bodies
   * - vss
     - ground
     - 0 V
     - common ground
   * - ref
     - input
     - vddd logic
     - reference clock, 250 MHz, 50% duty
   * - meas
     - input
     - vddd logic
     - measured clock
   * - fine
     - input
     - vddd logic
     - 0 selects the wide range (200 ps), 1 the fine range (50 ps)
   * - hold
     - input
     - vddd logic
     - sampled on the rising edge of ref, keeps that cycle's sample
   * - vref
     - input
     - 0.85 V
     - reset level, from a 50 ohm source
   * - iref
     - input
     - 20 uA
     - bias reference current, drawn out of this pin by the host
   * - vout
     - output
     - 0.55 to 1.15 V
     - held sample into 2 pF

Operation
---------

All times are from the rising edge of ref at 250 MHz. The PFD's reset pulse
is near 150 ps, so there is no dead zone. The hold switch opens at about
1.0 ns, after the charge on vx has settled, and the reset switch closes about
0.3 ns later (0.32 ns in a probed copy of the ``top`` deck at the fast corner,
extracted, design note "Held output following the later cycles"). The reset
phase (rst) runs from about 2.1 to 3.0 ns, the hold
switch closes again at about 2.2 ns, so the hold capacitor is reset with vx,
and the reset of vx ends with rst.

The hold pin is sampled on the rising edge of ref. When it is sampled high,
that cycle's sample is kept: the hold switch opens as usual and stays open.
The sample stays on vout until 2.2 ns after the first rising edge of ref that
samples hold low, when the hold switch closes for the reset. While a sample
is kept, vx stays reset and the pump's pulses drain into vref, so the sample
does not follow the skew of the later cycles. In the ``kept`` bench of the CI
run of 7eac1ef (pfd, pump and sampler extracted, a cycle at +200 or -200 ps
kept at 100 C, the later cycles moving to the other end of the range after
80 ns), vout stayed within 0.41, 0.64 and 0.36 mV of its value 40 ns after
the hold for 1 us, at tt, slow and fast. A host must
therefore keep hold high until its ADC has finished acquiring, and must have
released it for one edge before the next sample it wants to keep.

The fine pin is latched on the rising edge of rst, when up and down are both
low, so a change takes effect from the next cycle and never splits a pump
pulse. A held sample is not disturbed by a change of fine.

Start-up
--------

The pump's bias lines carry several picofarads of bypass fed by 20 to 80 uA,
so they need 348 to 473 ns after the rails come up (387 ns at tt, scratch
runs with the clocks stopped, design note "Bias start-up"). Until then the
held output is not valid. In the power-up run (``powerup`` bench in the CI
run of 7eac1ef, clocks running from the middle of the supply ramp at
+100 ps, one sample kept every 13 cycles for 220 cycles, pfd, pump and
sampler extracted, truncation tolerance 1) the held output stayed within
0.5 mV of its final value from cycle 132 at tt and at the slow corner and
106 at the fast one. The tt samples still wander by up to 0.45 mV (cycle 171
reads 0.34 mV above its neighbours). In an earlier run such wander went away
in a copy of the deck with a hundredfold tighter charge tolerance; this run's
was not checked that way. At the end of the ramp the hold and range latches
read clear at every corner.
Firmware must discard the samples of the first microsecond after power-up and release
hold once before the first sample it keeps. It must also discard the first
samples after the clocks start, after power-up or after any clock stop.

Capture range
-------------

A meas edge that leads ref by more than the capture range falls inside the
reset phase and is lost, so that cycle reads above the top of the output
range. ``make capture`` held leads of 250 to 1100 ps, each after a run at
zero skew, on an earlier circuit (pfd and pump schematics, sampler
extracted); the table has not been rerun since. Its slow row is withdrawn:
in a later run of the whole circuit at the slow corner a 450 ps lead was
read as a lead, not as over range, so no slow figure is given.

.. list-table::
   :header-rows: 1

   * - Corner
     - Last lead read as a lead
     - First lead read as over range
   * - tt
     - 750 ps (0.296 V)
     - 900 ps (1.332 V)
   * - fast
     - 900 ps (0.254 V)
     - 1100 ps (1.273 V)

Layout
------

The pfd, the pump and the sampler are drawn in Magic from the kit's device
generators by the scripts in layout/, and each passes DRC in both decks and
LVS in its own configuration (``signoff run signoff/pfd.toml``,
``signoff/pump.toml``, ``signoff/sampler.toml``). The bias block and the
buffer are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um\ :sup:`2`)
     - In the whole-circuit runs
   * - pfd
     - 2605
     - extracted
   * - pump
     - 14937
     - extracted, with each device's parallel fingers merged into one
       multiplied instance (``make pump-merged``)
   * - sampler
     - 3286
     - extracted

.. image:: pfd_layout.png

.. image:: pump_layout.png

.. image:: sampler_layout.png

Bad input
---------

- A missing meas edge leaves up on until rst. That cycle clips at the top of
  the output range. The next cycle is spoiled too and must be discarded.
- A skew beyond the range drives vx until the pump runs out of headroom.
  Skews a little beyond the range do not clip and cannot be told from valid
  samples. The cycle after an over-range skew is spoiled too and must be
  discarded.
- A meas edge that leads ref by more than the capture range falls inside rst
  and is lost, so that cycle reads as positive full scale. Firmware must
  treat a sample at either end of the scale as over range.
- Without iref the pump and the buffer are off and vout drifts. This is not
  protected.
