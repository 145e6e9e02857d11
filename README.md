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

Every figure below comes from the schematic, before the sampler was drawn, in the first whole `signoff run signoff/ankjit.toml` of this version, except stability, which comes from `signoff sim signoff/ankjit.toml stability --corner tt,slow,fast` after its deck was changed to use vddd. "Met" means met at every corner that the row names. Rows that are not met are listed, with their reasons, in `signoff/pending`.

| Row | Limit | At tt | Worst corner | Met |
|---|---|---|---|---|
| function_typ (span error, tt) | at most 18% | 16.0% | | yes |
| function (span error) | at most 18% | 16.0% | 25.6% (slow) | no |
| gain_wide | 0.9 to 1.3 mV/ps | 1.018 | 0.834 (slow) | no |
| gain_fine | 3.6 to 5.2 mV/ps | 3.68 | 2.10 (slow) | no |
| residual_wide | at most 3 ps | 16.0 ps | 31.5 ps (slow) | no |
| residual_fine | at most 1 ps | 10.2 ps | 47.7 ps (slow) | no |
| offset (30 samples, tt) | within 15 ps | 47.7 ps | | no |
| ripple | at most 5 ps p-p | 13.9 ps | 31.3 ps (slow) | no |
| settle | at most 2 mV | 0.03 mV | 0.19 mV (slow) | yes |
| droop (100 C) | at most 2 mV | 0.10 mV | 0.10 mV | yes |
| power (tt, fine range) | at most 2 mW | 2.09 mW | | no |
| stability | at least 60 deg | 76.8 deg | 72.6 deg (fast) | yes |
| model_track, spectrum | 2%, 1% | not built | | no |
| logic_bench, logic_reset, flow_* | 0 | not built | | no |
| pfd timing and pulse rows (project's own) | windows of the cycle timing | all in window | | yes |
| pump_up_ripple (project's own, DR-1) | at most 0.6% | 1.17% | 2.23% (slow) | no |
| pump_updn_match (project's own, DR-3) | at most 1.2% | 6.4% | 7.7% (fast) | no |

Stretch rows (500 MHz) are printed and gate nothing. At 500 MHz the delay chain leaves no room, and the transfer, offset and ripple rows read nonsense there. Held settling, droop and power (1.34 mW) are met at tt.

The whole run took 49 minutes on eight cores. The decks cost about 3.7 CPU-minutes per simulated microsecond on the schematic, and the pump's bias start-up makes every deck spend its first 0.4 us before the first clock edge.

## Use

```
make          # whole circuit at the typical corner: held outputs and span error
make check    # builds the decks, runs the unit tests and `signoff run` on every configuration in signoff/
```

The project needs `signoff`, the sign-off command installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints. `.ci/run` installs what it uses and calls `make check`.

`make layout` draws the sampler into `build/layout/sampler.gds` with Magic, and `make layout-plot` renders `doc/sampler_layout.png` from it; `make signoff` draws it first. Other targets: `make decks` regenerates the whole-circuit decks from `benches/make_decks.py`, `make corners` runs every bench at the three corners, `make stretch` runs the 500 MHz rows at the slow and fast corners, and `make capture` holds skews beyond the range at the slow corner.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top level ankjit.spice with estimated wire loads |
| benches/ | ngspice decks, their generator and the figure script |
| signoff/ | the locked limits, the project's configuration and the pending list |
| layout/ | Magic scripts that draw the blocks, and the script that renders the layout picture |
| tests/ | unit tests of the figure script, recorded cases and planted faults |
| doc/ | datasheet, design review, design failure notes |

Block details, pins and the cycle timing are in the Ankjit datasheet, under Pins and Operation.
