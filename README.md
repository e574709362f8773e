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

The slice is drawn (`layout/slice.tcl`, plotted in `doc/slice_layout.png`) and every converter bench simulates its extracted netlist, with the other blocks as schematics with estimated wire loads. Every figure below comes from the run of `bash .ci/run` on a clean clone of the commit that recorded them, RUN_NAME, which ends SIGNOFF OPEN. The model, the conversion control logic and the datasheet do not exist yet.

| Row | Result | Limit | Run | Netlist | State |
|---|---|---|---|---|---|
RESULT_ROWS

The staircase at tt is plotted in `doc/staircase_tt.png`, made by `tools/plot_staircase.py` from the eight tt segment records of a sign-off run of the first cut, before the slice was drawn.

## Simulation time

CI_TEXT

| Row or check | Runs | CPU minutes | Budget |
|---|---|---|---|
CPU_ROWS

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
