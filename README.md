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

Every figure below comes from `.ci/run` in a fresh clone of commit e6f7b0e (2026-12-23, empty HOME, 8 cores
shared with stand-in and outside runs at nice 10 and 19, 46 minutes), which runs `signoff run
signoff/integrator1_core.toml` and `signoff run signoff/magrest.toml`. Its values.csv of both configurations are
identical to those of the CI runs of 20f3e47 and of cfb43cc (45 minutes, two stand-in runs at nice 19 beside it),
which had the same circuits and decks. The first integrator's core
(OTA, CMFB, Cs1 and Ci1) is the extracted layout in every bench that uses it. Every other block is a schematic
with estimated wire loads, and none is from the model yet. The drawn core's configuration gave SIGNOFF PASS and
the macro's SIGNOFF OPEN: every failure of that run stands in `signoff/pending`, the two whole-circuit runs that
ngspice stopped among them as tool rows. Nothing is signed off while a row stands there.

The OTA was redrawn with few, wide fingers, and the core was laid out again as a matched array (the design
review table, RV-10 to RV-17). The extracted core holds 111 MOS devices where 179 stood before, and the CI run
took 5.8 CPU hours (`.ci/run` prints its own count) where that of 635aa87 took 10.6. Two of its 27 whole-circuit
runs stopped with 'timestep too small': the dc run at tt sample 3 at 101.86 us and the wake run at slow 40 ns
after pd was released. In the CI run of 5861def, with an earlier clock generator, three dc runs had stopped
(design failure notes). These are the Newton overshoots to NaN of RV-1, which the edge capacitors had
cured for the earlier circuits; on the redrawn circuits they come back mostly at the StrongARM's precharge,
just after p2 rises, and a fourth attempt screened six caps and took none (design failure notes). `make standin`
reruns each stopped deck with xtrtol 1.

| Row | Figure | Limit | Worst | At | Status |
|---|---|---|---|---|---|
| conversion_typical | convert.error_pct | ≤ 0.4 % FS | 0.000 | tt | met |
| conversion | convert.error_pct | ≤ 0.4 % FS | 0.000 | every corner | met |
| dc_error_m300 | dc.error_m300_pct | ≤ 0.4 % FS | 0.120 | fast samples 2 and 3 | 14 of 15 runs, pending (tool) |
| dc_error_p150 | dc.error_p150_pct | ≤ 0.4 % FS | 0.000 | every run | 14 of 15 runs, pending (tool) |
| dc_error_p300 | dc.error_p300_pct | ≤ 0.4 % FS | 0.060 | six runs | 14 of 15 runs, pending (tool) |
| settling | settle.error_pct | ≤ 0.02 % | 0.00566 | slow | met (core extracted, rest schematic) |
| settling (drawn core) | settle.error_pct | ≤ 0.02 % | 0.00566 | slow | met (core extracted, its neighbours the bench's own schematics) |
| power | power.analog_uw | ≤ 200 uW | 129.3 | tt | met |
| powerdown_current | powerdown.current_ua | ≤ 1 uA | 0.500 | fast | met |
| powerdown_low_dvdd | powerdown.current_ua | ≤ 1 uA | 0.497 | fast, vdd 1.32 V, dvdd 1.08 V | met (own row) |
| powerdown_low_vdd | powerdown.current_ua | ≤ 1 uA | 0.429 | fast, vdd 1.08 V, dvdd 1.32 V | met (own row) |
| wake | wake.error_pct | ≤ 0.4 % FS | 0.060 | tt and fast | slow stopped, pending (tool) |
| wake_start | wake.start_us | ≤ 20 us | 12.10 | tt and fast | slow stopped, pending (tool) |
| int1_phase_margin | stability.int1_pm_deg | ≥ 60 deg | 92.2 | fast | met |
| int1_hold_phase_margin | stability.int1_hold_pm_deg | ≥ 60 deg | 90.9 | fast | met |
| int1_cm_phase_margin | stability.int1_cm_pm_deg | ≥ 45 deg | 85.7 | slow | met |
| int2_phase_margin | stability.int2_pm_deg | ≥ 60 deg | 92.4 | fast | met |
| int2_hold_phase_margin | stability.int2_hold_pm_deg | ≥ 60 deg | 93.9 | fast | met |
| int2_cm_phase_margin | stability.int2_cm_pm_deg | ≥ 45 deg | 70.5 | slow | met |
| bias_startup | startup.time_us | ≤ 5 us | 0.152 | slow | met |
| offset | offset.offset_mv | mean ± 3 sigma within ±5 mV | -3.34 to +3.97 | fast | met (own row, the same 30 draws at each corner) |
| ota1_gm | ota.gm_us | ≥ 130 uS | 161.9 | slow | met (own row) |
| comparator_delay | comparator.delay_ns | ≤ 5 ns | 2.43 | slow | met (own row) |
| comparator_signs | comparator.sign_errors | 0 | 0 | every corner | met (own row) |
| clock_nonoverlap | clockgen.nonoverlap_ns | 3 to 10 ns | 3.56 to 7.87 | fast to slow | met (own row) |
| strobe_width | clockgen.strobe_ns | ≥ 5 ns | 9.43 | fast | met (own row) |
| strobe_reset | clockgen.strobe_reset_ns | ≥ 1 ns | 2.83 | fast | met (own row) |
| strobe_margin | clockgen.strobe_margin_ns | ≥ 50 ns | 236.5 | slow | met (own row) |
| int1_top_gap | clockgen.gap_p2_p1e_ns | ≥ 1 ns | 1.92 | fast | met (own row) |
| int2_top_gap | clockgen.gap_p1_p2e_ns | ≥ 1 ns | 1.90 | fast | met (own row) |
| bias_powerdown | startup.pd_na | ≤ 50 nA | 17.6 | fast | met (own row) |
| noise, inl, dynamic_range, agreement_* | model | | | | pending: the model is not built yet |
| logic_bench, logic_reset, flow_* | controller | | | | pending: not built yet |

Rows marked as own rows are the plan's block budgets, which the project holds itself to on top of the
specification. The DC errors are the size of the error, with the zero-input code of the same run subtracted.

The drawn core passes DRC (no violation) and LVS, covers 25,103 um² and its extraction adds 571 fF of wiring
(69,523 um² and 980 fF before). The input-referred offset, measured by the offset bench on the first integrator
with its switches, clock generator and DAC gates, has a mean of +0.31 to +0.34 mV and a sigma of 1.20 to 1.22 mV
over 30 draws, the same 30 at each corner (signoff's sample k is one draw at every corner). The zero-input
codes of the 14 completed dc runs of the same CI run spread wider, from -2.40 to +4.33 mV over their five draws,
which stands open as `offset-spread`. The OTA's sinks sit 0.059 to
0.106 V out of triode at the three corners, and the swing limits of the first OTA read 0.25 to 0.43 V at the
bottom and 0.83 to 0.84 V at the top (settle bench, replicas on their own bias block). With the decks' xtrtol 4
the wake bench's analog settling (analog_us) read 2.59 us at tt and 11.09 us at fast, where the output common
modes wander numerically. `make wake-cmfb`, with both CMFBs started 0.3 V above their settled charge and the
same options, settled every node within 2.59 us at every corner, 7.4 us inside the 20-cycle wake count. The
block benches were also run at the corner crossings, outside CI (the notes on the corner crossings).

Whole-circuit runs outside CI on the circuits of commit 20f3e47, with the decks' options (2026-12-23; the
benchmark, population and wake-cmfb runs shared the machine with CI at nice 19, the swing256 runs with
single-thread diagnostic runs):

| Target | Result |
|---|---|
| `make benchmark` | slow and fast completed, 101,689 and 91,480 Newton iterations and 250 and 229 CPU seconds per N = 64 conversion, on 433 MOS devices (111 of them in the extracted core); the tt run with nominal devices stopped at 29.36 us |
| `make population` | nominal devices: slow and fast completed, 0.096 % FS at +0.395 V and at -0.395 V, the ideal loop's own quantization error; tt stopped at 29.36 us (the benchmark's run). Two draws at each corner (seed 7): five of six completed, 0.036 to 0.216 % FS (worst fast, first draw, +0.395 V); the slow run of the first draw stopped with 'timestep too small' at 73.87 us, so the population does not complete. The two stopped decks, rerun by hand as `make standin` reruns a CI deck (xtrtol 1, outside CI), completed: tt nominal 0.156 % FS at +0.395 V and at -0.395 V, zero-input code 0 (535,305 Newton iterations), slow first draw 0.096 and 0.036 % FS, zero-input code -0.96 mV (567,667) |
| `make wake-cmfb` | every corner completed: the first conversion read 0.060 % FS and started 12.10 us after pd fell, and every node's analog wake settled within 2.59 us |
| `make swing256` | fast completed its three conversions (0, +0.395 and -0.395 V): U2 at the end of each phase peaks at +0.155 V and -0.149 V differential, each side between 0.546 and 0.702 V, 96 mV above the second OTA's low swing limit (0.450 V) and 132 mV below its high limit (0.834 V). Slow stopped with 'timestep too small' at 266.37 us, 250 cycles into the +0.395 V conversion: peak +0.146 V, sides 0.541 to 0.688 V, 282 and 141 mV inside its limits (0.259 and 0.829 V). A copy of the slow deck with -0.395 V in the second conversion stopped at 186.37 us, 90 cycles in: trough -0.150 V, 280 and 140 mV inside |
| `make standin RUN=wake/slow` | the stopped wake deck with xtrtol 1 completed: 0.060 % FS, start 12.10 us |
| `make standin RUN=dc/tt_sample_3` | the stopped dc deck with xtrtol 1 completed its four conversions in 704,137 Newton iterations: zero-input code +4.33 mV, DC errors 0.000 % FS at -0.3, +0.15 and +0.3 V |

`make accuracy` was not run on these circuits. The six benches of `make crossings` were run one by one at the
five crossings (the notes on the corner crossings).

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
| `make swing256` | N = 256 conversions at 0, +0.395 and -0.395 V at slow and fast, with U2 at the end of each phase against the second OTA's swing limits from its replica (`sweeps/whole_circuit.toml`) | two whole-circuit runs of 400 us |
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
