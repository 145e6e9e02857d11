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

Every figure below comes from one run, `.ci/run` on a clean clone of commit 459049e with an empty HOME, which ended SIGNOFF OPEN for the whole circuit and the sampler and SIGNOFF PASS for the pfd and the pump, with exit 0. The pfd, the pump and the sampler are simulated from their extracted layouts, the pump through a netlist of Magic's extraction with each device's parallel fingers merged into one multiplied instance (`make pump-merged`); the bias block and the buffer are schematics, and the routes between blocks carry estimated loads. Decks that read the pump's charge run at a truncation tolerance of 2 (the power-up deck at 1), because ngspice's default put up to 20 mV of error on a pump pulse (design note "Pump charge wrong by up to 20 mV at ngspice's default tolerance"). Rows that are not met are listed, with their reasons, in `signoff/pending`.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| function_typ (span error) | at most 18% | 11.1% | | | yes |
| function (span error) | at most 18% | 11.1% | 31.8% | 6.75% | no |
| gain_wide | 0.9 to 1.3 mV/ps | 0.986 | 0.892 | 1.016 | no |
| gain_fine | 3.6 to 5.2 mV/ps | 3.959 | 3.027 | 4.231 | no |
| residual_wide | at most 3 ps | 7.70 | 10.1 | 15.7 | no |
| residual_fine | at most 1 ps | 5.14 | 5.89 | 8.65 | no |
| offset (30 samples, tt) | within 15 ps | -26.4 to +21.4 (mean -2.53, sigma 7.97) | | | no |
| ripple, worst of 6 cases | at most 5 ps p-p | 14.9 | 22.7 | 14.2 | no (4 of 18 cases met) |
| settle | at most 2 mV | 0.03 | 0.14 | 0.08 | yes |
| droop (100 C) | at most 2 mV | 0.16 | 0.17 | 0.17 | yes |
| power (fine range) | at most 2 mW | 3.470 | | | no |
| stability, 0.6 and 1.1 V | at least 60 deg | 72.9 | 74.6 | 67.8 | yes |
| model_track, spectrum | 2%, 1% | not built | | | no |
| logic_bench, logic_reset, flow_* | 0 | not built | | | no |

Project rows (signoff/ankjit.toml, and one row for each drawn block in its own configuration):

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| kept_shift (100 C, later cycles moving to the other end of the range) | at most 2 mV | 0.41 | 0.64 | 0.36 | yes |
| function_fast_low (span error, fast corner at 1.7 V) | at most 18% | | | 19.7% | no |
| gain_wide_fast_low (fast corner at 1.7 V) | 0.9 to 1.3 mV/ps | | | 0.872 | no |
| powerup (cycles to a valid held output) | at most 30 | 132 | 132 | 106 | no |
| pfd_reset_pulse (extracted pfd) | 100 to 250 ps | 192 | 244 | 166 | yes |
| pfd_width_error (extracted pfd) | at most 1 ps | 0.60 | 0.93 | 0.88 | yes |
| pfd timing windows, hold and fine latches (extracted pfd) | cycle timing | in window | in window | in window | yes |
| pfd_zero_width (60 samples, tt, extracted pfd) | sigma at most 1 ps | 1.47 | | | no |
| pump_zero_charge | at most 2 ps | no figure | no figure | 5.35 | no |
| pump_supply_charge | at most 20 ps/V | no figure | no figure | 54.0 | no |
| pump_ontime_diff | at most 2 ps | no figure | no figure | 22.4 | no |
| pump_updn_match | at most 1% | no figure | no figure | 2.24 | no |
| pump_swing | at most 1% | no figure | no figure | 5.72 | no |
| pump_up_ripple | at most 0.6% | no figure | no figure | 2.32 | no |
| pump_memory | at most 0.2% | no figure | no figure | 0.178 | no |
| pump_kick | at most 2 mV | no figure | no figure | 62.8 | no |
| buffer_offset (60 samples, tt) | sigma at most 3.3 mV | 3.24 | | | yes |
| buffer_power | at most 0.5 mW | 0.497 | | | yes |
| buffer_ugb | at least 40 MHz | 54.1 | 57.4 | 47.1 | yes |
| buffer_slew | at least 20 V/us | 29.9 | 25.6 | 34.6 | yes |
| power_fine_range | at least 0.9 | 1.0 | | | yes |
| pfd_width_error (signoff/pfd.toml, extracted) | at most 1 ps | 0.60 | 0.93 | 0.88 | yes |
| pump_dc_match (signoff/pump.toml, extracted) | at most 1% | 0.44 | 0.37 | 0.51 | yes |
| sampler ron_reset (signoff/sampler.toml, extracted) | 265, 400, 190 ohm | 157 | 806 | 91 | no (slow) |

The pump bench gives no figure at tt and slow: the drawn pump loses one of its 150 ps up pulses at 1.7 V (in the fine range at tt, in the wide range at slow), and its figure script refuses a run in which a pulse was on for under half its width, because the zero-skew, memory and kick cases then read as met with no pulse to measure (design note "Pump layout").

Each drawn block passes DRC in both decks and LVS in its own configuration, and the planted faults are caught: ref and meas swapped at the pfd (whole circuit), a missing via on the sampler's hold gate, missing vias between the pump's P bias diode and ibp, and a pfd master's clocked pull-down wired to the wrong net. Stretch rows (500 MHz) are printed and gate nothing: the pfd's reset leaves no room for a pulse at 2 ns, so transfer, offset and ripple read nonsense there, and those runs keep ngspice's default tolerance; settle (0.10 mV), droop (0.15 mV) and power (2.40 mW) are at tt.

The run took 36.8 minutes of wall time and 231.5 CPU-minutes (user and system time) on eight cores, against the 150 CPU-minutes that CI should take; it is listed in `signoff/pending` as `ci_time`. On a two-core machine it would take roughly 116 minutes, an estimate from the CPU time alone, close to CI's 120. The run of 7eac1ef, with the same circuit, took 179.3 CPU-minutes and 31.2 minutes; the two rows added since at ff, 1.7 V and 100 C (design note "Pump headroom at the low supply, fast and hot") run one `top` and one `transfer` deck, 73 and 231 s of wall time on one thread each, and the rest of the rise was not traced. The run of f3bceaf took 549.0 CPU-minutes; the drop to 7eac1ef came with the sampler's reset from the hold switch's opening (design note "Held output following the later cycles") and was not traced either.

## Use

```
make          # whole circuit at the typical corner: held outputs and span error
make check    # builds the decks, runs the unit tests and `signoff run` on every configuration in signoff/
```

The project needs `signoff`, the sign-off command installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints. `.ci/run` installs what it uses and calls `make check`.

`make layout` draws the sampler, the pump and the pfd into `build/layout/` with Magic, and `make layout-plot` renders `doc/sampler_layout.png`, `doc/pump_layout.png` and `doc/pfd_layout.png` from them (`make pfd-plot` renders the pfd alone). `make pump-merged` extracts the drawn pump with `signoff extract` and writes the netlist that the whole-circuit runs use, `build/merged/pump.spice`, with each device's parallel fingers merged by `layout/merge.py` into one multiplied instance; `make`, `make signoff` and the other simulation targets run it first. Other targets: `make decks` regenerates the whole-circuit decks from `benches/make_decks.py`, `make corners` runs every bench at the three corners, `make stretch` runs the 500 MHz rows at the slow and fast corners, `make capture` holds skews beyond the range at every corner (capture range in the datasheet), and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (results in doc/crossings.rst).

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
