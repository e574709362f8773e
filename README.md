# emeref

emeref is a 6-bit, 20 MS/s flash ADC hard macro on IHP SG13G2. It digitizes the sensed output voltage of a buck converter inside a digital control loop, so it is built to ship untrimmed with no missing codes. A midpoint comparator decides the MSB after the falling clock edge, and the MSB then switches one half of the reference ladder onto 31 LSB comparators that see the same held input. The converter needs 32 comparator slices instead of the 63 of a plain flash, at the cost of half a clock of latency. The conversion control logic aligns the MSB, removes bubbles and gives a tester the raw comparator bits. The datasheet is `doc/datasheet.rst`.

```
 vin --[1k]--> sampler --vhold--+--> slice 0  (T32, T32) --d0--> steer --sel, selb--+
                    ^           +--> slice 1  (T1, T33)  --d1---------------------->|
 clk --> clockgen --+ trk       +--> ...                                            |
            |  stb_msb, stb_lsb +--> slice 31 (T31, T63) --d31--------------------->|
 vrefp, vrefn --> ladder T1..T63 --> tlo, thi of every slice
 vddh --> bias --vbias--> preamp tails
                                   d[31:0] --> emeref_ctrl --> code[5:0], scan_out
           test_mode, msb_force_pin, shift_en --> emeref_ctrl --> test_en, msb_force --> steer
```

## Results

The slice is drawn (`layout/slice.tcl`, plotted in `doc/slice_layout.png`) and every converter bench simulates its extracted netlist, with the other blocks as schematics with estimated wire loads. Every row below comes from one run of `bash .ci/run` on a clean clone of commit 798a197, which ran `signoff run signoff/slice.toml` and `signoff run signoff/emeref.toml` side by side, with 131 tests passed. The slice ended SIGNOFF PASS. The converter ended SIGNOFF FAIL on its own row held_sine_agreement at ss_cold, which was then put on the pending list. A second clean-clone CI run, of commit a3f3b63 (the same decks, with the measure lines built by one helper and the documents updated), gave the same value for every row, 135 tests passed, and ended SIGNOFF PASS for the slice and SIGNOFF OPEN for the converter, so the converter is not signed off. All four planted faults were caught. The linearity rows come from the model, fed by its own block simulations of the extracted slice and the schematic blocks at each corner. signoff's own tables say "on the schematic" for the converter's rows, because the converter's configuration is of kind models, but each run's cell file holds the slice as extracted by Magic. The datasheet (`doc/datasheet.rst`) gives the same figures for a user, with the pins, the timing and the test-mode procedure.

| Row | Result | Limit | Run | Netlist | State |
|---|---|---|---|---|---|
| staircase_typical | 0 of 64 centres wrong | 0 | `signoff run signoff/emeref.toml`, tt, 8 segments | extracted slice | met |
| staircase_corners | 0 of 64 centres wrong at every corner | 0 | same run, tt, ss_cold, ss_hot, ff_hot | extracted slice | met |
| staircase_mismatch | largest code error 0 in all 32 runs | 1 | same run, tt, 4 samples of 8 segments | extracted slice | met |
| power | 5.50 mW (5.486 to 5.496 over the segments) | 8 mW | same run, tt | extracted slice | met |
| offset_sigma | 1.97 mV at ff_hot, vref 0.9875 V (1.51 to 1.97 mV over 12 points) | 2.5 mV | same run, 30 samples at every corner and three taps | extracted slice | met |
| offset_sigma_stretch | 1.97 mV | 2.0 mV | same run | extracted slice | met (stretch) |
| offset_sigma_low_vddh (own row) | 1.88 mV at ff_hot, 1.59 mV at ss_hot, vddh 3.0 V, vref 0.2125 V | 2.5 mV | same run, 30 samples | extracted slice | met |
| resolve | 3.40 ns at ss_cold, vddh 3.6 V (0.76 to 3.40 ns) | 4 ns | same run, every corner, vddh 3.0 and 3.6 V | extracted slice, one sg13g2_inv_1 input on d | met |
| resolve (slice alone) | 3.39 ns at ss_cold, vddh 3.6 V (0.76 to 3.39 ns) | 4 ns | `signoff run signoff/slice.toml`, same corners | extracted slice, one sg13g2_inv_1 input on d | met, with DRC clean, LVS matched and both planted faults caught |
| trip_history (own row) | 0.094 mV at ss_cold, vddh 3.6 V (0.0305 to 0.094 mV) | 1 mV | `signoff run signoff/emeref.toml`, ss_cold and ss_hot, vddh 3.0 and 3.6 V | extracted slice | met |
| dnl_3sigma | 0.663 LSB at ff_hot (0.580 to 0.663 LSB, standard error 0.031 to 0.034 LSB), per code | 0.9 LSB | same run, `model` at every corner, 20,000 parts | model, from the extracted slice | met |
| inl_3sigma | 0.651 LSB at ff_hot (0.558 to 0.651 LSB, standard error 0.030 to 0.033 LSB), per code | 0.75 LSB | same run | model, from the extracted slice | met |
| missing_codes | 0 at every corner | 0 | same run | model, from the extracted slice | met |
| inl_3sigma_second_seed, dnl_3sigma_second_seed (own rows) | INL 0.589 LSB, DNL 0.601 LSB at ff_hot | 0.75 LSB, 0.9 LSB | same run, `model_linearity`, model seed 2 | model, from the extracted slice | met; the planted narrow input pair raises DNL to 1.634 LSB and is caught |
| dnl_3sigma_low_vddh, inl_3sigma_low_vddh, missing_codes_low_vddh (own rows) | DNL 0.693 LSB, INL 0.680 LSB (standard error 0.037 LSB) at ff_hot; 0.602 and 0.587 LSB at ss_hot; no missing code | 0.9 LSB, 0.75 LSB, 0 | same run, `model_linearity`, ss_hot and ff_hot, vddh 3.0 V | model, from the extracted slice | met; the INL at ff_hot lies within two standard errors of its limit, on the pending list |
| held_sine_agreement (own row) | 2.05 mV rms at ss_cold; 0.14, 0.41 and 0.04 mV at tt, ss_hot and ff_hot | 0.5 mV | same run, `model` at every corner | model against a sampler run with the slices' hold-node load | missed at ss_cold, on the pending list |
| sndr | 33.18 dB at ss_cold (33.18 to 35.62 dB), the 0.135 % point over 10,000 parts at a 45 % clock; means 33.58 to 36.65 dB | 36 dB | same run, `model` at every corner | model, from the extracted slice | missed (stretch), on the pending list |
| trip_agreement | 0.54 mV at tap 32 (0.01 to 0.54 mV over taps 1, 8, 16, 31, 32, 33, 48, 63) | 1.25 mV | same run, tt, one run a tap | model's own block runs against the whole converter with the extracted slice | met |
| logic_bench | 0 failures in 79,680 checks (four vector sets from the model at 45 and 55 % duty) | 0 | same run, `logic` | RTL in Icarus | met; the planted majority-window fault gives 18,678 failures and is caught |
| logic_reset | 0 unknown or floating outputs in 162 checks | 0 | same run, `logic` | RTL in Icarus | met |
| flow_violations | 0 | 0 | same run, `flow` | emeref_ctrl routed by the stock OpenROAD flow | met |
| flow_derate | 5 % | 5 % | same run | same | met |
| setup_slow, hold_slow | 1.881 ns, 0.394 ns | 0 ns | same run, slow Liberty (1.08 V, 125 C) | same, with extracted parasitics | met |
| setup_fast, hold_fast | 2.525 ns, 0.164 ns | 0 ns | same run, fast Liberty (1.32 V, -40 C) | same, with extracted parasitics | met |

The model also prints figures that no row judges, from the same run:

| Figure | Result | Run |
|---|---|---|
| INL at the worst code of a part, 99.865 % point over 20,000 parts | 0.768, 0.730, 0.767 and 0.849 LSB at tt, ss_cold, ss_hot and ff_hot; 0.769 and 0.886 LSB at ss_hot and ff_hot with vddh 3.0 V; over 0.75 LSB at five of the seven points, on the pending list | `model`, `model_linearity` |
| DNL at the worst code of a part, 99.865 % point | 0.820, 0.776, 0.815 and 0.902 LSB; 0.816 and 0.943 LSB with vddh 3.0 V | same |
| Parts beyond 0.75 LSB of INL at their worst code | 0.26, 0.08, 0.22 and 0.99 %; 0.22 and 1.65 % with vddh 3.0 V | same |
| vddh, preamp gain and V_RL that the model simulated | 3.0 V, 5.196 and 0.3941 V at ss_hot; 3.0 V, 5.203 and 0.4076 V at ff_hot; the preamp bench gives 5.195 and 0.3941 V, and 5.202 and 0.4076 V | `model_linearity`; `signoff sim signoff/emeref.toml preamp --corner ss_hot,ff_hot --at vddh=3.0` |
| Held input of the sine run about its best-fit sine | 2.08, 5.51, 3.33 and 1.17 mV rms at tt, ss_cold, ss_hot and ff_hot | `model` |
| Swap residue at the LSB strobe, up and down, input-referred | +0.81 and -0.67 mV at ss_hot with a 45 % clock, +3.90 and -3.35 mV with 55 % | `model` |
| Comparator noise, input-referred, an estimate from .noise | 139 uV rms at tt, 181 uV rms at ss_hot | `model` |

The design benches that no row reads give these figures, each from one `signoff sim` run named in the design notes:

| Figure | Result | Budget | Run | Netlist |
|---|---|---|---|---|
| Converter trip points at taps 1, 31, 32, 33 and 63, stepping up and down, against the tap node | -0.36 to +0.35 mV at tt, -0.67 to +0.27 mV at ss_cold; every sweep monotonic | 0.9 mV | `trippoint --corner tt,ss_cold --at center_mv=0` (0.5 mV steps; tap 1 at ss_cold again in 0.1 mV steps) | extracted slice |
| Held input before the LSB strobe against before the MSB strobe (tap swap) | 0.088 mV | 0.5 mV | `kick --corner tt` | extracted slice |
| Step of vhold at the MSB strobe and at the LSB strobe | 0.61 mV and 3.67 mV | none; the trip points carry their effect | `kick --corner tt` | extracted slice |
| Held input of the second conversion after a full-scale step, 45 % clock | 0.31 LSB at ss_cold; 0.52 LSB at ss_hot in a run with a 20 ps maximum step (0.55 LSB with the bench's integration); every second conversion reads the right code | 0.5 LSB | `acquisition --corner ss_cold,ss_hot` | extracted slice |
| Preamp residue at the LSB strobe after a half-range tap swap, 55 % clock | +2.44 mV (T1 to T33) and -3.04 mV (T63 to T31) at ss_hot, input-referred, 0.24 LSB at worst; the model carries it into SNDR | none; the time constant's 2 ns budget would remove most of it | `swap --corner ss_hot --at duty=0.55` | extracted slice |
| Preamp output time constant | 2.57 to 3.19 ns at the four locked corners; 2.10 to 2.63 ns with the preamp outputs rerouted, a layout not kept because it slowed the hold node | 2 ns | `preamp` at each locked corner | extracted slice |
| Slice 0's preamp output at its strobe against its settled value, and d1 | within 0.19 mV (input-referred); d1 4.69 to 7.89 ns, 1.8 to 2.5 time constants | 0.9 mV of systematic shift; d1 at least three time constants | `msbstep` at each locked corner | extracted slice |
| Blocks at 13 crossed corners (`benches/crossed.toml`, outside CI) | every block works; preamp gain 4.84 at one crossing, sampler pedestal change 1.13 mV at two, preamp time constant 2.45 to 3.18 ns at all | gain 5, 1 mV, 2 ns | one run of each block's shortest bench at each crossing | extracted slice for preamp, resolve and decision, schematic for the rest |

The datasheet's plots in `doc/` (the staircase at tt with its held error, DNL and INL from the model at ff_hot, the offset histogram at ff_hot and the slice layout) were made by `make plots` from the sign-off run of the same CI run.

## Simulation time

The clean-clone CI run of commit 798a197 took 78.6 minutes on 8 cores (70.6 minutes in the converter's rows, 6.8 in its planted faults), against the specification's aim of 30 minutes and the 95 minutes kept as this project's ceiling, with 569 CPU minutes of user time in all, against 81.2 minutes and 601 CPU minutes for commit d5406b9. The run of commit a3f3b63, with the same figures, took 97.6 minutes (88.1 in the converter's rows, 8.3 in its faults) and 707 CPU minutes, over that ceiling, on a machine that ran about a quarter slower: its staircase segments took a median of 6.55 minutes against 5.27, and its simulations 711.2 minutes of single-threaded run time in all against 567.3 and the budget of 554 below. The model, model_linearity and tripcheck took 101 and 93 of those minutes, against 41 and 40 for the same rows in the run of commit d5406b9, so the new runs need about 15 minutes of wall time taken back before the ceiling holds on a slow machine. This is on the pending list (`ci_time`). The staircase rows take three fifths of it, and they are at their floor: a segment at tt spends 88 % of its time evaluating its 2,472 PSP devices, so the aim of 30 minutes is out of reach and stays on the pending list with that analysis (design notes, "Bench time"). The model's new runs (the sine run at the four corners, the level conversions one run a level, the two vddh 3.0 V runs and the trip check's own level runs) were budgeted in the table below before they were added. They cost about 50 CPU minutes more than the runs they replace, and the narrow-pair fault now reruns one model run instead of four. The staircase segments ran faster than in the run of commit d5406b9 (a median 5.27 minutes against 6.91, with the same deck), which more than paid for them here, so the machine's speed under load varies by about a quarter between runs. The table gives the wall time of each single-threaded simulation, read from the file times of its run folder by `tools/cpu_table.py`, with eight runs on the machine's 8 cores. The model runs two simulations at a time, and the trip check runs the model's block simulations after its own transient, so their CPU minutes come from their own logs.

| Row or check | Runs | CPU minutes | Budget (eight runs side by side) |
|---|---|---|---|
| staircase (4 corners and 4 mismatch samples, 8 segments each) | 64 | 342.7 (median 5.27 a run) | 288 (4.5 a run) |
| offset (offset_sigma and offset_sigma_low_vddh) | 420 | 39.2 (median 0.09 a run) | 42 (0.1 a run) |
| resolve, converter configuration | 8 | 3.6 | 19, with the slice's and its faults |
| resolve, slice configuration | 8 | 6.5, its two planted faults not counted | |
| trip history | 4 | 13.6 (median 3.38 a run) | 14 |
| model (four corners, with the sine run) | 4 | 60.5 in its block simulations (14.0 to 16.1 a run, 3.6 to 4.6 of it in the sine run), 53.5 minutes of wall time in all | 64 (16 a run) |
| model_linearity (ff_hot with seed 2, ss_hot and ff_hot with vddh 3.0 V) | 3 | 35.2 in its block simulations (11.2 to 12.1 a run), 26.7 minutes of wall time | 36 (12 a run) |
| narrow-pair fault, one model_linearity run | 1 | 11.8, 6.4 minutes of wall time | 12 |
| tripcheck (eight taps) | 8 | 60.1 (6.3 to 9.1 a run: 27.3 in the converter's transients, 32.8 in the model's block simulations), 76.3 minutes of wall time | 64 (8 a run) |
| logic | 1 | 0.1 | 15, with the slice layout and the flow |
| flow | 1 | 5.0 | |
| total of the runs | 521 | 567.3 of wall time, with the model's second simulations and the narrow-pair fault not counted | 554 |

## Getting started

You need the tools of the chip machine image (xschem, Magic, KLayout, ngspice with the IHP OSDI models, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the `signoff` command) and the SG13G2 PDK under `$PDK_ROOT`. The first command builds the netlists, the slice layout and the Python environment, and runs the eight segments of the staircase on transistors at the typical corner, one segment a core. It reports each segment as it ends, with its wrong codes, its largest held-input error and its power, and then prints a table of all 64 centres with the code read and the held input's error in mV. In one run of `make staircase` on an idle 8-core machine the segments were reported after 4.5 to 5.0 minutes, and the command ended after about 5.5 minutes with every code right. The second runs the tests of the Python decoder, the centre table, the model, its block simulations, the trip check and the logic bench's vectors.

```
make staircase
make test
```

One bench at one corner runs with `signoff sim signoff/emeref.toml BENCH --corner CORNER`, for example `resolve` at `ss_cold`. The model runs its block simulations and its Monte Carlo at one corner with `signoff sim signoff/emeref.toml model --corner ff_hot`, and leaves its parameters in `model_parameters.json` in its run folder, where `python -m emeref.model FILE` evaluates them again without simulating. `model_linearity` runs the same blocks without the sampler's sine run and prints no SNDR, for example `signoff sim signoff/emeref.toml model_linearity --corner ff_hot --at vddh=3.0`. The trip check runs one tap with `signoff sim signoff/emeref.toml tripcheck --corner tt --at tap=31`. The conversion control logic runs its bench and reset test with `signoff sim signoff/emeref.toml logic --corner tt`, and the OpenROAD flow with `signoff sim signoff/emeref.toml flow --corner tt`. The design benches that no row uses (preamp, select, bias, decision, sampler, ladder, clockgen, steer, swap, acquisition, kick, msbstep, trippoint) are run this way, and their results are in the design notes. `make layout` draws the slice, and `signoff run signoff/slice.toml` signs it off alone. `benches/crossed.toml` holds 13 crossed corners (for example fast and cold, or slow transistors with fast passives) for the same design benches, run with `signoff sim benches/crossed.toml BENCH --corner NAME` and never in CI. It has no rows, so it is not a sign-off configuration.

`bash .ci/run` installs the Python packages into `build/venv`, builds every netlist and the slice layout, runs the tests and both sign-off configurations side by side (`signoff/slice.toml` and `signoff/emeref.toml`, with their logs in `build/logs`), and prints the pending list. After it, `make plots` draws the datasheet's plots into `doc/` from the sign-off run in `build/signoff/emeref`.

## Sign-off

The project needs the `signoff` command of the machine image. It runs every bench at the corners of the locked limits, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list `signoff/pending`, which gives the reason and, where measured, the figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells (sampler, ladder, slice and its parts, bias, clockgen, steer) and the project's MOS symbols, which carry junction areas |
| layout | Magic script of the slice and the step that adds the EXTBlock layer to its GDS |
| spice | the converter, hand-written above the leaf cells |
| benches | ngspice testbenches and the shared bench network, under benches/model the deck templates of the model's block simulations, under benches/logic the SystemVerilog benches of the control logic, and the crossed corners |
| rtl | the conversion control logic emeref_ctrl in SystemVerilog |
| flow | the OpenROAD flow script of emeref_ctrl, its configuration, constraints and timing script |
| emeref | Python measurement code: the staircase decoder and the centre table, the model (`model.py`) with its block simulations (`blocks.py`), the trip check (`tripcheck.py`), and the logic bench (`logic.py`) with its vectors from the model (`vectors.py`) |
| tests | tests and their cases, and the planted faults under tests/faults |
| tools | generator of the ladder schematic, the datasheet's plots (staircase, linearity, offset, layout), the CPU table of a sign-off run, and the comparison of staircase records against a reference run |
| signoff | sign-off configurations of the converter and the slice, locked limits and the pending list |
| doc | datasheet, design review and design notes, and the plots |
