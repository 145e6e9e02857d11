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

Every figure below comes from one run, `.ci/run` on a clean clone of commit 4a65dc0 with an empty HOME, which ended SIGNOFF OPEN for the whole circuit, the pump and the sampler and SIGNOFF PASS for the pfd with exit 0. The pfd and the sampler are simulated from their extracted layouts; the pump, bias and buffer are schematics, the bias lines and the wires to the sampler with estimated loads. The pump is drawn and passes DRC and LVS, but its extraction runs four to eleven times slower than its schematic and loses short pulses in its leg drivers, so the whole circuit does not use it yet (`extracted_pump` in `signoff/pending`). Decks that read the pump's charge run at a truncation tolerance of 2, because ngspice's default put up to 20 mV of error on a pump pulse (design note "Pump charge wrong by up to 20 mV at ngspice's default tolerance"); figures of earlier runs carry that error. Rows that are not met are listed, with their reasons, in `signoff/pending`.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| function_typ (span error) | at most 18% | 11.2% | | | yes |
| function (span error) | at most 18% | 11.2% | 26.2% | 12.0% | no |
| gain_wide | 0.9 to 1.3 mV/ps | 1.048 | 0.906 | 1.069 | yes |
| gain_fine | 3.6 to 5.2 mV/ps | 3.867 | 3.259 | 3.828 | no |
| residual_wide | at most 3 ps | 7.17 | 23.0 | 16.8 | no |
| residual_fine | at most 1 ps | 2.77 | 3.92 | 5.37 | no |
| offset (30 samples, tt) | within 15 ps | 24.0 (mean +0.50, sigma 7.82) | | | no |
| ripple, worst of 6 cases | at most 5 ps p-p | 11.6 | 18.9 | 11.4 | no (6 of 18 cases met) |
| settle | at most 2 mV | 0.65 | 0.58 | 0.76 | yes |
| droop (100 C) | at most 2 mV | 0.18 | 0.18 | 0.17 | yes |
| power (fine range) | at most 2 mW | 2.767 | | | no |
| stability, 0.6 and 1.1 V | at least 60 deg | 72.9 | 74.6 | 67.8 | yes |
| model_track, spectrum | 2%, 1% | not built | | | no |
| logic_bench, logic_reset, flow_* | 0 | not built | | | no |

Project rows (signoff/ankjit.toml, and one row for each drawn block in its own configuration):

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| powerup (cycles to a valid held output) | at most 30 | no figure | 119 | 93 | no |
| pfd_reset_pulse (extracted pfd) | 100 to 250 ps | 192 | 244 | 166 | yes |
| pfd_width_error (extracted pfd) | at most 1 ps | 0.60 | 0.93 | 0.88 | yes |
| pfd timing windows, hold and fine latches (extracted pfd) | cycle timing | in window | in window | in window | yes |
| pfd_zero_width (60 samples, tt, extracted pfd) | sigma at most 1 ps | 1.47 | | | no |
| pump_zero_charge | at most 2 ps | 10.3 | 19.5 | 4.12 | no |
| pump_supply_charge | at most 20 ps/V | 7.21 | 42.2 | 7.39 | no |
| pump_ontime_diff | at most 2 ps | 20.4 | 25.8 | 14.0 | no |
| pump_updn_match | at most 1% | 3.29 | 5.80 | 2.05 | no |
| pump_swing | at most 1% | 5.97 | 7.32 | 5.27 | no |
| pump_up_ripple | at most 0.6% | 2.37 | 3.18 | 2.18 | no |
| pump_memory | at most 0.2% | 0.136 | 0.205 | 0.619 | no |
| pump_kick | at most 2 mV | 47.1 | 32.2 | 65.3 | no |
| buffer_offset (60 samples, tt) | sigma at most 3.3 mV | 3.24 | | | yes |
| buffer_power | at most 0.5 mW | 0.497 | | | yes |
| buffer_ugb | at least 40 MHz | 54.1 | 57.4 | 47.1 | yes |
| buffer_slew | at least 20 V/us | 29.9 | 25.6 | 34.6 | yes |
| power_fine_range | at least 0.9 | 1.0 | | | yes |
| pfd_width_error (signoff/pfd.toml, extracted) | at most 1 ps | 0.60 | 0.93 | 0.88 | yes |
| pump_dc_match (signoff/pump.toml, extracted) | at most 1% | 1.98 | 5.83 | 0.32 | no |
| sampler ron_reset (signoff/sampler.toml, extracted) | 265, 400, 190 ohm | 157 | 806 | 91 | no (slow) |

Each drawn block passes DRC in both decks and LVS in its own configuration, and the planted faults are caught: ref and meas swapped at the pfd (whole circuit), a missing via on the sampler's hold gate, a missing via between the pump's P bias diode and ibp, and a pfd master's clocked pull-down wired to the wrong net. Stretch rows (500 MHz) are printed and gate nothing: the pfd's reset leaves no room for a pulse at 2 ns, so transfer, offset and ripple read nonsense there, and those runs keep ngspice's default tolerance; settle (0.71 mV), droop (0.15 mV) and power (2.13 mW) are at tt.

The run took 87.1 minutes of wall time and 602.6 CPU-minutes (user and system time) on eight cores. That is far over the 150 CPU-minutes and the 40 minutes on eight cores that CI should take, and a two-core machine would not finish within CI's 120 minutes; it is listed in `signoff/pending` as `ci_time`. The tighter truncation tolerance, the longer power-up run and the extracted pfd raised it from 503.6 CPU-minutes in the run of 42c5712; the KLU solver took back about 13%.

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
