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

Every figure below comes from the schematic with estimated wire loads, in the run of `bash .ci/run` on a clean clone, which ends SIGNOFF OPEN. Nothing is extracted yet, and the model, the conversion control logic and the layout do not exist yet.

| Row | Result | Limit | Run (all on the schematic) | State |
|---|---|---|---|---|
| staircase_typical | 0 of 64 centres wrong | 0 | `signoff run signoff/emeref.toml`, tt, 8 segments | met |
| staircase_corners | 0 of 64 centres wrong at every corner | 0 | same run, tt, ss_cold, ss_hot, ff_hot | met |
| staircase_mismatch | largest code error 1 | 1 | same run, tt, 4 samples of 8 segments | met |
| power | 5.35 mW (both supplies and the ladder) | 8 mW | same run, tt | met |
| offset_sigma | 3.24 mV at ff_hot, vref 0.2125 V (2.05 to 3.24 mV over 12 points) | 2.5 mV | same run, 30 samples at every corner and three taps | missed, pending |
| offset_sigma_stretch | 3.24 mV | 2.0 mV | same run | missed (stretch) |
| resolve | 2.28 ns at ss_cold, vddh 3.6 V | 4 ns | same run, every corner, vddh 3.0 and 3.6 V | met |
| trip_history (own row) | 0.063 mV at ss_cold, vddh 3.0 V | 1 mV | same run, ss_cold and ss_hot, vddh 3.0 and 3.6 V | met |
| dnl_3sigma, inl_3sigma, missing_codes, sndr, trip_agreement | not measured, the model is not built | | | pending |
| logic and flow rows | not measured, the control logic is not written | | | pending |

The staircase at tt is plotted in `doc/staircase_tt.png`, made by `tools/plot_staircase.py` from the eight tt segment records of an earlier `signoff run signoff/emeref.toml` of the same circuit.

| Cost | Measured | Aim |
|---|---|---|
| one staircase segment | 4.7 CPU minutes with four other runs on the machine, median 7.4 in the sign-off run with eight | 4 CPU minutes |
| whole CI (`bash .ci/run` on a clean clone) | 59.5 and 64.7 minutes on 8 cores in two runs (445 and 485 CPU minutes) | 60 minutes |

The segment is over its aim, and CI lies at its aim, once just under and once over. The 32 kit flip-flops that load d0 to d31 in the bench network hold as many transistors as the 32 slices, and a segment without them took 3.5 CPU minutes.

The figures of the sign-off run in CI are printed by `signoff run signoff/emeref.toml`, and the items that are not met yet are listed in `signoff/pending`.

## Getting started

You need the tools of the chip machine image (xschem, ngspice with the IHP OSDI models, the `signoff` command) and the SG13G2 PDK under `$PDK_ROOT`. The first command builds the netlists and the Python environment and runs the eight segments of the staircase on transistors at the typical corner, which prints the codes of all 64 centres and the power. The second runs the tests of the Python decoder.

```
make staircase
make test
```

One bench at one corner runs with `signoff sim signoff/emeref.toml BENCH --corner CORNER`, for example `resolve` at `ss_cold`. The design benches that no row uses (preamp, select, bias, decision, sampler, ladder, clockgen, steer, swap, acquisition, kick, msbstep) are run this way, and their results are in the design notes.

`bash .ci/run` installs the Python packages into `build/venv`, builds every netlist, runs the tests and the whole sign-off, and prints the pending list.

## Sign-off

The project needs the `signoff` command of the machine image. It runs every bench at the corners of the locked limits, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list `signoff/pending`, which gives the reason and, where measured, the figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells (sampler, ladder, slice and its parts, bias, clockgen, steer) and the project's MOS symbols, which carry junction areas |
| spice | the converter, hand-written above the leaf cells |
| benches | ngspice testbenches and the shared bench network |
| emeref | Python measurement code (the staircase decoder) |
| tests | decoder tests and their cases |
| tools | generator of the ladder schematic |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | design review and design notes |
