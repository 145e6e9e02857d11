# Ankjit

Ankjit is an on-chip timing-jitter monitor for a processor die on SKY130 at 1.8 V. Each cycle it turns the skew between a reference clock and a measured clock into a held voltage for a slow host ADC, with a wide range of ±200 ps and a fine range of ±50 ps, so that firmware can build a jitter spectrum in the field. A tri-state PFD drives a reset charge pump on MIM capacitors, a hold switch keeps a chosen sample, and a unity-gain buffer on the quiet analog rail drives the ADC.

```
            vddd (noisy)                                   vdda (quiet)
 ref  --+-> pfd ---up,dn---> pump ---vx---+---> sampler ---vh---> buffer ---> vout (ADC, 2 pF)
 meas --+    |                 ^   ^      |       ^   ^                ^
 hold ------>+---rst,trk---------------------------+   |                |
 fine ------------------------+   |                    vref (0.85 V)    |
 iref ---> bias ------------------+---------------------------------------+
```

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit 42c5712 with an empty HOME, which ended SIGNOFF OPEN for both configurations with exit 0. The sampler is simulated from its extracted layout; the pfd, pump, bias and buffer are schematics with estimated wire loads. Rows that are not met are listed, with their reasons, in `signoff/pending`.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| function_typ (span error) | at most 18% | 15.7% | | | yes |
| function (span error) | at most 18% | 15.7% | 24.5% | 13.1% | no |
| gain_wide | 0.9 to 1.3 mV/ps | 1.025 | 0.909 | 1.035 | yes |
| gain_fine | 3.6 to 5.2 mV/ps | 3.733 | 3.187 | 3.830 | no |
| residual_wide | at most 3 ps | 16.5 | 17.7 | 15.8 | no |
| residual_fine | at most 1 ps | 8.19 | 8.56 | 8.34 | no |
| offset (30 samples, tt) | within 15 ps | 43.2 (mean -6.6, sigma 12.2) | | | no |
| ripple, worst of 6 cases | at most 5 ps p-p | 15.8 | 26.2 | 16.9 | no |
| settle | at most 2 mV | 0.74 | 0.86 | 0.80 | yes |
| droop (100 C) | at most 2 mV | 0.18 | 0.27 | 0.14 | yes |
| power (fine range) | at most 2 mW | 2.200 | | | no |
| stability, 0.6 and 1.1 V | at least 60 deg | 72.9 | 74.6 | 67.8 | yes |
| model_track, spectrum | 2%, 1% | not built | | | no |
| logic_bench, logic_reset, flow_* | 0 | not built | | | no |

Project rows (signoff/ankjit.toml):

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| powerup (cycles to a valid held output) | at most 30 | no figure | no figure | no figure | no |
| pfd_reset_pulse | 100 to 250 ps | 184 | 236 | 153 | yes |
| pfd_width_error | at most 1 ps | 0.44 | 0.51 | 0.56 | yes |
| pfd timing windows, hold and fine latches | cycle timing | in window | in window | in window | yes |
| pfd_zero_width (60 samples, tt) | sigma at most 1 ps | 1.40 | | | no |
| pump_zero_charge | at most 2 ps | 2.84 | 16.6 | 7.30 | no |
| pump_supply_charge | at most 20 ps/V | 11.3 | 67.8 | 28.6 | no |
| pump_ontime_diff | at most 2 ps | 9.71 | 15.3 | 11.9 | no |
| pump_updn_match | at most 1% | 1.46 | 2.01 | 2.97 | no |
| pump_swing | at most 1% | 5.41 | 7.36 | 4.30 | no |
| pump_up_ripple | at most 0.6% | 1.64 | 2.78 | 1.08 | no |
| pump_memory | at most 0.2% | 0.207 | 0.118 | 0.130 | no |
| pump_kick | at most 2 mV | 40.7 | 26.1 | 56.0 | no |
| buffer_offset (60 samples, tt) | sigma at most 3.3 mV | 3.24 | | | yes |
| buffer_power | at most 0.5 mW | 0.497 | | | yes |
| buffer_ugb | at least 40 MHz | 54.1 | 57.4 | 47.1 | yes |
| buffer_slew | at least 20 V/us | 29.9 | 25.6 | 34.6 | yes |
| power_fine_range | at least 0.9 | 1.0 | | | yes |
| sampler ron_reset (signoff/sampler.toml, extracted) | 265, 400, 190 ohm | 157 | 806 | 91 | no (slow) |

The sampler passes DRC in both decks and LVS, with 192 fF of extracted wiring, and both planted faults (ref and meas swapped at the pfd, a missing via on the hold gate) are caught. Stretch rows (500 MHz) are printed and gate nothing: the delay chain leaves no room at 2 ns, so transfer, offset and ripple read nonsense there, while settle (0.50 mV), droop (0.15 mV) and power (1.49 mW) are met at tt.

The pump is now drawn too (design note "Pump layout"). It passes DRC in both decks and LVS, carries 1715 fF of extracted wiring (84 fF on vx), and its planted fault (a missing via between the P bias diode and ibp) is caught. Extracted, it loses the bench's 150 ps pulses in its drive chain, so the rows that depend on them read nothing useful; its own row, pump_updn_match, is missed at every corner. Extracted figures from `signoff run signoff/pump.toml`, schematic ones from `signoff sim signoff/pump.toml pump --corner C --schematic`, both at bff2343:

| Row | Limit | tt schematic | tt extracted | slow schematic | slow extracted | fast schematic | fast extracted |
|---|---|---|---|---|---|---|---|
| pump_zero_charge | at most 2 ps | 2.75 | 0.349 | 16.5 | 0.74 | 7.38 | 133 |
| pump_supply_charge | at most 20 ps/V | 11.3 | 438 | 68.1 | 3.31 | 28.6 | 370 |
| pump_ontime_diff | at most 2 ps | 9.72 | 89.1 | 15.3 | 10.3 | 11.9 | 142 |
| pump_updn_match | at most 1% | 1.38 | 1.68 | 2.08 | 1.59 | 2.91 | 2.96 |
| pump_swing | at most 1% | 5.41 | 5.63 | 7.36 | 7.55 | 4.3 | 4.55 |
| pump_up_ripple | at most 0.6% | 1.64 | 1.73 | 2.78 | 2.86 | 1.08 | 1.17 |
| pump_memory | at most 0.2% | 0.207 | 0.088 | 0.118 | 1.18 | 0.131 | 0.218 |
| pump_kick | at most 2 mV | 40.7 | 3.62 | 26.1 | 0.226 | 56 | 22.4 |
| 150 ps up pulse, wide, on-time |  | 139 | 1.09 | 103 | 1.19 | 164 | 23.5 |

With the drawn pump in the whole circuit, `signoff sim signoff/ankjit.toml top --corner tt` read a span error of 14.05% and gains of 0.994 and 3.782 mV/ps (15.7%, 1.025 and 3.733 in the run above).

The run took 68.5 minutes of wall time and 503.6 CPU-minutes on eight cores. That is far over the 150 CPU-minutes that CI should take, and a two-core machine would not finish within CI's 120 minutes; it is listed in `signoff/pending` as `ci_time`. The decks use gear integration, because the trapezoidal rule rang on the pump's switched nodes (design note "Whole-circuit runs capped at a 10 ps step"), and each clock cycle of a whole-circuit deck costs about 2.8 s of CPU.

## Use

```
make          # whole circuit at the typical corner: held outputs and span error
make check    # builds the decks, runs the unit tests and `signoff run` on every configuration in signoff/
```

The project needs `signoff`, the sign-off command installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints. `.ci/run` installs what it uses and calls `make check`.

`make layout` draws the sampler, the pump and the pfd into `build/layout/` with Magic, and `make layout-plot` renders `doc/sampler_layout.png`, `doc/pump_layout.png` and `doc/pfd_layout.png` from them (`make pfd-plot` renders the pfd alone); `make signoff` draws them first. Other targets: `make decks` regenerates the whole-circuit decks from `benches/make_decks.py`, `make corners` runs every bench at the three corners, `make stretch` runs the 500 MHz rows at the slow and fast corners, `make capture` holds skews beyond the range at every corner (capture range in the datasheet), and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (results in doc/crossings.rst).

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top level ankjit.spice with estimated wire loads |
| benches/ | ngspice decks, their generator and the figure script |
| signoff/ | the locked limits, the project's configuration and the pending list |
| layout/ | Magic scripts that draw the blocks, and the script that renders the layout picture |
| tests/ | unit tests of the figure script, recorded cases and planted faults |
| doc/ | datasheet, design review, crossings record, design failure notes and the layout picture |

Block details, pins and the cycle timing are in the Ankjit datasheet, under Pins and Operation.
