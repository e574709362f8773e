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

Every figure below comes from the schematic with estimated wire loads. Nothing is extracted yet, and the model, the conversion control logic and the layout do not exist yet.

RESULTS_TABLE

The figures of the sign-off run in CI are printed by `signoff run signoff/emeref.toml`, and the items that are not met yet are listed in `signoff/pending`.

## Getting started

You need the tools of the chip machine image (xschem, ngspice with the IHP OSDI models, the `signoff` command) and the SG13G2 PDK under `$PDK_ROOT`. The first command runs segment 4 of the staircase (codes 32 to 39) on transistors at the typical corner and prints its codes. The second runs the tests of the Python decoder.

```
make netlists && signoff sim signoff/emeref.toml staircase --corner tt --at segment=4 --samples 0
make test
```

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
