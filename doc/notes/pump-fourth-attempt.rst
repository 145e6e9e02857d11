Pump fourth attempt: the PMOS diode's cascode drain
===================================================

The fourth attempt aims at pump_dc_match and, through it, at residual_wide.
It adds one device to the PMOS bias diode and changes the length of the NMOS
diode's switch. The legs, drivers, clamps, XPDCASB (still L = 1) and the
bias block are as in the third attempt.

Design
------

- XPDLVL is an LVT PMOS of three 5 um fingers (L = 0.35) between the drain
  of the diode's cascode (now the node pcd) and ibp, with its gate on vss.
  pcd sits one vsg above vss, 0.77, 0.85 and 0.90 V at the typical, slow and
  fast corners, so the diode's cascode works at about the drain voltage of a
  leg's cascode (vx, 0.85 V at vref). Before, that drain was ibp itself, 0.32
  V at the slow corner.
- XNDSWI, the NMOS diode's held-on switch, is 0.25 um long instead of the
  0.21 um scaled from the legs. It now drops what a leg's switch drops at
  I_u.

XPDLVL draws no current of its own and leaves every bias line where it was
except ibp, which moves down by 0.004 to 0.09 V.

Mechanism
---------

Every figure in this section is a DC operating point of a scratch copy of the
``pump_dc`` deck (one pump held on up and one on down, wide range, vx at
0.85 V), run with ``ngspice -b`` and num_threads=1 on the schematic. Note
that signoff runs ngspice in its HSPICE compatibility mode (``set
ngbehavior=hsa``). Without it the same deck read 5.2% at the slow corner
where the bench reads 6.1%, so the scratch decks set it too, and they then
agree with ``signoff sim signoff/pump.toml pump_dc --schematic`` to the last
digit.

.. list-table:: Third attempt at the slow corner (ss, 1.7 V, -20 C)
   :header-rows: 1

   * - Quantity
     - diode
     - leg 1
   * - current per source finger (uA)
     - 19.72
     - 18.58
   * - source vds (V)
     - 0.119
     - 0.111
   * - source vdsat (V)
     - 0.368
     - 0.369
   * - switch vds (V)
     - 0.094
     - 0.085
   * - cascode vsg (V)
     - 0.987
     - 1.006
   * - cascode vds (V)
     - 1.144
     - 0.632

- The source fingers run deep in triode at the slow corner (threshold
  0.99 V, vsg 1.38 V, vds a third of vdsat). Their current then follows vds,
  and 1 mV more across a leg's source adds about 1% to its current.
- ibpc and the cascode's vsg set what is left for source and switch. The
  diode's cascode has 1.14 V across it and a leg's 0.63 V, and the short
  LVT cascode (L = 0.35) needs 19 mV more vsg at the lower vds. A leg's
  source and switch therefore get 17 mV less than the diode's, and its
  source 8 mV less, which puts the up current 5.8% under 36 times the
  diode finger's.
- The error follows ibp against vref. At the fast corner ibp sits at
  0.84 V, the two cascodes see nearly the same vds, and the match was 0.4%.
- The NMOS side has the same structure but its diode's drain (ibn, 0.92 to
  1.0 V) is close to vx. Its error came from the switch, whose diode finger
  dropped 7 to 12 mV less than a leg's.

A scratch copy with an ideal level shift (a behavioural source holding the
diode's cascode drain at 0.85 V) put the legs within 0.2% of the diode at the
typical corner and 2.2% at the slow one, and the match at 1.75, 0.79 and
0.56% (tt, slow, fast), where the rest was the NMOS switch. A copy with the
diode's switch and cascode fingers drawn at the legs' widths (2 and 1.5 um,
m scaled) made it worse (-2.2 and -7.5% at tt and slow), so the fingers'
widths are not the cause.

Trials
------

DC match of up and down at vref, in %, from the scratch operating points
above (the sign is up less down). Each line changes the third attempt as
given.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - slow
     - fast
   * - none (third attempt)
     - -2.01
     - -6.07
     - +0.38
   * - XPDCASB at L = 1.1
     - -1.35
     - -5.12
     - +0.92
   * - XPDCASB at L = 1.2
     - -0.85
     - -4.44
     - +1.30
   * - XPDCASB at L = 1.3
     - -0.45
     - -3.92
     - +1.57
   * - XPDCASB at L = 1.4
     - -0.11
     - -3.49
     - +1.77
   * - source fingers 3 um wide, diode and legs
     - -0.69
     - -4.33
     - +1.62
   * - the same, XPDCASB at L = 1.4
     - +0.81
     - -2.25
     - +2.35
   * - source fingers 4 um wide, diode and legs
     - 0.00
     - -3.52
     - +2.27
   * - the same, XPDCASB at L = 1.4
     - +1.16
     - -1.56
     - +2.60
   * - diode cascode fingers 0.8 um wide
     - +2.72
     - -1.52
     - +4.96
   * - diode cascode fingers 0.7 um wide
     - +8.14
     - +2.00
     - +10.42
   * - ideal level shift on the P diode
     - +1.75
     - +0.79
     - +0.56
   * - ideal level shifts on both diodes
     - +1.38
     - -0.19
     - +0.47
   * - replica level shift (drop's gate one replica vsg under vref), NMOS
       switch at L = 0.25
     - +0.16
     - -0.54
     - +0.79
   * - drop with its gate on vss, 4 x 5 um, NMOS switch at L = 0.25
     - -0.85
     - -0.89
     - +0.37
   * - the same, 2 x 5 um
     - +0.23
     - -0.10
     - +1.01
   * - the same, 3 x 5 um (this attempt)
     - -0.46
     - -0.58
     - +0.58

- Neither of the third attempt's proposals reaches 1% at the slow corner. A
  longer XPDCASB and wider sources both add headroom, but the slow corner
  stays 1.6 to 5.1% off and the fast one moves past 1%. Trimming the
  diode's cascode width cannot hold all three corners, because the source's
  gain from vds changes with the corner.
- The replica version drew 4 to 13 uA from vref, and its sink (an ibn
  finger) ran in deep triode with the drop's gate only 0.03 to 0.2 V above
  vss. A drop with its gate on vss does the same with one device and
  nothing drawn from vref.
- The NMOS switch at L = 0.24, 0.25 and 0.26 gave +0.44, +0.16 and -0.20%
  at tt and -0.04, -0.54 and -1.04% at slow with the replica drop. 0.25
  balances the two.

Results
-------

Every figure below comes from the schematic of the pump, with the pfd and
the sampler extracted where the bench uses them. The third attempt's
``transfer`` and ``pump`` figures are the CI run of 4a65dc0, except where a
run of its decks here is named. This attempt's come from commit f05f69f
(the pump netlist is unchanged since), with:

- ``signoff sim signoff/pump.toml pump_dc --schematic --corner X``
- ``signoff sim signoff/ankjit.toml transfer -j 1 --corner X --at fine=F
  --at tclk=4e-9``
- ``signoff sim signoff/ankjit.toml pump -j 1 --corner X``

.. list-table::
   :header-rows: 1

   * - Row
     - third attempt, tt / slow / fast
     - this attempt, tt / slow / fast
     - limit
   * - pump_dc_match (%)
     - 2.01 / 6.07 / 0.38
     - 0.46 / 0.58 / 0.58
     - 1
   * - gain_wide (mV/ps)
     - 1.048 / 0.906 / 1.069
     - 1.061 / 0.910 / 1.075
     - 0.9 to 1.3
   * - residual_wide (ps)
     - 7.17 / 23.0 / 16.8
     - 6.78 / 27.8 / 16.8
     - 3
   * - gain_fine (mV/ps)
     - 3.87 / 3.26 / 3.83
     - 3.90 / 3.13 / not run
     - 3.6 to 5.2
   * - residual_fine (ps)
     - 2.77 / 3.92 / 5.37
     - 2.88 / 5.05 / not run
     - 1
   * - pump_updn_match (%)
     - 3.29 / 5.80 / 2.05
     - 1.97 / 0.53 / 1.98
     - 1
   * - pump_swing (%)
     - 5.97 / 7.32 / 5.27
     - 6.12 / 7.68 / 5.32
     - 1

The extracted pump's pump_dc_match (``signoff run signoff/pump.toml``) is
given under "Layout".

The other rows of the pump bench, worse of the two ranges, third attempt
against this attempt. The third attempt's tt and slow figures come from runs
of this attempt's bench decks with its netlist, which reproduce the CI run's
match and swing, and its fast figures from the CI run of 4a65dc0:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
     - limit
   * - pump_zero_charge (ps)
     - 10.3 / 14.6
     - 19.5 / 26.6
     - 4.12 / 2.93
     - 2
   * - pump_supply_charge (ps/V)
     - 7.2 / 20.0
     - 42.2 / 30.3
     - 7.39 / 10.8
     - 20
   * - pump_ontime_diff (ps)
     - 20.4 / 23.2
     - 25.8 / 26.7
     - 14.0 / 15.3
     - 2
   * - pump_up_ripple (%)
     - 2.37 / 2.42
     - 3.18 / 4.05
     - 2.18 / 2.24
     - 0.6
   * - pump_memory (%)
     - 0.136 / 0.196
     - 0.205 / 0.500
     - 0.619 / 0.499
     - 0.2
   * - pump_kick (mV)
     - 47.1 / 47.6
     - 32.2 / 33.4
     - 65.3 / 65.5
     - 2

At the slow corner, with this attempt, the diode and leg 1 read source vds
0.090 and 0.092 V, switch vds 0.087 and 0.089 V, cascode vsg 1.023 and
1.020 V and cascode vds 0.646 V both, and a leg finger carries 2.3% more
than a diode finger (DC operating point as above).

Wide range, residual against the line through ±160 ps, in ps:

.. list-table::
   :header-rows: 1

   * - Run
     - -200
     - -100
     - -20
     - 0
     - +20
     - +100
     - +200
   * - tt, this attempt
     - +0.5
     - -2.6
     - -1.8
     - -1.1
     - +2.3
     - +5.4
     - -6.8
   * - slow, third attempt
     - -23.0
     - -2.0
     - -2.1
     - -4.6
     - +0.4
     - +4.1
     - -7.0
   * - slow, this attempt
     - -27.8
     - -4.6
     - -6.1
     - -9.0
     - +3.9
     - +4.1
     - -6.4

The third attempt's slow row is a run of the ``transfer`` deck that this
attempt's run wrote, with the third attempt's pump netlist in its
cells.spice and ngspice in the same mode. It reproduces the CI run's 0.906
mV/ps and 23.0 ps.

- The DC match is met at every corner on the schematic. The pump bench's
  match, which reads the current after 5 ns of pulsing, is met at slow and
  missed at tt in the fine range (1.97%, wide 0.78%).
- At the typical corner the wide range kept the third attempt's gain and its
  residual fell from 7.17 to 6.78 ps.
- At the slow corner the wide residual rose from 23.0 to 27.8 ps and the
  fine gain fell from 3.26 to 3.13 mV/ps. Both residuals are set by the
  -200 ps sample and the step at zero skew, which were there before.
- The pump bench's zero-skew charge, supply sensitivity and on-time
  difference rose at the typical corner (10.3 to 14.6 ps, 7.2 to 20.0 ps/V,
  20.4 to 23.2 ps). The up pulse's effective on-time is 15 to 25 ps longer
  than the down pulse's, and the third attempt's low up current offset part
  of that. This reading is not traced further.
- At the fast corner the wide range is unchanged (1.075 mV/ps, 16.8 ps),
  with the third attempt's sag of 10 to 17 ps between -120 and 0 ps.
- Not run on this attempt: the fine ``transfer`` at the fast corner,
  ``top``, ``offset``, ``power``, ``ripple``, ``powerup`` and
  ``stability``. XPDLVL carries the diode's own current and adds none. The
  legs' DC up current rose by 2.6% (tt) and 7.2% (slow), the down current by
  1.0% and 1.4%.

Why the slow corner moved the wrong way
---------------------------------------

The slopes of the slow ``transfer`` runs on each side of zero skew (0 to
±160 ps) show what the pulsed currents do:

.. list-table::
   :header-rows: 1

   * - Run
     - negative side (mV/ps)
     - positive side (mV/ps)
     - positive over negative
   * - wide, third attempt
     - 0.880
     - 0.932
     - +5.9%
   * - wide, this attempt
     - 0.859
     - 0.961
     - +12.0%
   * - fine, this attempt
     - 2.74
     - 3.53
     - +28.9%

From DC alone the positive side should be about 1% below the negative one
with matched currents (the up current falls faster over the swing), and 7%
below it with the third attempt's -6%. In both versions the pulsed up
current at the slow corner runs about 13% above the pulsed down current
beyond the DC match, and in the fine range, with four legs kicking the bias
lines, about 30%. The third attempt's low up current hid half of that. We
read this as the same triode gain acting on the bias lines' kicks (the pump
bench reads 33 mV of kick in the fine range at slow): a kick of ibpc moves
the sources' vds as directly as the cascode's vsg did in DC. This is not
traced further. The pump bench at the slow corner agrees: the zero-skew
charge rose from 19.5 to 26.6 ps and the up ripple from 3.1 to 4.1%, while
the supply sensitivity fell from 32 to 12 ps/V (wide range, runs of the
bench's deck with each netlist).

ibp now sits at 0.23 V at the slow corner, where it was 0.32 V. The bias
block's sink is a self-cascode that stays saturated down to about 0.3 V, so
it now works below its range there: the P diode carries 77.8 uA where it
carried 78.9 uA. The first cut saw the up ripple rise when that sink sat at
its compliance edge, and the slow corner's ripple rose here too. Changing
the sink is outside the pump.

The remedy is headroom for the PMOS sources at the slow corner (vds above
vdsat, which needs wider sources and cascodes in the legs), or smaller kicks
on ibpc. XPDLVL makes the DC match independent of XPDCASB, so XPDCASB can
now be lengthened for headroom without losing the match at the typical and
slow corners (L = 1.4 with this drop: +0.17, +0.36 and +1.67%), but the fast
corner then needs the drop re-sized. XPDCASB at L = 1.1 with a drop of three
6 um fingers gave -0.45, +0.18 and +0.90%, with ibp at 0.29 V at the slow
corner, and was not carried further.

Layout
------

XPDLVL is drawn as one generator device of three fingers left of the P
diode's switch row, in the diode column. Its gate pads sit level with the
switch's vss pads and share their strap to the vss rail. Its drain strips
take via2 onto the ibp line where they cross it, the P cascode's drain
reaches its sources on metal2, and its ring ties to the upper vddd rail on
metal1. Its well is merged with the diode stack's. The cell keeps its size.
The planted fault that removed the ibp via now removes these two via2
cuts.

``make layout`` and then ``signoff run signoff/pump.toml`` at de0e885 (later
commits change a comment and this note) gave:

- DRC clean and LVS matched (133 devices and 12 ports), and the planted
  fault was caught by LVS.
- pump_dc_match on the extracted pump 0.44, 0.37 and 0.51% at tt, slow and
  fast, against 1.98, 5.83 and 0.32% for the third attempt.
- The verdict was FAIL for one item only: the pending row
  pump:spec:pump_dc_match has nothing failing under it now and has to be
  removed from signoff/pending, which this attempt does not edit.

doc/pump_layout.png and the note "Pump layout" still show the third
attempt's diode column.
