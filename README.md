# Magrest

Magrest is a second-order incremental sigma-delta ADC, built as a hard macro on IHP SG13G2 for a multiplexed
sensor-readout chip. It converts a ±0.4 V differential input (0.8 V full scale) in one conversion of N = 64 or
256 cycles of a 2 MHz clock, and it sleeps between conversions. Both integrators are reset at the start of every
conversion, so nothing passes from one channel's sample to the next. The loop is a CIFF modulator with input
feedforward: the input reaches the quantizer's summing node directly, so the integrators carry only shaped
quantization error.

```
            vrefp vrefn (bench)
                 |  DAC (bit)
 vin ──┬──[Cs1]──┴──> INT1 ──U1──┬──[Cs2]──> INT2 ──U2──┐
       │           (a1 = 1/4)    │          (a2 = 1/4)  │
       │                         └─[C1 = 4Cu]──┐        │
       └────────[Cx = Cu]────────────────────> Σ <─[C2 = 16Cu]
                                               │ passive summing
                                         StrongARM ─> SR latch ─> bit
 clk ─> clockgen (φ1 φ2 φ1e φ2e φc) ──> every switch        │
 pd  ─> bias (beta multiplier) ──> OTAs, CMFB               v
                                    controller (SystemVerilog) ─> code, valid, ready
```

The code is the cascade-of-integrators sum of the bitstream. The controller presents
S = Σ (N + 1 − k)·bit[k] (bit = ±1, k = 1 is the first decision after reset), and the input is
D = 2·S·Vref / (N(N + 1)) with Vref = 0.5 V.

## Results

Every figure below comes from `.ci/run` in a fresh clone of commit bee92c1 (2026-12-22, empty HOME, 95
minutes on 8 cores, with runs of `make accuracy` and of attempt 2 of the design failure notes sharing the
machine at nice 19), which runs `signoff run signoff/integrator1_core.toml` and `signoff run signoff/magrest.toml`. The CI
run of 635aa87 (same circuits and decks, nothing else on the machine) gave the same values: both
configurations' values.csv were compared and are identical.
The first integrator's core (OTA, CMFB, Cs1 and Ci1) is the extracted layout in every bench that uses it; every
other block is a schematic with estimated wire loads. None is from the model yet. The drawn core's
configuration gave SIGNOFF PASS and the macro's SIGNOFF OPEN: every failure of that run stands in
`signoff/pending`. Nothing is signed off while a row stands there.

Every whole-circuit run of that CI run completed, the 15 dc runs among them. Before, ngspice stopped some with
'timestep too small' (RV-1 in the design review table, and the design failure notes): a Newton iteration
overshot at a fast edge, the kit's PSP model, which has no voltage limiting, took it to NaN, and ngspice retried
from that iterate. Edge capacitors of about 19 fF on the internal nodes of the clock generator, the comparator's
output buffers, the SR latch and the DAC gates (attempt 3) cut those overshoots from 240 to 440 to 0 to 28 per
100 cycles, for about 5 % more Newton iterations, with the decks' own options (xtrtol 4). The CI run of 635aa87, on a
clean clone with nothing else on the machine, took 84 minutes on 8 cores and 10.6 CPU hours in all (`.ci/run`
prints its own count), against the 5 hours of the budget (`ci-time`). `make accuracy`
(the decks' options against a tight reference, below) found every code equal or one step apart.

| Row | Figure | Limit | Worst | At | Status |
|---|---|---|---|---|---|
| conversion_typical | convert.error_pct | ≤ 0.4 % FS | 0.000 | tt | met |
| conversion | convert.error_pct | ≤ 0.4 % FS | 0.060 | fast | met |
| dc_error_m300 | dc.error_m300_pct | ≤ 0.4 % FS | 0.120 | tt sample 5 | met |
| dc_error_p150 | dc.error_p150_pct | ≤ 0.4 % FS | 0.060 | four runs, tt sample 3 first | met |
| dc_error_p300 | dc.error_p300_pct | ≤ 0.4 % FS | 0.120 | fast sample 2 | met |
| settling | settle.error_pct | ≤ 0.02 % | 0.0156 | slow | met (core extracted, rest schematic) |
| settling (drawn core) | settle.error_pct | ≤ 0.02 % | 0.0156 | slow | met (core extracted, its neighbours the bench's own schematics) |
| power | power.analog_uw | ≤ 200 uW | 85.1 | tt | met |
| powerdown_current | powerdown.current_ua | ≤ 1 uA | 0.364 | fast | met |
| powerdown_low_dvdd | powerdown.current_ua | ≤ 1 uA | 0.361 | fast, vdd 1.32 V, dvdd 1.08 V | met (own row) |
| powerdown_low_vdd | powerdown.current_ua | ≤ 1 uA | 0.306 | fast, vdd 1.08 V, dvdd 1.32 V | met (own row) |
| wake | wake.error_pct | ≤ 0.4 % FS | 0.120 | fast | met |
| wake_start | wake.start_us | ≤ 20 us | 12.10 | every corner | met |
| int1_phase_margin | stability.int1_pm_deg | ≥ 60 deg | 91.1 | fast | met |
| int1_hold_phase_margin | stability.int1_hold_pm_deg | ≥ 60 deg | 87.7 | fast | met |
| int1_cm_phase_margin | stability.int1_cm_pm_deg | ≥ 45 deg | 92.3 | slow | met |
| int2_phase_margin | stability.int2_pm_deg | ≥ 60 deg | 90.8 | fast | met |
| int2_hold_phase_margin | stability.int2_hold_pm_deg | ≥ 60 deg | 88.3 | fast | met |
| int2_cm_phase_margin | stability.int2_cm_pm_deg | ≥ 45 deg | 72.1 | slow | met |
| bias_startup | startup.time_us | ≤ 5 us | 0.152 | slow | met |
| ota1_gm | ota.gm_us | ≥ 130 uS | 157.4 | slow | met (own row) |
| comparator_delay | comparator.delay_ns | ≤ 5 ns | 2.43 | slow | met (own row) |
| comparator_signs | comparator.sign_errors | 0 | 0 | every corner | met (own row) |
| clock_nonoverlap | clockgen.nonoverlap_ns | 3 to 10 ns | 4.25 to 9.02 | fast to slow | met (own row) |
| strobe_width | clockgen.strobe_ns | ≥ 5 ns | 8.52 | fast | met (own row) |
| strobe_reset | clockgen.strobe_reset_ns | ≥ 1 ns | 1.97 | fast | met (own row) |
| strobe_margin | clockgen.strobe_margin_ns | ≥ 50 ns | 236.8 | slow | met (own row) |
| int1_top_gap | clockgen.gap_p2_p1e_ns | ≥ 1 ns | 2.12 | fast | met (own row) |
| int2_top_gap | clockgen.gap_p1_p2e_ns | ≥ 1 ns | 2.05 | fast | met (own row) |
| bias_powerdown | startup.pd_na | ≤ 50 nA | 17.6 | fast | met (own row) |
| noise, inl, dynamic_range, agreement_* | model | | | | pending: the model is not built yet |
| logic_bench, logic_reset, flow_* | controller | | | | pending: not built yet |

The drawn core passes DRC (no violation) and LVS (83 devices and 18 ports match), and its extraction adds
980 fF of wiring; it covers 69,523 um². Rows marked as own rows are the plan's block budgets, which the project
holds itself to on top of the specification. The DC errors are the size of the error, with the zero-input code of
the same run subtracted. The zero-input code (the offset) lies between -0.48 mV and +0.48 mV (one step at N = 64) in the 15 dc runs; in the CI run of cc555a4, before the edge capacitors, it lay between -4.3 mV and +2.9 mV. With the decks' xtrtol 4 the wake bench's analog settling (analog_us) read 11.59 us at tt, 2.59 us at slow and 2.59 us at fast, where the output common modes wander numerically at tt (listed as `wake-analog`). The corner crossings were last run before the edge capacitors. The block benches were also run at the corner crossings, outside CI
(the notes on the corner crossings).

Whole-circuit runs outside CI on the circuits of commit bee92c1, with the decks' options (2026-12-22):
`make population` converted 0, +0.395 and -0.395 V at every corner, with nominal devices and two mismatch draws:
all nine runs completed, and the errors at ±0.395 V, zero-input code subtracted, read 0.024 to 0.156 % FS (the
ideal loop's own is 0.096). `make accuracy` ran the dc and full-scale decks at every corner with nominal devices
under the decks' options and under the tight reference (xtrtol 1, reltol 1e-4): all twelve completed, and of the
21 codes 18 are equal and 3 one step apart (dc fast +0.3 V, full-scale fast ±0.395 V), none further. With the
decks' options a dc run with nominal devices took 384,446 to 418,684 Newton iterations (about 96,000 to 105,000
per N = 64 conversion), the tight reference 3.3 to 3.4 times as many. `make wake-cmfb` last ran on commit
3e0add8, before the edge capacitors, with xtrtol 1: at every corner the first conversion read 0.060 % FS and
started 12.10 us after pd fell. `make benchmark` and `make crossings` have not been run since the edge capacitors.

## Getting started

The machine needs ngspice with its XSPICE code models and `ivlng.so`, Icarus Verilog, KLayout, GNU make, Python 3.11 with
pip, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is a tool the
project needs, not part of it. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

Two commands set up a fresh machine and run the main job and the tests:

```
python3 -m pip install -r requirements.txt && make convert
python3 -m pip install -r requirements.txt && make test
```

`make convert` builds the controller for co-simulation and the drawn core's GDS, and converts +0.2 V and 0 V on
transistors at the slow corner. It prints the decoded codes and the error. `make test` runs the tests of the
decoder, the analog wake measurement, the benchmark's log reader and the accuracy comparison.
`make signoff` runs the whole sign-off, both configurations (`signoff run signoff/integrator1_core.toml`, then
`signoff run signoff/magrest.toml`), which CI runs on every landing through `.ci/run`.

Several targets stay outside CI, and their results are recorded in the documents:

| Target | What it runs | Cost |
|---|---|---|
| `make tables` | the gm/ID and delay tables in tables/, at the three corners | a few minutes |
| `make crossings` | each block's shortest bench at the five corner crossings (`sweeps/crossings.toml`) | about half an hour |
| `make population` | conversions of 0 V, +0.395 V and -0.395 V at every corner, with nominal devices and two mismatch draws that CI does not make (`sweeps/whole_circuit.toml`) | nine whole-circuit runs |
| `make wake-cmfb` | the wake bench with both CMFBs started 0.3 V above their settled charge, at every corner | three whole-circuit runs |
| `make standin RUN=dc/tt_sample_3` | a whole-circuit run that stopped in `make signoff`, again from the deck that signoff wrote, with xtrtol 1, decoded by its bench's own post command | one whole-circuit run |
| `make accuracy` | the dc and full-scale decks at every corner with nominal devices, with the decks' options and with the tight reference (xtrtol 1, reltol 1e-4), and compares every code (`scripts/accuracy.py`) | twelve whole-circuit runs, the tight ones about 3.4 times the iterations |
| `make benchmark` | the dc deck at every corner with nominal devices, and prints ngspice's own CPU seconds and Newton iterations per N = 64 conversion | three whole-circuit runs |

`make layout` draws the first integrator's core into build/gds/ with KLayout, and `make layout_image` renders its
picture into doc/.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | leaf blocks, one hand-written SPICE subcircuit a file |
| layout | the script that draws the first integrator's core |
| circuits | integrators, modulator and the macro, built from the cells |
| rtl | conversion controller (SystemVerilog) |
| benches | ngspice testbenches, one for each figure |
| magrest | the decoder of the whole-circuit runs (Python) |
| scripts | the sizing tables' generators, the CPU benchmark, the accuracy comparison and the post-command reader of make standin |
| tables | gm/ID and delay tables, generated by the scripts |
| signoff | sign-off configurations (the macro and the drawn core), the locked limits and the pending list |
| sweeps | configurations of the runs outside CI: the corner crossings and the whole-circuit population |
| doc | design review findings, design failure notes, the crossings, the layout picture |
| tests | tests of the decoder, the analog wake measurement, the benchmark's log reader and the accuracy comparison, with their cases |
