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

The slice is drawn (`layout/slice.tcl`, plotted in `doc/slice_layout.png`) and every converter bench simulates its extracted netlist, with the other blocks as schematics with estimated wire loads. Every figure below comes from one run of `bash .ci/run` on a clean clone of commit d6d57e3, with the figures of `signoff run signoff/slice.toml` and `signoff run signoff/emeref.toml`. That run ended SIGNOFF PASS for the slice and SIGNOFF FAIL for the converter, because two rows that had been met on the schematic (staircase_mismatch and trip_history) failed on the extracted slice and were not yet on the pending list. They are listed now, with the reasons below. A second clean-clone run, of commit e4dfe91, which adds those two rows to the pending list, exited 0 in 60 minutes (456 CPU minutes) and ended SIGNOFF PASS for the slice and SIGNOFF OPEN for the converter. The model, the conversion control logic and the datasheet do not exist yet.

| Row | Result | Limit | Run | Netlist | State |
|---|---|---|---|---|---|
| staircase_typical | 0 of 64 centres wrong | 0 | `signoff run signoff/emeref.toml`, tt, 8 segments | extracted slice | met |
| staircase_corners | 0 of 64 centres wrong at every corner | 0 | same run, tt, ss_cold, ss_hot, ff_hot | extracted slice | met |
| staircase_mismatch | largest code error 0 in the 30 runs that finished; 2 of 32 runs stopped with 'timestep too small' | 1 | same run, tt, 4 samples of 8 segments | extracted slice | unmet (no value), pending |
| power | 5.49 mW (5.485 to 5.494 over the segments) | 8 mW | same run, tt | extracted slice | met |
| offset_sigma | 1.97 mV at ff_hot, vref 0.9875 V (1.51 to 1.97 mV over 12 points) | 2.5 mV | same run, 30 samples at every corner and three taps | extracted slice | met |
| offset_sigma_stretch | 1.97 mV | 2.0 mV | same run | extracted slice | met (stretch) |
| offset_sigma_low_vddh (own row) | 1.88 mV at ff_hot, 1.59 mV at ss_hot, vddh 3.0 V, vref 0.2125 V | 2.5 mV | same run, 30 samples | extracted slice | met |
| resolve | 3.40 ns at ss_cold, vddh 3.6 V (0.76 to 3.40 ns) | 4 ns | same run, every corner, vddh 3.0 and 3.6 V | extracted slice | met |
| resolve (slice alone) | 3.39 ns at ss_cold, vddh 3.6 V | 4 ns | `signoff run signoff/slice.toml`, same corners | extracted slice | met, with DRC clean, LVS matched and both planted faults caught |
| trip_history (own row) | 1000 mV (search failed) at ss_cold, vddh 3.6 V; 0.0305 to 0.094 mV at the other three points | 1 mV | `signoff run signoff/emeref.toml`, ss_cold and ss_hot, vddh 3.0 and 3.6 V | extracted slice | unmet, pending |
| dnl_3sigma, inl_3sigma, missing_codes, sndr, trip_agreement | not measured, the model is not built | | | | pending |
| logic and flow rows | not measured, the control logic is not written | | | | pending |

The staircase at tt is plotted in `doc/staircase_tt.png`, made by `tools/plot_staircase.py` from the eight tt segment records of a sign-off run of the first cut, before the slice was drawn.

## Simulation time

The clean-clone CI run of commit d6d57e3 took 67 minutes on 8 cores and 474 CPU minutes (`time bash .ci/run`), against the aim of 30 minutes and 240 CPU minutes, so CI is at more than twice its aim. The table gives the wall time of each single-threaded simulation, read from the file times of its run folder by `tools/cpu_table.py`, with eight runs on the machine's 8 cores. The staircase dominates. A segment on the extracted slice costs about 1.3 times the same segment on the schematic when both run side by side, and the rest of the rise comes from running eight at once.

| Row or check | Runs | CPU minutes | Budget |
|---|---|---|---|
| staircase (4 corners and 4 mismatch samples, 8 segments each) | 64 | 431.6 (median 6.61 a run) | 141 (2.2 a run) |
| offset (offset_sigma and offset_sigma_low_vddh) | 420 | 48.4 (median 0.11 a run) | 34 (0.08 a run) |
| resolve, converter configuration | 8 | 4.7 | 5, with the slice's |
| resolve, slice configuration, with its two planted faults | 8 | 6.5, faults not counted | |
| trip history | 4 | 12.0 (median 3.02 a run) | 2 (0.5 a run) |
| model, tripcheck, logic, flow | | not built | 46 |
| total of the runs | 504 | 503.3 | 240 |

## Getting started

You need the tools of the chip machine image (xschem, Magic, KLayout, ngspice with the IHP OSDI models, the `signoff` command) and the SG13G2 PDK under `$PDK_ROOT`. The first command builds the netlists, the slice layout and the Python environment, and runs the eight segments of the staircase on transistors at the typical corner, one segment a core. It prints a summary for each segment and then a table of all 64 centres with the code read and the held input's error in mV. On 8 cores it took 10.5 minutes (59 CPU minutes, with two other simulations on the machine), measured on the slice layout before its routing was made symmetric. The second runs the tests of the Python decoder and the centre table.

```
make staircase
make test
```

One bench at one corner runs with `signoff sim signoff/emeref.toml BENCH --corner CORNER`, for example `resolve` at `ss_cold`. The design benches that no row uses (preamp, select, bias, decision, sampler, ladder, clockgen, steer, swap, acquisition, kick, msbstep, trippoint) are run this way, and their results are in the design notes. `make layout` draws the slice, and `signoff run signoff/slice.toml` signs it off alone.

`bash .ci/run` installs the Python packages into `build/venv`, builds every netlist and the slice layout, runs the tests and both sign-off configurations (`signoff/slice.toml`, then `signoff/emeref.toml`), and prints the pending list.

## Sign-off

The project needs the `signoff` command of the machine image. It runs every bench at the corners of the locked limits, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list `signoff/pending`, which gives the reason and, where measured, the figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells (sampler, ladder, slice and its parts, bias, clockgen, steer) and the project's MOS symbols, which carry junction areas |
| layout | Magic script of the slice and the step that adds the EXTBlock layer to its GDS |
| spice | the converter, hand-written above the leaf cells |
| benches | ngspice testbenches and the shared bench network |
| emeref | Python measurement code (the staircase decoder and the centre table) |
| tests | tests and their cases, and the planted faults under tests/faults |
| tools | generator of the ladder schematic, plots of the staircase and the layout |
| signoff | sign-off configurations of the converter and the slice, locked limits and the pending list |
| doc | design review and design notes |
