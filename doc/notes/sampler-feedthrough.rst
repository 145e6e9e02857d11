Sampler feedthrough and the extracted C_x
=========================================

With the extracted sampler in the whole circuit, ``top`` at the typical
corner missed function_typ, which the schematic meets:

.. list-table:: ``signoff sim signoff/ankjit.toml top --corner tt``
   :header-rows: 1

   * - Sampler
     - gain_wide (mV/ps)
     - gain_fine (mV/ps)
     - span_error (%)
   * - schematic (``--schematic``)
     - 1.051
     - 3.733
     - 15.17
   * - extracted, first layout (vx to vh 5.4 fF)
     - 0.935
     - 3.516
     - 20.10
   * - extracted, vh moved (vx to vh 3.5 fF)
     - 0.943
     - 3.537
     - 19.62
   * - extracted, vx to vh capacitor deleted
     - 0.973
     - 3.608
     - 17.99

The last row is a scratch run of the same extraction with its vx to vh
capacitor deleted, to separate the two causes.

Cause
-----

- Capacitance from vx to vh bypasses the open hold switch. While a sample is
  held, vx keeps integrating the following cycles, and vh follows it by about
  3.5 / 125, or 3%. In ``top`` the held cycle is followed by cycles of the
  other sign, so the held span shrinks. About 2.8 fF of it lies between the
  drain and source strips of the hold gate and cannot be drawn away at this
  device size. The plan allows 0.5 mV of feedthrough, and the fine range
  moves vx by about 180 mV, so the held value moves by about 5 mV.
- The rest of the loss is capacitance. The extraction puts 30.3 fF of wiring
  on vx and 16.6 fF on vh, against the 12 and 4 fF that the top level
  estimated. With the hold switch closed that adds about 24 fF to C_x. Up to
  16 fF of it is the MIMs' own edge, which the kit's model may already hold
  (see the design note "Sampler layout").

The held output also moves more after a hold: the ``hold`` bench's settle
figure at the typical corner went from 0.03 mV (schematic) to 0.84 mV, and
the 500 MHz stretch figure from 0.05 to 2.44 mV (over its 2 mV limit), both
from ``signoff sim signoff/ankjit.toml hold --corner tt``. At the slow corner
(``--corner slow``) the extracted settle figure is 0.90 mV. Droop over 1 us
at 100 C stays small: 0.13 and 0.17 mV for the two skews from
``signoff sim signoff/ankjit.toml droop --corner tt`` (extracted), against
0.10 mV in the README's schematic run.

Fix
---

Moving vh's riser from beside the vx column to under the hold gate took the
coupling from 5.4 to 3.5 fF and is kept. vx is now reset as soon as the hold
switch opens, so it no longer swings behind a kept sample (design note "Held
output following the later cycles"). The pump's I_u has not been re-centred
on the extracted C_x.
