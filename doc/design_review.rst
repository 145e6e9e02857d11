Design review
=============

The plan was reviewed before design work started, and a second set of cases
was raised later against the plan and the specification. Each finding keeps
its identifier. The last column names the row or bench that covers it in
``signoff/ankjit.toml``, and the status says where it stands today.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - 50 mVpp on vddd at +150 ps skew. The up current flows for the skew
       plus the reset pulse, so 2% of current ripple gives 7 to 9 ps, and a
       50 fF switched node resting at vddd adds about 6 ps. The limit is 5 ps.
     - serious
     - Each pump switch sits between its source device and the cascode, and
       the PMOS bias gates are bypassed to vddd. Up-current ripple at most
       0.6% p-p, switched nodes at most 15 fF.
     - ``ripple`` row at every corner, and the ``pump`` bench row
       ``pump_up_ripple`` (up-current ripple for 50 mVpp at 10 and 120 MHz).
   * - DR-2
     - Gain at the slow and fast corners. The MIM spread alone spans 0.96 to
       1.22 mV/ps, and a further 7% of error leaves 0.9 to 1.3 mV/ps.
     - serious
     - Mirror, headroom and switching errors within 5.5%, C_par within 1%,
       I_u re-centred on the C_x that the schematic shows.
     - ``gain_wide``, ``gain_fine`` and ``function`` rows at every corner.
   * - DR-3
     - Offset. The reset switch's channel charge alone gives about 17 ps of
       mean offset, and 2% of up and down mismatch over a 250 ps reset pulse
       gives 5 ps more.
     - serious
     - LVT transmission gate with half-size dummies, up and down currents
       within 1.2% at every corner.
     - ``offset`` row (30 samples), ``transfer.offset_ps`` printed at every
       corner, and the ``pump`` bench row ``pump_updn_match``.
   * - DR-4
     - Sampler switches at ss, 1.7 V, -20 C. A standard transmission gate is
       nearly off at 0.85 V and leaves about 130 mV of the last cycle.
     - serious
     - LVT switches sized at the slow corner over 0.55 to 1.15 V, with
       R_on x C_x at most one eighth of the reset time. The hold switch is an
       LVT transmission gate. The reset switch became an LVT NMOS with a
       half-size dummy, because vref is always on one side of it.
     - ``function`` row at the slow corner, where alternating skews expose
       memory, and the ``sampler`` bench, which prints the on-resistance of
       both switches over the signal range.
   * - DR-5
     - The buffer's input pairs on vh take charge that depends on earlier
       cycles and move the held value by 6 to 13%.
     - serious
     - A native NMOS follower at constant current takes vh, with a matched
       follower in the feedback path.
     - ``residual_*`` and ``function`` rows. ``top`` holds each sample after
       cycles of the other sign, and ``transfer`` holds +160 ps after a run
       at -160 ps.
   * - DR-6
     - The droop budget was a thousand times too tight in one reading and too
       loose in another.
     - minor
     - 100 pA of leakage on vh at 100 C, where 2 mV per us allows 230 pA.
     - ``droop`` row at 100 C at every corner.
   * - DR-7
     - A meas edge that leads ref by more than the capture range falls inside
       rst and reads as positive full scale.
     - minor
     - The capture range is given per corner, and firmware treats either end
       of the scale as over range.
     - ``make capture`` holds leads of 250 to 1100 ps and lags of 250 and
       500 ps at every corner; the datasheet gives the capture range.
   * - DR-8
     - fine raised during a pump pulse gives net charge from unequal legs.
     - minor
     - fine is latched in the pfd on the rising edge of rst.
     - ``top`` raises fine during the up pulse of a +150 ps cycle and holds
       the next cycle, and ``pfd`` prints ``fine_ok``.
   * - DR-9
     - With settle = 10 the ADC strobe comes 35 ns after the hold switch
       opens, not 40 ns.
     - minor
     - settle counts from the core's latching edge, with
       (settle - 1) x tclk - 1.5 ns >= 40 ns.
     - The sequencer's bench, not built yet (pending ``sequencer``).
   * - DR-10
     - pmid and nmid clamped to vref during rst must regain their charge at
       every turn-on from an on-level that follows vddd. With about 30 fF on
       pmid, 50 mVpp on vddd gives about 2 ps p-p at every skew.
     - serious
     - Every cycle starts pmid and nmid from levels that depend neither on
       the last sample nor on vddd ripple.
     - ``pump`` bench rows ``pump_memory`` (memory of the previous cycle) and
       ``pump_supply_charge`` (zero-skew charge per volt of vddd), and the
       ``ripple`` row at every corner.
   * - DR-11
     - Gain at the fast corner. A gain centred at 1.1 mV/ps with 8% of other
       error reaches 1.32 and 5.27 mV/ps.
     - serious
     - Centre at 1.08 and 4.32 mV/ps, other errors within 6%.
     - ``gain_wide``, ``gain_fine`` and ``function`` rows at every corner.
   * - DR-12
     - The buffer's offset from its own areas is 3.8 mV sigma, and 2.5 mV
       would need 2.35 times the area, which the followers cannot slew.
     - serious
     - Buffer budget 3.3 mV sigma, mean within 4 ps and pfd within 1 ps, so
       4 + 3 x 3.3 = 14 ps. Areas, currents, slew and power in one table in
       the buffer's file.
     - ``offset`` row (30 samples), ``buffer_offset`` row (60 samples),
       ``stability`` and ``power`` rows.
   * - DR-13
     - CI time. The revised bench table sums to about 320 CPU-minutes, 40 to
       54 minutes on eight cores before extraction, the model and the flow.
     - serious
     - Droop has its own deck, the hold deck ends 100 ns after its sample,
       the stretch offset row runs ten samples, and the bias settles within
       100 ns so that decks start their clocks at about 120 ns.
     - CI's wall and CPU time of the last run, in the README, and the
       ``powerup`` row at every corner.
   * - DR-14
     - up and dn are both active high, so one more inverter on one side
       makes the drive chains unequal, and its rise and fall mismatch at ss
       and cold falls into the 2 ps on-time budget.
     - minor
     - The pfd provides dnb at the same depth as dn, and both sides take the
       same number of stages.
     - ``pump`` bench row ``pump_ontime_diff`` (on-times of the up and down
       switches at 1.7 and 1.9 V) at every corner.
   * - SR-1
     - Two co-prime sample intervals (16 and 25 cycles at 250 MHz) map a
       9.375 MHz and a 40.625 MHz tone to the same two frequencies, so one
       injected tone can pass while firmware names the wrong resonance.
     - serious
     - Three pairwise co-prime intervals, and the spectrum test injects the
       ambiguous pair 9.375 and 40.625 MHz.
     - Rule kept in the pending entry of the model, which is not built yet.
   * - SR-2
     - Nothing says when hold is released. With settle = 12 and interval = 14
       the hold capacitor is reset about 6 ns after adc_start, while an ADC
       that acquires at its strobe needs the sample to stay.
     - serious
     - hold stays asserted until one cycle before the next sample, and
       interval is at least settle plus the ADC's acquisition cycles plus 2.
       The core keeps the sample until 2.2 ns after the first ref edge that
       samples hold low.
     - Rule kept in the pending entry of the sequencer, which is not built
       yet. The core's side is in the datasheet.
   * - SR-3
     - The power row carries no fine parameter, so a shared default of
       fine = 0 would measure the wide range and miss about 0.35 mW.
     - serious
     - The power deck ties fine high and drives zero skew itself, as a stated
       exception to the rule that conditions reach decks only as parameters.
     - Row ``power_fine_range`` (``power.fine_latched`` at least 0.9).
   * - LR-1
     - Later cycles' skew moved a kept sample by up to 5.2 mV through 3.5 fF
       from vx to vh.
     - serious
     - vx is reset once the hold switch opens.
     - ``kept_shift`` row at every corner.
   * - LR-2
     - The datasheet claimed clean cycles after a reset, a missing edge and
       an over-range skew, and a fourfold gain; the pending list blamed the
       drive chain.
     - minor
     - Claims narrowed; reasons name the previous cycle's share.
     - Datasheet.
   * - LR-3
     - At ff, 1.7 V and 100 C the span error read 19.7% against 18%: idle
       legs' P cascodes conduct at the top of vx's range.
     - serious
     - Open; three attempts in its design note.
     - Row ``function_fast_low``.
   * - LR-4
     - At ff, 1.7 V and 100 C the wide gain read 0.872 mV/ps against 0.9,
       from the same cause as LR-3.
     - serious
     - Open; the attempts of LR-3.
     - Row ``gain_wide_fast_low``.

Status after the second-cut pump
--------------------------------

From ``.ci/run`` on a clean clone of 42c5712 (schematic, sampler extracted),
and ``make crossings`` and ``make capture`` on the same design.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Id
     - Status
   * - DR-1
     - Open. Up-current ripple 1.1 to 2.8% against 0.6%, ripple row 4.0 to
       26.2 ps against 5 ps.
   * - DR-2, DR-11
     - Wide gain met at every corner (0.909 to 1.035 mV/ps). Fine gain open
       at slow (3.19 mV/ps), because the fine range gives about 3.7 times the
       wide gain rather than 4.
   * - DR-3
     - Open. Offset 43.2 ps (mean -6.6, sigma 12.2), up and down currents
       1.5 to 3.0% apart in the pump bench.
   * - DR-4
     - Open at slow: the reset switch reads 806 ohm over the full swing,
       against 400.
   * - DR-5
     - The followers stay, with the complementary pair behind them. The
       residual rows are open for the pump's reasons.
   * - DR-6
     - Met: droop 0.10 to 0.27 mV at 100 C.
   * - DR-7
     - Run: capture range in the datasheet.
   * - DR-8
     - Met: ``pfd_fine_latch`` at every corner.
   * - DR-9, SR-1, SR-2
     - Not built (sequencer and model).
   * - DR-10
     - Memory of the previous cycle met at slow and fast and 0.207% at tt
       against 0.2%, from 6 to 7% in the first cut. Zero-skew charge per
       volt of vddd open at slow (67.8 ps/V) and fast (28.6).
   * - DR-12
     - Met: buffer offset sigma 3.24 mV over 60 samples, stability 67.8 deg
       or more, buffer power 0.497 mW.
   * - DR-13
     - Open. The whole CI run took 503.6 CPU-minutes, and the bias lines
       still need about 0.4 us, so the decks start their clocks at 400 ns.
   * - DR-14
     - Open. The stages are equal in number, but the on-times differ by 9.7
       to 15.3 ps against 2 ps.
   * - SR-3
     - Met: ``power_fine_range`` reads 1.0.

Status after the third attempt and the drawn blocks
---------------------------------------------------

From ``.ci/run`` on a clean clone of 4a65dc0 (pfd and sampler extracted,
pump schematic, decks that read the pump's charge at a truncation tolerance
of 2). The pfd, pump and sampler are drawn and pass DRC and LVS in their own
configurations.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Id
     - Status
   * - DR-1
     - Open. Up-current ripple 2.2 to 3.2% against 0.6%, ripple row 2.3 to
       18.9 ps against 5 ps (6 of 18 cases met).
   * - DR-2, DR-11
     - Wide gain met at every corner (0.906 to 1.069 mV/ps). Fine gain open
       at slow (3.26 mV/ps).
   * - DR-3
     - Open. Offset 24.0 ps (mean +0.50, sigma 7.82). The bias diodes are
       four and two fingers now, but the PMOS cascode diode at L = 1 moved
       the DC match of up and down to 2.0% at tt and 6.1% at slow.
   * - DR-4
     - Open at slow (sampler configuration, reset switch over the full
       swing).
   * - DR-6
     - Met: droop 0.11 to 0.18 mV at 100 C.
   * - DR-10
     - Memory met at tt (0.136%), open at slow (0.205%) and fast (0.619%).
       Zero-skew charge per volt of vddd met at tt and fast, 42.2 ps/V at
       slow.
   * - DR-12
     - Met: buffer offset sigma 3.24 mV over 60 samples, stability 67.8 deg
       or more.
   * - DR-13
     - Open. The decks now need a tighter truncation tolerance, which costs
       CPU; see the README for the run's time.
   * - DR-14
     - Open. The on-times differ by 14 to 26 ps against 2 ps with the pfd's
       stronger drivers.

Status after the fourth attempt and the drawn pump
--------------------------------------------------

From ``.ci/run`` on a clean clone of f3bceaf. The pfd, the pump and the
sampler are now all extracted in the whole circuit, the pump through a
netlist with each device's parallel fingers merged (``make pump-merged``).
The drawn pump shortens or loses 150 ps pulses at 1.7 V in its leg drive
chain, so the pump bench gives no figure at tt and slow, and both gains fall
at slow.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Id
     - Status
   * - DR-1
     - Open. Ripple row 2.99 to 27.2 ps against 5 ps (4 of 18 cases met),
       up-current ripple 2.32% at fast.
   * - DR-2, DR-11
     - Open at slow: wide gain 0.976, 0.847 and 1.004 mV/ps, fine gain
       3.86, 2.87 and 4.14 mV/ps (tt, slow, fast).
   * - DR-3
     - Open. Offset -28.1 to +23.4 ps (mean -2.33, sigma 8.59) against 15 ps. The DC match of up and down is met on the
       drawn pump (signoff/pump.toml: 0.44, 0.37 and 0.51% at tt, slow and fast).
   * - DR-4
     - Open at slow (sampler configuration, reset switch over the full
       swing).
   * - DR-6
     - Met: droop 0.10 to 0.23 mV at 100 C.
   * - DR-10
     - Open. Memory 0.178% at fast, zero-skew charge per volt of vddd
       54.0 ps/V at fast; no figure at tt and slow, where a pulse is lost.
   * - DR-12
     - Met: buffer offset sigma 3.24 mV over 60 samples, stability
       67.8 deg or more.
   * - DR-13
     - Open. The whole CI run took 549.0 CPU-minutes and 90.3 minutes on eight cores (README). The bias lines need 348 to 473 ns, and fourteen
       start-up aids did not bring them within 1 mV by 100 ns (design note
       "Bias start-up"), so the decks still start their clocks at 400 ns.
       The transfer, offset and ripple decks hold shorter windows now
       (design note "Hold windows of the sampled decks").
   * - DR-14
     - Open. The on-times differ by 22.4 ps at fast against 2 ps.
