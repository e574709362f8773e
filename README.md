# emeref

emeref is a 6-bit, 20 MS/s flash ADC hard macro on IHP SG13G2. It digitizes the sensed output voltage of a buck converter inside a digital control loop, so it is built to ship untrimmed with no missing codes. A midpoint comparator decides the MSB after the falling clock edge, and the MSB then switches one half of the reference ladder onto 31 LSB comparators that see the same held input. The converter needs 32 comparator slices instead of the 63 of a plain flash, at the cost of half a clock of latency.

```
 vin --[1k]--> sampler --vhold--+--> slice 0  (T32, T32) --d0--> steer --sel, selb--+
                    ^           +--> slice 1  (T1, T33)  --d1---------------------->|
 clk --> clockgen --+ trk       +--> ...                                            |
            |  stb_msb, stb_lsb +--> slice 31 (T31, T63) --d31--------------------->|
 vrefp, vrefn --> ladder T1..T63 --> tlo, thi of every slice
 vddh --> bias --vbias--> preamp tails
```

Code n has its centre at 0.2 V + (n + 0.5) x 12.5 mV. Slice 0 sets transition 32, and LSB slice j sets transitions j and 32 + j. The output code is 32 x d0 plus the number of LSB slices that read 1, after a majority of three neighbours.

## Ports

| Port | Direction | Function |
|---|---|---|
| vin | input | analog input, 0.2 to 1.0 V, driven through 1 kOhm |
| vrefp, vrefn | input | ladder references, 1.0 V and 0.2 V, driven through 5 Ohm |
| clk | input | 20 MHz conversion clock, 45 to 55 % duty, hold at the falling edge |
| test_en, msb_force | input | test mode: the select lines follow msb_force instead of slice 0 |
| d0 | output | MSB, valid 20 ns after the falling edge |
| d1 to d31 | output | LSB thermometer, valid 20 ns after the rising edge |
| vdd | supply | 1.2 V (1.08 to 1.32 V), every block but the preamps |
| vddh | supply | 3.3 V (3.0 to 3.6 V), preamps and bias |
| vss | supply | ground |

## Results

The slice is drawn (`layout/slice.tcl`, plotted in `doc/slice_layout.png`) and every converter bench simulates its extracted netlist, with the other blocks as schematics with estimated wire loads. The rows below come from one run of `bash .ci/run` on a clean clone of commit aa0daca, which ran `signoff run signoff/slice.toml` and `signoff run signoff/emeref.toml` side by side and ended SIGNOFF PASS for the slice and SIGNOFF OPEN for the converter, with 88 tests passed. The linearity rows come from the model, fed by its own block simulations of the extracted slice and the schematic blocks at each corner. The conversion control logic and the datasheet do not exist yet.

| Row | Result | Limit | Run | Netlist | State |
|---|---|---|---|---|---|
| staircase_typical | 0 of 64 centres wrong | 0 | `signoff run signoff/emeref.toml`, tt, 8 segments | extracted slice | met |
| staircase_corners | 0 of 64 centres wrong at every corner | 0 | same run, tt, ss_cold, ss_hot, ff_hot | extracted slice | met |
| staircase_mismatch | largest code error 0 in all 32 runs | 1 | same run, tt, 4 samples of 8 segments | extracted slice | met |
| power | 5.50 mW (5.486 to 5.496 over the segments) | 8 mW | same run, tt | extracted slice | met |
| offset_sigma | 1.97 mV at ff_hot, vref 0.9875 V (1.51 to 1.97 mV over 12 points) | 2.5 mV | same run, 30 samples at every corner and three taps | extracted slice | met |
| offset_sigma_stretch | 1.97 mV | 2.0 mV | same run | extracted slice | met (stretch) |
| offset_sigma_low_vddh (own row) | 1.88 mV at ff_hot, 1.59 mV at ss_hot, vddh 3.0 V, vref 0.2125 V | 2.5 mV | same run, 30 samples | extracted slice | met |
| resolve | 3.40 ns at ss_cold, vddh 3.6 V (0.76 to 3.40 ns) | 4 ns | same run, every corner, vddh 3.0 and 3.6 V | extracted slice | met |
| resolve (slice alone) | 3.39 ns at ss_cold, vddh 3.6 V (0.76 to 3.39 ns) | 4 ns | `signoff run signoff/slice.toml`, same corners | extracted slice | met, with DRC clean, LVS matched and both planted faults caught |
| trip_history (own row) | 0.094 mV at ss_cold, vddh 3.6 V (0.0305 to 0.094 mV) | 1 mV | `signoff run signoff/emeref.toml`, ss_cold and ss_hot, vddh 3.0 and 3.6 V | extracted slice | met |
| dnl_3sigma | 0.669 LSB at ff_hot (0.575 to 0.669 LSB, standard error 0.031 to 0.035 LSB) | 0.9 LSB | same run, model at every corner, 4000 trials | model, from the extracted slice | met; the planted narrow input pair raises it to 1.70 to 1.91 LSB and is caught |
| inl_3sigma | 0.662 LSB at ff_hot (0.567 to 0.662 LSB, standard error 0.031 to 0.034 LSB) | 0.75 LSB | same run | model, from the extracted slice | met |
| missing_codes | 0 at every corner | 0 | same run | model, from the extracted slice | met |
| inl_3sigma_second_seed, dnl_3sigma_second_seed (own rows) | INL 0.590 LSB, DNL 0.606 LSB at ff_hot | 0.75 LSB, 0.9 LSB | same run, model seed 2 | model, from the extracted slice | met |
| sndr | 35.64 dB at ss_hot (35.64 to 36.19 dB), three sigma below the mean over 100 trials; means 36.37 to 36.87 dB | 36 dB | same run | model, from the extracted slice | missed (stretch), on the pending list |
| trip_agreement | 0.31 mV at tap 16 (0.03 to 0.31 mV over taps 1, 8, 16, 31, 32, 33, 48, 63) | 1.25 mV | same run, tt, one run a tap | model against the whole converter with the extracted slice | met |
| logic and flow rows | not measured, the control logic is not written | | | | pending |

The model's comparator noise is an estimate from .noise of the preamp in the extracted slice, from the model runs of the same `signoff run signoff/emeref.toml`: 139 uV rms at tt and 181 uV rms at ss_hot, input-referred.

The design benches that no row reads give these figures, each from one `signoff sim` run named in the design notes:

| Figure | Result | Budget | Run | Netlist |
|---|---|---|---|---|
| Converter trip points at taps 1, 31, 32, 33 and 63, stepping up and down, against the tap node | -0.36 to +0.35 mV at tt, -0.67 to +0.27 mV at ss_cold; every sweep monotonic | 0.9 mV | `trippoint --corner tt,ss_cold --at center_mv=0` (0.5 mV steps; tap 1 at ss_cold again in 0.1 mV steps) | extracted slice |
| Held input before the LSB strobe against before the MSB strobe (tap swap) | 0.088 mV | 0.5 mV | `kick --corner tt` | extracted slice |
| Step of vhold at the MSB strobe and at the LSB strobe | 0.61 mV and 3.67 mV | none; the trip points carry their effect | `kick --corner tt` | extracted slice |
| Held input of the second conversion after a full-scale step, 45 % clock | 0.31 LSB at ss_cold, 0.54 LSB at ss_hot; every second conversion reads the right code | 0.5 LSB | `acquisition --corner ss_cold,ss_hot` | extracted slice |
| Preamp residue at the LSB strobe after a half-range tap swap, 55 % clock | +2.44 mV (T1 to T33) and -3.04 mV (T63 to T31) at ss_hot, input-referred, 0.24 LSB at worst; the model carries it into SNDR | none; the time constant's 2 ns budget would remove most of it | `swap --corner ss_hot --at duty=0.55` | extracted slice |
| Preamp output time constant | 2.57 to 3.19 ns at the four locked corners; 2.10 to 2.63 ns with the preamp outputs rerouted, a layout not kept because it slowed the hold node | 2 ns | `preamp` at each locked corner | extracted slice |
| Slice 0's preamp output at its strobe against its settled value, and d1 | within 0.19 mV (input-referred); d1 4.69 to 7.89 ns, 1.8 to 2.5 time constants | 0.9 mV of systematic shift; d1 at least three time constants | `msbstep` at each locked corner | extracted slice |
| Blocks at 13 crossed corners (`signoff/crossed.toml`, outside CI) | every block works; preamp gain 4.84 at one crossing, sampler pedestal change 1.13 mV at two, preamp time constant 2.45 to 3.18 ns at all | gain 5, 1 mV, 2 ns | one run of each block's shortest bench at each crossing | extracted slice for preamp, resolve and decision, schematic for the rest |

The staircase at tt is plotted in `doc/staircase_tt.png`, made by `tools/plot_staircase.py` from the eight tt segment records of a sign-off run of the first cut, before the slice was drawn.

## Simulation time

The clean-clone CI run of commit aa0daca took 88.6 minutes on 8 cores, against the plan's 70 minutes and the specification's aim of 30, with 590.3 CPU minutes of simulation against 240. The earlier run of commit 4196cbf, without the model and the trip check, took 91.1 minutes and 695.8 CPU minutes. The staircase now integrates with Gear and trtol=14, chosen against 20 ps runs with the tolerance of its row (design notes, "Staircase integration against its row"), and costs 0.61 of its earlier time. The model and the trip check are both over their budgets, and the model's fault reruns it at four corners. The table gives the wall time of each single-threaded simulation, read from the file times of its run folder by `tools/cpu_table.py`, with eight runs on the machine's 8 cores. The fault runs are not in it: the narrow-pair fault reran the model at four corners in 12.5 minutes of wall time at the end of the run. From the CPU total, CI would take about 110 minutes on 6 cores and would not fit its 120 minutes on 5 or fewer (an estimate, not a run).

| Row or check | Runs | CPU minutes | Budget (plan, eight runs side by side) |
|---|---|---|---|
| staircase (4 corners and 4 mismatch samples, 8 segments each) | 64 | 379.9 (median 5.92 a run) | 288 (4.5 a run) |
| offset (offset_sigma and offset_sigma_low_vddh) | 420 | 44.7 (median 0.11 a run) | 42 (0.1 a run) |
| resolve, converter configuration | 8 | 4.1 | 19, with the slice's and its faults |
| resolve, slice configuration | 8 | 8.5, its two planted faults not counted | |
| trip history | 4 | 14.5 (median 3.78 a run) | 14 |
| model (four corners and the second seed at ff_hot) | 5 | 55.7 (median 11.5 a run) | 32 with its fault (4 a run) |
| tripcheck (eight taps) | 8 | 82.8 (median 10.4 a run) | 56 (7 a run) |
| logic, flow | | not built | 15, with the slice layout |
| total of the runs | 517 | 590.3 | 470 |

## Getting started

You need the tools of the chip machine image (xschem, Magic, KLayout, ngspice with the IHP OSDI models, the `signoff` command) and the SG13G2 PDK under `$PDK_ROOT`. The first command builds the netlists, the slice layout and the Python environment, and runs the eight segments of the staircase on transistors at the typical corner, one segment a core. It prints a summary for each segment and then a table of all 64 centres with the code read and the held input's error in mV. On 8 cores it took 10.5 minutes (59 CPU minutes, with two other simulations on the machine), measured on the slice layout before its routing was made symmetric. The second runs the tests of the Python decoder, the centre table, the model, its block simulations and the trip check.

```
make staircase
make test
```

One bench at one corner runs with `signoff sim signoff/emeref.toml BENCH --corner CORNER`, for example `resolve` at `ss_cold`. The model runs its block simulations and its Monte Carlo at one corner with `signoff sim signoff/emeref.toml model --corner ff_hot`, and leaves its parameters in `model_parameters.json` in its run folder, where `python -m emeref.model FILE` evaluates them again without simulating. The trip check runs one tap with `signoff sim signoff/emeref.toml tripcheck --corner tt --at tap=31`. The design benches that no row uses (preamp, select, bias, decision, sampler, ladder, clockgen, steer, swap, acquisition, kick, msbstep, trippoint) are run this way, and their results are in the design notes. `make layout` draws the slice, and `signoff run signoff/slice.toml` signs it off alone. `signoff/crossed.toml` holds 13 crossed corners (for example fast and cold, or slow transistors with fast passives) for the same design benches, run with `signoff sim signoff/crossed.toml BENCH --corner NAME` and never in CI. It has no rows, so nothing in it is judged.

`bash .ci/run` installs the Python packages into `build/venv`, builds every netlist and the slice layout, runs the tests and both sign-off configurations side by side (`signoff/slice.toml` and `signoff/emeref.toml`, with their logs in `build/logs`), and prints the pending list.

## Sign-off

The project needs the `signoff` command of the machine image. It runs every bench at the corners of the locked limits, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list `signoff/pending`, which gives the reason and, where measured, the figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells (sampler, ladder, slice and its parts, bias, clockgen, steer) and the project's MOS symbols, which carry junction areas |
| layout | Magic script of the slice and the step that adds the EXTBlock layer to its GDS |
| spice | the converter, hand-written above the leaf cells |
| benches | ngspice testbenches and the shared bench network, and under benches/model the deck templates of the model's block simulations |
| emeref | Python measurement code: the staircase decoder and the centre table, the model (`model.py`) with its block simulations (`blocks.py`), and the trip check (`tripcheck.py`) |
| tests | tests and their cases, and the planted faults under tests/faults |
| tools | generator of the ladder schematic, plots of the staircase and the layout, the CPU table of a sign-off run, and the comparison of staircase records against a reference run |
| signoff | sign-off configurations of the converter and the slice, locked limits and the pending list |
| doc | design review and design notes |
