Pump headroom at the low supply, fast and hot
=============================================

The specification's ranges cross at ff transistors, 1.7 V on both rails and
100 C, with the passives low. The main-function row (held span against
nominal gain, at most 18%) is judged there by the project's row
``function_fast_low`` (``top`` bench at the fast corner with both rails at
1.7 V), and the wide gain (0.9 to 1.3 mV/ps) by ``gain_wide_fast_low``
(``transfer`` bench, wide range, at the same crossing). Both are missed and
listed in ``signoff/pending``, with the same cause. Three attempts are
recorded below; the one drawn met the row but broke the pump's DC match of
up and down, and none is kept. The pump is as before them:

.. list-table:: The pump as it stands, pfd, pump and sampler extracted
   :header-rows: 1

   * - Run
     - Wide gain (mV/ps)
     - Fine gain (mV/ps)
     - Span error
   * - ``signoff sim benches/crossings.toml top --corner fast_low``
     - 0.883
     - 3.705
     - 19.7%
   * - ``signoff sim benches/crossings.toml transfer --corner fast_low``
     - 0.872
     - 3.630
     -

Splitting the loss
------------------

Scratch copies of the top deck at the crossing (pfd, pump and sampler
extracted), with one block at a time fed from its own 1.9 V rail and the
rest at 1.7 V, located the loss (wide gain,
mV/ps): all at 1.7 V 0.883; sampler at 1.9 V 0.886; bias and buffer at
1.9 V 0.882; pfd and pump at 1.9 V 1.023. On the pump schematic, moving only
the current path (sources, switches, cascodes and the P bias diodes) to
1.9 V raised the wide gain from 0.887 to 1.050 with the drive chain still at
1.7 V. The loss is in the pump's P current path, not in its drivers.

Probing vx and the leg currents of the same deck (pump schematic, pfd and sampler extracted) over the
+150 and -150 ps cycles:

.. list-table:: Charge into vx over a cycle and capacitance it saw, pump schematic
   :header-rows: 1

   * - Case
     - Net charge +150 / -150 ps (fC)
     - vx step (mV)
     - C_x seen, top / bottom (fF)
     - Idle leg's pmid
   * - ff, 100 C, 1.7 V
     - 78.6 / -102.8
     - +116 / -156
     - 675 / 658
     - follows vx up, 0.854 to 0.951 V
   * - ff, 100 C, 1.9 V
     - 86.0 / -104.4
     - +155 / -166
     - 556 / 628
     - stays at 0.88 V
   * - tt
     - 92.3 / -100.2
     - +152 / -165
     - 606 / 606
     - stays at 0.86 V

In the wide range legs 2 to 4 are idle: their switches are off and their
pmid nodes float from vref once the clamps let go. An idle leg's P cascode
turns on when vx rises above ibpc plus its threshold. The LVT cascode
(L = 0.35 um) ran at 0.66 V of overdrive at ff and 100 C (vsg 0.736 V, vth
0.076 V), and ibpc sits a fixed diode drop below vddd, 0.714 V at 1.7 V.
An idle cascode therefore carried 25.8 uA with vx at 1.0 V and its pmid at
vref (1.1 uA at 1.9 V, 0.7 uA at tt), so three idle pmid nodes joined vx
over the top half of the range and the up current fell as the active
cascode left saturation (10.9% less at 1.11 V than at vref, DC). The same
relation holds at every corner: an idle cascode turns on near the level
where the active one leaves saturation, pmid less the cascode's overdrive,
so only a smaller overdrive moves it up. LVT PMOS cannot be drawn shorter
than 0.35 um in the kit.

Attempts
--------

Every attempt below keeps the pump's structure and changes device types and
sizes in its P current path. Figures from ``signoff sim`` are on the pfd,
pump and sampler extracted unless a line says schematic.

**Attempt 1: standard-threshold P cascodes of L = 0.18 um, on the
schematic.** The P cascodes of the legs and of the bias diode became
standard-threshold PMOS of L = 0.18 um at the same width, which runs at a
smaller overdrive, and the diode that sets ibpc (XPDCASB) a
standard-threshold PMOS of 1.5 um, its length chosen by the runs below.
DC operating points, pump schematic with the bias block, before / after
at L = 0.7 um:

.. list-table:: DC, pump schematic, before / after
   :header-rows: 1

   * - Corner
     - I_u at vref (uA)
     - Up current at 1.0 V against vref
     - Idle cascode at vx 1.0 V (uA)
     - Up less down at vref
   * - tt
     - 707.8 / 700.4
     - -3.0% / -1.9%
     - 0.72 / 0.26
     - -0.46% / -1.50%
   * - slow
     - 718.3 / 711.5
     - -3.7% / -2.5%
     - 0.91 / 0.20
     - +0.42% / -0.54%
   * - ff, 100 C, 1.9 V
     - 712.0 / 712.8
     - -2.6% / -1.3%
     - 1.06 / 0.50
     - +0.28% / +0.40%
   * - ff, 100 C, 1.7 V
     - 685.0 / 696.9
     - -5.0% / -2.2%
     - 25.8 / 10.5
     - -3.13% / -1.45%

The ``top`` deck with the pump schematic, pfd and sampler extracted (wide gain, mV/ps):

.. list-table:: ``top``, pump schematic, wide gain (mV/ps)
   :header-rows: 1

   * - XPDCASB
     - tt
     - slow
     - fast
     - crossing
   * - LVT 1.5 / 1 um (as drawn)
     - 1.036
     - 0.932
     - 1.052
     - 0.887
   * - 1.5 / 0.5 um
     - 1.039
     - 0.920
     -
     - 0.981
   * - 1.5 / 0.6 um
     -
     - 0.946
     -
     - 0.967
   * - 1.5 / 0.7 um
     - 1.036
     - 0.956
     - 1.052
     - 0.943

At L = 0.5 um ibp fell to 0.18 V and I_u by 8% at the slow corner (DC).
The same change on the N side (standard-threshold NMOS cascodes of
L = 0.15 um with the 1.5 / 0.7 um diode), to stop the idle N cascodes
following vx down at the fast corner, took the slow fine gain from 3.04 to
2.54 mV/ps; it was dropped at once.

The held values moved down at every corner: on the schematic the up charge
of a +150 ps cycle fell from 261.8 to 246.8 fC at tt with the down charge
unchanged. After the switch opens, pmid drains into vx through the cascode
until the cascode cuts off at ibpc plus its threshold, which is now higher,
so less of that tail reaches vx before the hold switch opens.

**Attempt 2: attempt 1 drawn, with the down drive retrimmed.** The layout
took the new devices (the cascodes' gate pads on alternate sides, as the
switches', since the kit's generator contacts gates shorter than 0.35 um
on alternate sides) and passed DRC and LVS (``signoff run
signoff/pump.toml``). ``signoff sim signoff/ankjit.toml top``:

.. list-table:: ``top``, attempt 2 before the retrim, against the pump as drawn
   :header-rows: 1

   * - Corner
     - Span error
     - Wide / fine gain (mV/ps)
     - Wide mid-point less vref (mV)
   * - tt
     - 9.41% (11.12%)
     - 0.997 / 4.056 (0.994 / 3.911)
     - -20.2 (+5.5)
   * - slow
     - 28.8% (31.8%)
     - 0.919 / 3.131 (0.901 / 3.000)
     -
   * - fast
     - 6.32% (not rerun)
     - 1.030 / 4.246
     -
   * - crossing
     - 13.6% (19.7%)
     - 0.950 / 3.815 (0.883 / 3.705)
     -

The function row was met at the crossing, and the wide gain rose at every
corner. The offset moved by about -26 ps at tt, which the down drive's
turn-on stage (XDINV1N, 1.75 um) can take back: 1.3 um put the wide
mid-point at +10.4 mV, 1.5 um at -4.6 mV and 1.4 um at +1.9 mV (tt, wide
gains 1.050, 1.022 and 1.034 mV/ps); 1.0 and 0.75 um overshot by far and
raised the wide gain to 1.108 and 1.312 mV/ps. But the pump's own DC row
``pump_dc_match`` (``signoff run signoff/pump.toml``), met before at 0.44,
0.37 and 0.51%, read 1.44% at tt and 1.72% at slow against 1%, up below
down, and 0.98% at fast. The standard-threshold cascode has a lower output
resistance, so the legs' current follows the difference between vx and the
bias diode's cascode drain more closely; in DC runs of the schematic that
drain sat at 0.79 V at tt and above ibp at the fast corner, and the
mismatch also followed the width of the cascode fingers (attempt 3).
Attempt 2 is left out for that row.

**Attempt 3: the cascode fingers copied from the bias diode's, and a
longer cascode, DC only.** Legs with 36 cascode fingers of the diode's
0.92 um width, in place of 22 of 1.5 um, brought up less down at vref to
+0.13% at tt and -0.26% at slow on the schematic, but +1.90% at ff on
1.9 V, where the diode's cascode drain cannot fall below ibp (0.87 V).
Standard-threshold cascodes of L = 0.25 um with XPDCASB at 1.5 / 0.7 or
1.5 / 0.5 um left the sources too little headroom: I_u fell to 620 and
521 uA at the slow corner and up less down reached -13.4 and -27.1%.

The transfer bench was not run on the attempts; the drawn attempt's top
bench read 0.950 mV/ps wide at the crossing, where the pump as it stands
reads 0.883 on the top bench and 0.872 on the transfer bench.

What remains
------------

The loss is understood: an idle leg's P cascode conducts at the top of the
range at the crossing, and the cascode cannot be made faster to turn off
without lowering its output resistance, which breaks the DC match of up and
down through the bias diode's cascode drain. A fix needs both: a cascode of
small overdrive and a bias diode whose cascode drain follows vx at every
corner.
