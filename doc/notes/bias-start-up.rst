Bias start-up
=============

The pump's four bias lines are diode voltages held by large bypass
capacitors. The bias block feeds each diode from the iref pin's 20 uA:

.. list-table::
   :header-rows: 1

   * - Line
     - Feed
     - Bypass capacitor
     - Level at tt (V)
     - Level at slow (V)
   * - ibp
     - 80 uA sink on sink_gate
     - 4 pF to vddd
     - 0.571
     - 0.320
   * - ibpc
     - 20 uA sink on sink_gate
     - 3 pF to vddd
     - 0.691
     - 0.481
   * - ibn
     - 40 uA source on iref
     - 4 pF to vss
     - 0.924
     - 1.001
   * - ibnc
     - 20 uA source on iref
     - 1.6 pF to vss
     - 1.188
     - 1.180

The P lines start at vddd and the N lines at zero, so each line first slews
by about a volt at its feed current, then settles with C/gm of its diode. The
decks start their clocks at 400 ns for this reason.

What sets the time
------------------

We split the settling with scratch copies of the whole circuit (schematic
bias and pump, extracted pfd and sampler, clocks stopped, supplies and iref
ramped in 5 ns as in the benches), run by ``ngspice -b``. They take the
kit's corner files that the project's corners name (tt, 27 C, 1.8 V; ss with
high resistance and capacitance, -20 C, 1.7 V; ff with low, 100 C, 1.9 V). The table gives
the time after which each line stays within 1 mV of its level at 1.5 us, and
in brackets its error at 100 ns in mV, at tt. A held node was driven by a
voltage source ramped to its final level with the supplies.

.. list-table::
   :header-rows: 1

   * - Run
     - ibp
     - ibpc
     - ibn
     - ibnc
     - sink_gate
     - iref
   * - as designed
     - 387 ns (+393)
     - 318 ns (+839)
     - 282 ns (-76)
     - 260 ns (-199)
     - 169 ns (-41)
     - 81 ns (+1)
   * - iref held by an ideal source
     - 360 ns (-77)
     - 288 ns (+336)
     - 254 ns (-7)
     - 230 ns (-83)
     - 140 ns (-9)
     - held
   * - iref and sink_gate held
     - 301 ns (-165)
     - 248 ns (+55)
     - 258 ns (-7)
     - 235 ns (-84)
     - held
     - held

The same copy at the slow corner settles ibp at 473 ns, ibpc at 364 ns, ibn
at 313 ns, ibnc at 239 ns and sink_gate at 307 ns, so 400 ns is not enough
there either.

- Even with ideal feeds every line takes 235 to 301 ns. The slew alone is
  about 180 ns for ibpc (3.4 pF with the cascode gates, 20 uA), 110 ns for
  ibnc, 90 ns for ibn and 60 ns for ibp.
- ibp and ibn cannot settle before their cascode lines do. While ibpc is
  still high the PMOS diode conducts nothing, so the 80 uA sink pulls ibp
  165 mV below its level (at 80 ns, with ideal feeds).
- Near its level every line settles with a time constant of 27 to 36 ns (ibpc
  36 ns, which matches 3.5 pF over a gm of about 0.1 mS). An aid that lets go 3 mV
  short therefore still needs about 35 ns to come within 1 mV, and one that
  lets go 20 mV short needs about 100 ns.
- iref comes down from near vdda. The mirror gates couple it up with the
  ramp, and it is at +625 mV at 20 ns with the first aid's mirrors added
  (+415 mV without). Every current copied from iref is short until about
  50 ns, so no aid fed from iref can act earlier.
- sink_gate takes 20 uA into about 3 pF of mirror gates (our estimate from
  the gate areas), so it needs about 120 ns to rise.

Start-up aid attempts
---------------------

Each aid below was placed in a scratch copy of the bias block and run in the
same scratch decks. One aid per node (sink_gate, ibpc, ibp, ibnc, ibn)
compares a replica of the node's diode, with its gate on the node, against a
copy of the node's feed. The shortfall is mirrored by a gain into a helper
that pulls the node towards its level. A timer (a current copy charging or
discharging a MIM capacitor) ends the window, cuts every reference and
replica branch and clamps the helpers off, so nothing draws current
afterwards. In the slow-corner run of attempt 4 the vdda and vddd currents at
300 ns matched those of the block without the aid to 0.01 uA.

.. list-table:: Time within 1 mV of the level, and error at 100 ns in mV (300 ns runs)
   :header-rows: 1

   * - Attempt, corner
     - ibp
     - ibpc
     - ibn
     - ibnc
     - sink_gate
   * - 1, tt: half-size replicas, gain 20 to 40, window to 105 ns
     - 371 ns (-290)
     - 330 ns (-390)
     - 205 ns (+58)
     - 166 ns (+84)
     - 153 ns (+111)
   * - 2, tt: helper mirror four times faster, gain 8 to 16
     - not by 300 ns (-34)
     - 293 ns (-24)
     - 220 ns (-5)
     - 209 ns (+48)
     - 202 ns (+15)
   * - 4, tt: as 2, window to 85 ns
     - not by 300 ns (+50)
     - 278 ns (+20)
     - 186 ns (-22)
     - 198 ns (-6)
     - 180 ns (-32)
   * - 4, slow
     - 228 ns (+15)
     - 270 ns (+2)
     - not by 300 ns (-44)
     - 171 ns (+13)
     - 174 ns (-24)
   * - 9, tt: full-size sink replica behind a switch, references fed
       from isolated gate nodes
     - 207 ns (-17)
     - 126 ns (+23)
     - 225 ns (-90)
     - 209 ns (-223)
     - 132 ns (0)
   * - 13, tt: stacked sense diodes, fast ibpc aid
     - 240 ns (-30)
     - 170 ns (+17)
     - 228 ns (+59)
     - 191 ns (0)
     - 131 ns (+2)
   * - 14, slow: as 13, cascode proxies for the ibp and ibn replicas
     - not by 300 ns (-169)
     - not by 300 ns (+60)
     - not by 300 ns (-141)
     - 255 ns (-201)
     - 289 ns (+5)

What each step found:

- Attempt 1 overshot by up to 0.5 V. The helper's gate node is charged by
  the 10 uA of the mirror, which we estimate turns the helper off in about
  12 ns. Mirroring through four times the current (attempt 2) removed the
  overshoot.
- When the window closed in attempts 2 and 4, the reference copies' drains
  rose to vdda and kicked iref by +46 to +57 mV, which upset every line again
  by 10 to 60 mV. Quarter-size copies (attempt 3) cut the kick to +30 mV.
  Feeding the copies from a gate node that a switch parts from iref before
  the copies are turned off (attempt 5 on) removed it.
- With the window held open, attempt 7 settled sink_gate 31 mV high and the
  lines that take their references from it 20 to 100 mV off. Its quarter-size
  replica carried 5.45 uA where the sink diode carried 24 uA, 9% short of a
  quarter. A full-size replica (attempt 8) held sink_gate within 2 mV, but its
  channel charge kicked sink_gate by -25 mV at release. Parting its gate from
  sink_gate by a switch before release (attempt 9) cut the kick to 1.1 mV.
- The replicas' drains sit at the sense node. With one diode there the sense
  node was at 0.90 V, which left the ibp replica's cascode 0.3 V and held ibp
  19 mV low. Two stacked diodes put the P sense nodes at 0.57 and 0.71 V,
  close to the lines, and with the window held open every node then came to
  within 1.3 mV of its level (attempt 10). Stacked diodes pass too little
  current while a line is far off, so ibpc slewed slowly.
- A main line's replica carries its cascode, so while the cascode line is
  still far off the aid pulls the main line past its level, as the feed does
  on its own. The aid cannot pull it back, and the line returns with its own
  time constant. This is what leaves ibp and ibn 17 to 180 mV off at 100 ns
  in attempts 9 to 14. Proxies of the cascode lines for the replicas
  (attempt 14) did not help, because the feed still overpulls the line.

None of the attempts brought every line within 1 mV by 100 ns at any corner,
so the bias block is unchanged. The aid that came closest needs about 70
devices. The parts that worked (isolated reference gates, a full-size sink
replica parted by a switch, stacked sense diodes) are worth keeping in a next
attempt. The remaining problem is the order: the cascode lines must be at
their levels before the main lines' feeds and aids can stop, and iref, from
which every reference comes, only arrives at about 50 ns.

The bypass capacitors are in the pump and were not changed there. They set
both the slew and the 27 to 36 ns time constants above. In a scratch copy
of the pump with each of them at a quarter of its value (1, 0.75, 1 and
0.4 pF), the lines of the unchanged bias block came within 1 mV at 131 ns
(ibn) to 188 ns (ibp) at tt, and ibpc was still 306 mV off at 100 ns,
because sink_gate was still 43 mV low then. They also hold the pump's kick
row, which that copy did not run. Doubling the sink diode and its feed (a
scratch copy of the bias block) brought sink_gate within 1 mV at 134 ns
instead of 169 ns, but the lines only from 368 ns instead of 387 ns, so it
was not kept.

The same scratch runs show that 400 ns is short at the slow corner. There
ibp is still 5.6 mV low at 400 ns, when the decks' clocks start, against
0.7 mV at tt and 0.2 mV at fast.

Power-up row
------------

The power-up deck now runs at truncation tolerance 1, because it judges the
held output to 0.5 mV. The bias block is unchanged, so these are the figures
of the design as it stands (``signoff sim signoff/ankjit.toml powerup
--corner CORNER``, schematic pump, bias and buffer, extracted pfd and
sampler):

.. list-table::
   :header-rows: 1

   * - Corner
     - Cycles to valid
     - Last samples (V)
   * - tt
     - 158
     - 0.96678, 0.96629, 0.96620, 0.96658, 0.96657, 0.96674, 0.96674
   * - slow
     - 119
     - 0.95389, 0.95361, 0.95353, 0.95356, 0.95356, 0.95356, 0.95356
   * - fast
     - 93
     - 0.97058, 0.97074, 0.97074, 0.97057, 0.97057, 0.97048, 0.97049

The last samples are those of cycles 119 to 197, every 13 cycles. At tt they
wander by up to 0.58 mV in pairs of equal values, long after the bias lines
have settled, and by 0.26 mV at fast. The wander is numerical. A copy of the
tt deck that signoff wrote, with ``chgtol=1e-16`` added to trtol 1 and run by
``ngspice -b``, held these samples within 0.044 mV of each other (0.967105
to 0.967149 V), 0.4 mV above the trtol 1 run. By the row's rule that is 106
cycles instead of 158. It took 37.8 minutes of CPU against 13.9. With
``chgtol=1e-15`` the same samples stayed within 0.09 mV (0.967132 to
0.967222 V), again 106 cycles, in 27.3 minutes. The committed deck keeps
trtol 1 alone, because the added time falls on CI, so its tt figure carries
this error.

Clocks from 120 ns
------------------

``top`` with START = 120 ns (a scratch copy of the deck, generated with that
value) against the committed deck with 400 ns, held values in V
(``signoff sim signoff/ankjit.toml top --corner CORNER``, schematic pump,
bias and buffer):

.. list-table::
   :header-rows: 1

   * - Corner, start
     - wide +150 ps
     - wide -150 ps
     - fine -40 ps
     - fine +40 ps
     - Span error
   * - tt, 400 ns
     - 1.00780
     - 0.69722
     - 0.69117
     - 1.00385
     - 11.2%
   * - tt, 120 ns
     - 0.99326
     - 0.72286
     - 0.73985
     - 1.01648
     - 21.4%
   * - slow, 400 ns
     - 0.97857
     - 0.70811
     - 0.66072
     - 0.92056
     - 26.2%
   * - slow, 120 ns
     - 0.90287
     - 0.71280
     - 0.71314
     - 0.94899
     - 42.4%
   * - fast, 400 ns
     - 1.01807
     - 0.70051
     - 0.69580
     - 1.00550
     - 12.0%
   * - fast, 120 ns
     - 1.03397
     - 0.71934
     - 0.71986
     - 1.01107
     - 17.3%

The held values move by 4.7 to 75.7 mV with the earlier start, against the
0.2 mV allowed, so START stays at 400 ns. Note that the function row already
fails at the slow corner with the 400 ns start, where ibp is still 5.6 mV
low when the clocks start. A copy of the deck with START = 600 ns moved the
slow-corner held values by -0.45 to -1.41 mV against 400 ns (0.97763,
0.70766, 0.65931 and 0.91998 V) and the span error only from 26.2% to 25.9%.
The late bias is therefore not what fails that row, but 400 ns is not enough
at slow for the 0.2 mV either.
