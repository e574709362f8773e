Design notes
============

These notes record how emeref was sized, every design failure met on the way with its cause and fix, and the runs that answer the design review. They are simulated in ngspice with the PDK's PSP and r3_cmc models through ``signoff sim signoff/emeref.toml BENCH --corner CORNER``. The sections up to "Maximum time step" describe the first cut, simulated on the schematic with estimated wire loads. The sections from "Second cut of the slice" on describe the slice with unit devices and its layout, and each figure there says whether the schematic or the extracted slice made it.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Block
     - Design
   * - sampler
     - lv transmission gate, NMOS 16/0.3 um and PMOS 24/0.3 um, with dummies of 0.73 and 0.77 times the main widths on the hold side. Hold capacitor of 30 x 30 um cap_cmim (1.35 pF), 100 fF of estimated wire on vhold. The slices add about 2.1 pF of gate, so the hold node is 3.6 to 4.0 pF.
   * - ladder
     - 64 rppd units of 6 x 2.04 um (100 Ohm each, 6.4 kOhm in all), 30 fF of estimated wire on each tap, four 31 x 31 um cap_cmim (5.8 pF) on each reference pin. The schematic is written by ``tools/ladder_sch.py``.
   * - slice
     - Preamp with an hv PMOS pair of 44/0.5 um (22 um2), rppd loads of 1 x 146 um (37.7 kOhm) and a 16/2 um tail of 23.5 uA. A twin preamp of the same size faces the other tap. PMOS-input StrongARM with a 3/0.5 um input pair, NOR SR latch, and a 2 x 2 crossbar of NMOS 2/0.5 um and PMOS 4/0.3 um select switches.
   * - bias
     - 40/2 um hv PMOS diode into an rppd of 1 x 146 um, 58 uA (0.19 mW), 20 x 20 um cap_cmim from vbias to vddh. It starts with vddh ramped from 0 V and needs no start-up aid.
   * - clockgen
     - Kit cells only. Twelve dlygate4sd3 cells give d1 and eight give d2. The LSB strobe is high from the rising edge until d2, the MSB strobe is held by a NAND latch from d1 until the rising edge plus d2, and track waits until both strobes have fallen. Every output pair leaves through a splitter whose inner nodes are tied by cross-coupled inverters.
   * - steer
     - Kit mux2 for the test path, splitter with cross-coupled inverters and inv_16 drivers on sel and selb, 0.3 pF of estimated wire on each line.

Design failures
---------------

Preamp load voltage 0.87 V at tt
   The bias diode and the tail had the same size, so the tail carried the whole bias current of about 44 uA. The diode was made 40/2 um against the 16/2 um tail, which sets the tail to 23.5 uA and the load voltage to 0.44 V.

Preamp gain below 5 with a 22/1 um pair
   gm/Id was only 7.4 /V at 125 C with 12 uA a device, because the body effect of the n-well on vddh keeps a square device in strong inversion. A 44/0.5 um pair of the same area reaches a gm/Id of about 13 /V hot and a gain of at least 5.1 at every corner and supply.

Select switches at 48 kOhm near 0.55 V at ss_cold
   SG13G2's lv devices have a strong reverse short-channel effect, so the threshold is highest at L = 0.13 um. At ss_cold an NMOS of L = 0.5 um conducts about 17 times more than one of 0.13 um. NMOS 2/0.5 um and PMOS 4/0.3 um bring the worst case to 6.9 kOhm, and the preamp time constant at ss_cold drops from 1.92 to 1.42 ns because the switch no longer adds a pole on the reference gate.

Kick dummies on the latch inputs made the offset worse
   PMOS dummies on stbb at each StrongARM input moved the offset with no mismatch from +0.37/+0.71 mV to -0.7/-1.1 mV (tt/ss_cold). They were removed.

Sampler dead band with L = 0.13 um
   The same reverse short-channel effect gave a transmission gate of 0.13 um a peak of about 69 kOhm um near 0.55 V at ss_cold. Lengths of 0.3 to 0.5 um give the lowest peak, about 27 kOhm um, and 0.3 um needs the least channel charge for a given on-resistance.

Half-size sampler dummies under-cancel
   The first cut (24/36 um main devices, half-size dummies) gave a pedestal from -1.98 mV at 0.2 V to +4.37 mV at 1.0 V at ss_cold. With a 1 kOhm source and a 3.5 pF hold node, the hold side takes 70 to 90 % of the channel charge, not half. Dummies of 0.73 and 0.77 times the main widths, found by a sweep at four corners, and main devices narrowed to 16/24 um bring the pedestal within -0.98 to +0.03 mV.

Complement skew of the clock phases
   Outputs taken straight from the NAND latch, or split by one extra inverter, gave 132 ps of skew between stb_msb and stb_msbb at tt, because the latch outputs switch one after the other. A two- and three-stage splitter with cross-coupled inverters on its inner nodes brings every pair within 27 ps at every corner. The rest comes from the drivers' rise being slower than their fall.

Clock generator operating point at ss_cold
   At ss_cold the operating point of the clock generator failed in gmin and source stepping, with every node at NaN, in every bench that contains it. A 1 Tohm shunt on every node (rshunt, set once for all benches in the sign-off configuration) lets source stepping converge. It draws at most 3.6 pA from any node, far below the smallest bias current in the design.

Staircase too slow at a 100 ps maximum step
   The first staircase segment had not finished after 10 CPU minutes. A 110 ns run counts 4.9 Newton iterations a time point at 28 ms each, because every one of the 2,350 transistors is evaluated at every iteration. A maximum step of 1 ns halves the time points, and the convergence run below shows that it gives the same codes as 20 ps.

Kit flip-flop loads cost a third of the staircase time
   The 32 kit flip-flops that load d0 to d31 in the bench network hold 1,024 transistors, as many as the 32 slices. They stay, because they are the real next stage, and a segment takes 4.7 to 7.4 CPU minutes, over the 4-minute aim.

Comparator offset
-----------------

The offset row misses its limit at 7 of its 12 points. In ``signoff run signoff/emeref.toml`` (30 samples each) the sigma is:

.. list-table::
   :header-rows: 1

   * - Corner
     - vref 0.2125 V
     - vref 0.6 V
     - vref 0.9875 V
   * - tt
     - 2.73 mV
     - 2.50 mV
     - 2.32 mV
   * - ss_cold
     - 2.36 mV
     - 2.21 mV
     - 2.05 mV
   * - ss_hot
     - 2.72 mV
     - 2.53 mV
     - 2.33 mV
   * - ff_hot
     - 3.24 mV
     - 3.02 mV
     - 2.77 mV

The contributions were separated at ff_hot and vref 0.6 V with 30 samples each, by turning off the mismatch of one group of devices (the PDK's mm_ok instance parameter) in a scratch copy of the slice netlist:

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Input pair
     - Sigma
   * - preamp and switches only
     - 44/0.5 um
     - 2.25 mV
   * - latch only
     - 44/0.5 um
     - 1.62 mV
   * - preamp and switches only
     - 88/0.5 um
     - 1.99 mV
   * - preamp and switches only
     - 44/1 um
     - 1.06 mV

Doubling the pair's width barely helps, while doubling its length halves the preamp's share. The PDK draws the length of every hv device with an absolute sigma of 3 nm, not scaled by area, and at L = 0.5 um the threshold roll-off turns that into most of the offset. The plan's 1.35 mV for the pair counted only the threshold term. The rppd loads of 1 x 146 um were checked separately and vary by 0.135 % (30 samples), which is worth about 0.2 mV. The next attempt lengthens the pair to at least 1 um, recovers the gain of 5 at 125 C through the load voltage, and enlarges the StrongARM's cross-coupled devices (1/0.13 and 2/0.13 um now), then checks the hold node and the preamp time constant again.

Design review runs
------------------

Each run below was made once, on the schematic, with ``signoff sim signoff/emeref.toml BENCH --corner CORNER`` and the ``--at`` values given. The converter benches (swap, acquisition, kick, msbstep) contain the whole converter of ``spice/emeref.spice`` in the bench network.

.. list-table::
   :header-rows: 1
   :widths: 8 22 30 25 15

   * - Case
     - Bench and corner
     - Result
     - Budget
     - Verdict
   * - 1
     - ``preamp`` at tt, ss_cold, ss_hot and ff_hot, ``--at vddh=3.0,3.6``
     - gain 5.11 to 7.79 (lowest at ff_hot and ss_hot with vddh 3.0), load voltage 0.375 to 0.509 V, time constant 1.34 to 1.80 ns (highest at ss_cold)
     - gain at least 5, 0.35 to 0.55 V, at most 2 ns
     - met
   * - 2
     - ``sampler`` at ss_cold, ``--at vin=0.2,0.45,0.6,0.63,1.0`` and six more inputs
     - on-resistance at most 1128 Ohm (0.6 V), pedestal -0.78 to -0.03 mV, change 0.75 mV. At tt 268 Ohm
     - 1.5 kOhm at ss_cold, 500 Ohm at tt, 3 mV, 1 mV
     - met
   * - 3
     - ``swap`` at ss_cold, all 32 slices swapping through the test path
     - slice 1's main gate within 0.1 LSB of T33 6.33 ns after msb_force, twin gate within 0.1 LSB of T1 after 1.81 ns. Back again: 2.09 ns and 6.48 ns
     - settled before the LSB strobe, about 13 ns after the select lines move at a 45 % clock
     - met. The taps take 5.7 ns after the select lines move, over the 5 ns of the plan
   * - 4
     - ``msbstep`` at tt, ss_cold, ss_hot and ff_hot, input 3 mV above T32
     - d1 4.68 to 7.88 ns, against preamp time constants of 1.48 (tt), 1.80 (ss_cold), 1.70 (ss_hot) and 1.35 ns (ff_hot) from ``preamp``, so at least 3.3 time constants. Hold step -0.42 to +0.05 mV. Slice 0's preamp output at its strobe lies -0.33 to -0.06 mV (input-referred) from its settled value, the largest at ff_hot and tt. The passed fraction of the hold step is 1.21 at ss_cold and ss_hot, and meaningless at tt (0.16 mV step) and ff_hot (0.05 mV step), where other disturbances of the same size dominate
     - d1 at least three preamp time constants. Slice 0 sees the held value within the 0.07 LSB (0.9 mV) systematic budget
     - met
   * - 7
     - ``acquisition`` at ss_cold with a 45 % clock
     - codes 0 and 63 in turn at every conversion: all 8 conversions wrong, code 0 reads 3 and code 63 reads 58, 58 mV left after one track. Each code held for two conversions: the second conversion is right every time, 0.56 mV and -3.21 mV (0.26 LSB) from the centre
     - full-scale step within 0.5 LSB in two conversions
     - met for two conversions. One conversion is out of reach with a 1 kOhm source and 2.1 pF of slice gates, so the datasheet must state the two-conversion rule
   * - 9
     - ``staircase`` at tt, segment 4, maximum step 20 ps against 1 ns
     - the same 8 codes. The held input at the LSB strobe differs by at most 0.12 mV, and power by 0.002 mW. The 20 ps run took 36 CPU minutes against 6.6 for 1 ns, both with other runs on the machine
     - same codes
     - met. The staircase uses a 1 ns maximum step
   * - 10
     - ``offset`` row, 30 samples at every corner and three taps
     - sigma 2.05 to 3.24 mV over the 12 points, worst at ff_hot and vref 0.2125 V. At tt: 2.73, 2.50 and 2.32 mV at vref 0.2125, 0.6 and 0.9875 V
     - 1.7 mV at the worst corner for end-point INL, 2.5 mV in the row
     - missed, and listed as pending with its figure. See the offset section below
   * - 11
     - ``kick`` at tt, codes 32 and 31 in turn, so the taps swap at every conversion
     - held-input step at the MSB strobe 0.26 to 0.53 mV, across the tap swap 0.31 to 0.53 mV, at the LSB strobe 1.62 mV when the LSB slices decide 0 and 5.08 mV when they decide 1
     - 0.5 mV across the swap, 0.07 LSB (0.9 mV) of systematic shift
     - swap missed by 0.03 mV in one conversion of four. The LSB strobe kick is five times the systematic budget, but it follows the decisions, so it reaches a slice only through its timing against other slices. It goes to the model, and the cascode or neutralisation of the plan is still to be added
   * - R1
     - ``history`` at ss_cold and ss_hot, ``--at vddh=3.0`` and ``3.6``: trip point of slice 20 through the clock generator, after a preset decision 20 mV below and 20 mV above
     - trip shift between the two preset states 0.086 mV (ss_cold, 3.0 V), 0.023 mV (ss_cold, 3.6 V), 0.055 mV (ss_hot, 3.0 V), 0.024 mV (ss_hot, 3.6 V), from an earlier version of the deck with 10 bisection steps and a 200 ns track before the test. The committed deck takes 8 steps after a 100 ns track, and the row trip_history gave 0.063, 0, 0.0625 and 0.0315 mV in the same order in the CI run
     - well below the 6 mV that a reset before the decision would cause
     - met. The slowest decision at 0.5 mV overdrive is 3.18 ns (ss_cold, vddh 3.6 V, latch flipped from the other state), against a reset at 4.21 ns after the rising edge there

The decision times that set d2 come from ``decision`` at ss_cold and ss_hot, ``--at vddh=3.0,3.6``, with 0.5 mV of overdrive on tap 16:

.. list-table::
   :header-rows: 1

   * - Corner
     - vddh
     - d flipped from the other state
     - latch output with d already right
     - d2 of the clock generator
   * - ss_cold
     - 3.0 V
     - 2.03 ns
     - 1.24 ns
     - 4.21 ns
   * - ss_cold
     - 3.6 V
     - 3.18 ns
     - 2.24 ns
     - 4.21 ns
   * - ss_hot
     - 3.0 V
     - 1.67 ns
     - 1.22 ns
     - 5.11 ns
   * - ss_hot
     - 3.6 V
     - 2.35 ns
     - 1.83 ns
     - 5.11 ns

The shortest track is 22.5 ns less d2 and the strobe delay, 17.2 ns at ss_hot with a 45 % clock, in which the sampler settles a one-code step to within 0.135 LSB.

Maximum time step
-----------------

Every transient sets a maximum step. The staircase and acquisition benches use 1 ns, the converter benches that time a single event 200 ps, and the slice benches 20 ps. The staircase step was chosen by running segment 4 at tt once at 20 ps and once at 1 ns: both read codes 32 to 39 right, the held input at the LSB strobe differs by at most 0.12 mV, and power by 0.002 mW. A 2 ns step cut only a tenth of the time points in a 110 ns run, because the 31 LSB latches and the delay lines of the clock generator set the step, not the limit.

A staircase segment simulates 480 ns (a warm-up conversion and eight code centres) and counts about 1,800 time points at 5 Newton iterations each. Each iteration evaluates about 2,350 PSP transistors, 1,024 of them in the 32 flip-flop loads. The run of segment 2 at tt took 4.7 CPU minutes with four other runs on the machine, and the run of segment 4 took 6.6 CPU minutes with six. In the sign-off run of ``signoff run signoff/emeref.toml`` with eight runs at once, the 64 segments took 5.3 to 13.8 minutes each (median 7.4), and the whole run 68 minutes on 8 cores with 465 CPU minutes, with other runs on the machine for its first half. Two runs of CI on a clean clone (``bash .ci/run``) took 64.7 and 59.5 minutes, with 485 and 445 CPU minutes. The segment misses its 4-minute aim, and CI lies at its 60-minute aim. Without the flip-flop loads a segment took 3.5 minutes in the same conditions as the 4.7-minute run.

Second cut of the slice
-----------------------

The kit draws the length and width of a MOS device once per instance, with an absolute sigma (3 nm for sg13_hv and 2 nm for sg13_lv) that does not scale with area, and all fingers of one instance share that draw. Only the threshold and mobility terms scale with area. Every matched pair is therefore netlisted as the unit devices that its common-centroid layout places, each its own instance:

.. list-table::
   :header-rows: 1

   * - Pair
     - First cut
     - Second cut
   * - preamp input pair, main and twin
     - one 44/0.5 um device a side, 4 fingers
     - 8 units of 5.5/0.5 um a side, a cross-quad
   * - StrongARM input pair
     - one 3/0.5 um device a side
     - 2 units of 3/0.5 um a side
   * - StrongARM cross-coupled PMOS
     - one 2/0.13 um device a side
     - 2 units of 1/0.13 um a side
   * - StrongARM cross-coupled NMOS
     - one 1/0.13 um device a side
     - 2 units of 1/0.26 um a side

The sizes of the StrongARM came from a bench of the latch alone, run from a scratch copy that is not committed, driven from DC sources at the preamp's output common mode of 0.44 V, with its offset found by bisection over 60 fixed-seed samples at ff_hot. With the preamp pair already split into units and the latch pairs split as in the table but with the NMOS pair at 1/0.13 um, the latch alone had 8.1 mV of offset. Turning off the mismatch of every group but one (the PDK's mm_ok instance parameter) split it into 3.7 mV from the input pair, 4.4 mV from the cross-coupled PMOS, 6.7 mV from the cross-coupled NMOS and 1.7 mV from the tail and reset switches. The NMOS pair at 1/0.13 um dominated, through the threshold roll-off at the shortest length. At 2 units of 1/0.26 um a side the latch alone fell to 5.7 mV, and because that pair now turns on later, the latch decided a 0.5 mV input in 1.84 ns at ss_cold instead of 2.17 ns. Longer cross-coupled PMOS units (2/0.26 or 1/0.26 um) did not help (6.5 and 6.2 mV). The input units were then widened from 1.5 to 3 um for the decision time of the drawn slice (see below), which also brought the latch alone to 5.2 mV.

Whole-slice runs of the offset bench at ff_hot and vref 0.2125 V, 30 samples on the schematic, carry about 13 % of statistical spread, which made several single comparisons misleading. They gave 1.85 mV with only the preamp pair split (the latch as in the first cut), 2.24 to 2.59 mV with the latch pairs split as well, and 1.76 mV (20 samples) with mismatch in the preamp pair alone. The bench of the latch alone settled the question, because it runs 60 samples in two minutes.

On the extracted slice, in the clean-clone CI run of commit d6d57e3 (``signoff run signoff/emeref.toml``, 30 samples each), the offset sigma meets the 2.5 mV row and the 2.0 mV stretch row at every point. It misses the 1.7 mV that end-point INL needs at ff_hot and at tt with vref 0.9875 V, so end-point INL stays at risk until the model measures it.

.. list-table::
   :header-rows: 1

   * - Corner
     - vref 0.2125 V
     - vref 0.6 V
     - vref 0.9875 V
   * - tt
     - 1.61 mV
     - 1.63 mV
     - 1.71 mV
   * - ss_cold
     - 1.51 mV
     - 1.54 mV
     - 1.54 mV
   * - ss_hot
     - 1.59 mV
     - 1.59 mV
     - 1.68 mV
   * - ss_hot, vddh 3.0 V
     - 1.59 mV
     -
     -
   * - ff_hot
     - 1.80 mV
     - 1.85 mV
     - 1.97 mV
   * - ff_hot, vddh 3.0 V
     - 1.88 mV
     -
     -

The mean offset lies within 0.83 mV of zero at every point. Before the routing of the slice was made symmetric, the same rows on the extracted slice gave 1.47 to 2.28 mV with means of -0.7 to -2.8 mV, from the 4.4 fF more on reset than on set and from the unequal coupling of vhold to the two preamp halves.

Drawn slice
-----------

The slice is drawn by ``layout/slice.tcl`` in Magic, from the kit's device generators, and signed off by ``signoff run signoff/slice.toml`` (DRC in the kit's KLayout deck, LVS with netgen, extraction of capacitance, and the resolve row on the extracted slice). It is 40.0 um wide and 187.09 um high, so 32 slices line up along a 1280 um row, and vhold, sel, selb, stb and stbb cross it as horizontal Metal3 straps. From the top down it holds the preamp inside its guard ring, the load resistors, the StrongARM and SR latch in two rows, and the selector. The main and twin preamp pairs are cross-quads side by side (ABBA over BAAB, a dummy gate at each row end), the StrongARM's three pairs are ABBA, the four load resistors are two series segments of 73 um each, interdigitated in a common-centroid order, and a p+ guard ring on vss surrounds the vddh well. Magic extracts every placed unit as its own device, so the extracted slice keeps the 32 preamp units, 4 input units and 8 cross-coupled units of the schematic as separate instances with their own mismatch draws. LVS merges them only for the comparison.

The extracted slice carries more wiring than the first cut's estimates, most of all on the preamp outputs (37.9 and 37.1 fF on pre_p and pre_m against 10 fF, see "Preamp outputs loaded by their routing") and the StrongARM outputs (11.0 and 15.4 fF on set and reset against 3 fF). The estimated wire loads inside the slice were removed from its schematic, because the extracted netlist replaces them and LVS refuses ideal capacitors. The estimates on vhold, the ladder taps and the select lines stay at the converter level.

Layout failures
^^^^^^^^^^^^^^^

Gate via too close to the contacts (M2.b)
   On the 0.5 um wide lv devices the kit's gate via sat too close to the source and drain vias. The gate via is now drawn beside the poly contact, with its own Metal2 end cap (M2.c1) and its Metal1 kept away from the diffusion contacts (M1.b).

Metal4 columns off grid (M4.b, M4.e)
   Hand-placed Metal4 columns for the symmetric nets fell between the grid positions of the automatic ones. Grid positions within one pitch of a hand-placed column are now kept free.

Well ties too far (LU.a)
   hv PMOS lay more than 20 um from a well tie. A second hv well tap was added under the quads.

Resistors missing in LVS
   Magic writes rppd without the EXTBlock layer (111/0). ``layout/extblock.py`` adds it to the GDS.

Selector well floating in LVS
   Its tap was out of reach of the vdd column, which is now placed inside the tap.

Resolve too slow on the extracted slice
   The first extracted slice decided 6.25 mV in 5.5 ns at ss_cold with vddh 3.6 V, and missed decisions there, because set and reset carried 25 and 22 fF of wiring with 8.5 fF between them. With those capacitors deleted in a scratch copy the same run gave 2.34 ns. The SR latch, the cross pairs and the inputs were regrouped in two short rows and the selector moved to its own row, which gave 3.99 ns. With the cross-coupled NMOS at 1/0.26 um the figure was 4.08 ns. Input units of 3 um instead of 1.5 um bring it to 3.43 ns.

No decision at ff_hot with vddh 3.0 V
   The latch always decided the same way, because reset carried more capacitance than set. Matched track lengths and an SR latch with both inputs in the middle fixed it. Reset still carries 4.4 fF more than set.

Resolve bench blind to a missing decision
   When the latch never decided, ngspice stopped on a vector that did not exist instead of printing 25 ns, so the planted select-line fault was not caught. The deck now sets the decision time to zero before the measure, so a missing decision prints 25 ns.

Preamp outputs loaded by their routing
   On the extracted slice the preamp output time constant is 2.57 (ff_hot) to 3.19 ns (ss_hot) at the locked corners (``signoff sim signoff/emeref.toml preamp --corner CORNER``), against the plan's 2 ns and 1.15 to 1.60 ns on the schematic. Each output carries 37 fF of extracted capacitance: 11.2 fF to the other output, which counts twice for a differential signal, 16 fF to tail_main, and the rest to the supplies. The loads sit between the preamp and the latch, so pre_m and pre_p run about 120 um down Metal4 columns 1.4 um apart, and on adjacent tracks in both quad channels and in the latch channel. Three changes to ``layout/slice.tcl`` were made and measured in turn, each with DRC and LVS clean (time constants at tt, ss_cold, ss_hot and ff_hot):

   - the loads moved above the preamp, so that the two columns run from the loads through the quads to the latch, about 60 um: 2.64, 2.99, 3.00 and 2.40 ns;
   - a tail track between the pre_m and pre_p tracks in both quad channels, and stbb between them in the latch channel: 2.43, 2.77, 2.77 and 2.21 ns;
   - the two columns 4.2 um apart instead of 1.4 um: 2.31, 2.63, 2.63 and 2.10 ns, and 2.005 to 2.63 ns at the 13 crossings (``signoff sim benches/crossed.toml preamp --corner NAME``).

   After the third change each output carried about 30 fF, 3.3 fF of it between them and 16.5 and 18.5 fF to tail_main, most of that inside the cross-quads, where every drain strip and its Metal2 stub run beside a source. The extracted units also have 1.87 um2 of drain area each, against the 1.045 um2 of the schematic. That layout slice signed off (``signoff run signoff/slice.toml``: DRC clean, LVS matched, resolve 3.41 ns, both planted faults caught), and the slice's offset sigma at ff_hot fell to 1.43 to 1.80 mV (30 samples at each of the three taps). It was not kept, for two reasons found in the converter benches:

   - With the loads above the preamp, the vhold and vbias columns cross the load row, which put 47.2 fF on vhold in each slice instead of 41.1 fF, about 0.2 pF more on the hold node. ``signoff sim signoff/emeref.toml acquisition --corner ss_hot`` then left the two conversions after a step to code 63 at -88.15 and -7.98 mV from the centre, against -81.05 and -6.72 mV, so the second conversion read 62.
   - Moving the columns changed the balance of vhold's coupling to pre_p against pre_m (1.345 against 1.301 fF, where it had been 1.170 against 1.206 fF), and the tap-swap figure of ``kick --corner tt`` rose from 0.088 to 0.447 mV, against 0.5 mV. Shortening the vhold compensation track by 0.3 um brought the extracted balance back to 1.260 against 1.301 fF, but the kick bench was not run on it.

   The slice keeps its earlier layout, so the time constant misses 2 ns at every locked corner and d1 (4.69 ns at ff_hot to 7.89 ns at ss_hot, ``msbstep``) spans 1.8 to 2.5 time constants against three. Both budgets are on the pending list. What the rule on d1 protects was measured directly on the kept layout: ``signoff sim signoff/emeref.toml msbstep --corner CORNER`` at tt, ss_cold, ss_hot and ff_hot puts slice 0's preamp output at its strobe within 0.19 mV (input-referred, at tt) of its settled value, with hold steps of -0.42 to +0.05 mV, against the 0.9 mV budget of systematic shift. The next attempt keeps the vhold strap next to the quads, for example with the loads above the preamp and the vhold strap moved below them, or keeps the loads where they are and takes only the second and third changes, and then trims the vhold compensation tracks against the kick bench.

Rows missed on the extracted slice, and their fixes
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

staircase_mismatch
   Two of the 32 mismatch runs at tt stopped with 'timestep too small'. Sample 4 of segment 2 stopped at 29.6 ns: the operating point leaves every SR latch metastable (the singular-matrix warning and gmin stepping at the start of every run), and with 1 ns steps the trapezoidal rule turned their regeneration into a step-to-step alternation that roughly doubled each step. Sample 1 of segment 3 stopped at 158 ns, after a rising clock edge, with the trapezoidal rule ringing on clk and the latch outputs. The staircase now starts every SR latch with d low from a ``.nodeset`` and integrates with Gear. Both runs then read every code right (largest code error 0, held input within 0.27 mV of its centre). Against a 20 ps trapezoidal run of segment 4 on the extracted slice, Gear at 1 ns keeps the codes, the held input within 0.07 mV at tt and ss_cold and power within 0.001 mW, where the trapezoidal rule at 1 ns moved the held input by 0.13 mV. Gear costs about 30 % more, 8.8 to 9.3 CPU minutes a segment at tt with eight or nine runs on the machine. The acquisition bench got the same two changes. With them and the ten-cell d2, ``signoff sim signoff/emeref.toml acquisition --corner ss_cold,ss_hot`` (codes 0 and 63, each held for two conversions, 45 % clock) reads the first conversion after each full-scale step wrong, as the two-conversion rule expects, and the second right. The held input of the second conversion lies within 3.86 mV (0.31 LSB) of its centre at ss_cold and 6.73 mV (0.54 LSB) at ss_hot, against 0.5 LSB. The bench had run only at ss_cold before (0.26 LSB on the schematic of the first cut), so the share of the ten-cell d2, which shortens the track at ss_hot by 1.1 ns, and of the extracted slice is not separated. The miss is on the pending list.

trip_history
   At ss_cold with vddh 3.6 V the guard printed 1000 mV. With the first search widened to +/-6 mV, the same run found the trip point at +1.95 mV after a preset decision below and below +0.98 mV after a preset decision above, so the shift itself passed the 1 mV limit. The decision bench on the extracted slice gave the cause: at 0.5 mV of overdrive the latch flips d in 4.15 ns at ss_cold with vddh 3.6 V (3.18 ns on the schematic), against a reset 4.21 ns after the rising edge. Near its trip point the latch was reset before it decided, so d kept the previous value. Ten delay cells in d2 instead of eight give 5.06 ns at ss_cold and 6.19 ns at ss_hot (``signoff sim signoff/emeref.toml clockgen``), and the same history run gave a shift of 0.0315 mV with the trip point at -0.45 mV. The first search now spans +/-4 mV in 7 steps. The shortest track at ss_hot with a 45 % clock falls by 1.1 ns to about 16.1 ns. A copy of the sampler bench with a 16 ns track, run at ss_cold and ss_hot with vin at 0.45, 0.6 and 0.63 V and not committed, left at most 0.149 LSB of a one-code step (ss_cold, 0.6 V), against 0.2 LSB.

Tap-swap figure measured inside a decaying kick
   The kick bench took the tap-swap step from just before the select lines move to just before the LSB strobe, and gave 0.53 to 0.73 mV against 0.5 mV. At tt with reltol=1e-4 the held input falls by 0.61 mV at slice 0's decision (when it decides 0) and recovers by 0.54 mV before the LSB strobe, so that figure was the decay of slice 0's own kick. The swap figure is now the held input before the LSB strobe against its value before the MSB strobe, which is what the LSB slices see: 0.088 mV at tt (``signoff sim signoff/emeref.toml kick --corner tt``). The bench also runs at reltol=1e-4 now.

Clock generator bench at ss_cold
   With ten cells in d2, the clock generator bench alone lost its operating point at ss_cold (NaN on every node from the start) with the default solver. With ``.option klu``, as in the other transient decks, it converges.

Converter trip points
---------------------

``benches/trippoint.sp`` finds the DC input at which the whole converter, in the bench network, changes its decision at one tap. The MSB is forced in test mode for the LSB taps, and slice 0 decides at tap 32. It runs in one of two ways:

- A bisection, in which each step is a conversion one LSB on the approach side of the test level, followed by the test conversion, so that the previous state of the latches and the select lines comes from below (approach 1) or from above (approach -1). Eight steps cover a window of +/-12.5 mV around the tap. A search that reads one value only, or ends on an edge of its window, prints 1000 mV. A stepped sweep follows.
- With ``center_mv`` set, the bisection is skipped and only the stepped sweep runs: one warm-up conversion five steps on the approach side, then nine conversions one step apart from four steps before the centre to four steps past it, in the approach direction. A step is 0.5 mV unless ``sweep_step`` sets it. The deck counts how often the decision changes, which must be exactly once, and prints the trip point (half a step before the first change) against the tap node as ``sweep_trip_mv``. A sweep that never changes prints 1000 mV.

The deck runs with reltol=1e-4. The sweep mode took 16 to 22 minutes a run with eight to eleven runs on the machine, and the bisection with its sweep would take about three times as long, so the figures below come from the sweep mode.

Integration tolerance
^^^^^^^^^^^^^^^^^^^^^

The first runs of this bench, at the default reltol, made slice 0's decision look non-monotonic. On the schematic with unit devices (StrongARM input units of 1.5 um and cross-coupled NMOS units of 1/0.13 um), the sweep at tap 32 from below read 0, 0, 0, 0, 1, 1, 0, 0, 1. On the extracted slice at tt the bisection gave -2.39 mV from below and +1.83 mV from above, with a sweep from below that changed four times. A neutralising device (an hv PMOS of the pair's length with its gate on ref_main and its source and drain on stbb, and a second one on vhold) was tried on the schematic in a scratch copy, because at the MSB strobe the StrongARM lifts both preamp outputs by about 120 mV in common mode and ref_main, which hangs on the selector and the ladder, follows by 7 mV within 0.2 ns while vhold (4 pF) stays. It made the sweep from above monotonic but not the sweep from below, and it is not in the design.

The cause was the integration tolerance, not the circuit. A probe deck of slice 0 (not committed) ran one conversion 12.5 mV below T32 and then one at T32, on the extracted slice at tt, and saved slice 0's nodes:

.. list-table::
   :header-rows: 1

   * - Settings
     - MSB strobe
     - vhold - vin before the strobe
     - preamp output difference 0.5 ns after the strobe
   * - 20 ps step, reltol=1e-4 (reference)
     - 84.824 ns
     - -0.291 mV
     - -5.57 mV
   * - 1 ns step, reltol=1e-4
     - 84.826 ns
     - -0.289 mV
     - -5.65 mV
   * - 1 ns step, default reltol
     - 85.085 ns
     - -0.411 mV
     - -5.95 mV

At the default reltol the delay lines of the clock generator drift by a quarter of a nanosecond, and the held input by a tenth of a millivolt, which is enough to change a decision made within a millivolt of the tap. With reltol=1e-4 the same probe read d0 = 0 at T32 with the eight-cell and with the ten-cell d2, and at T32 - 1.5 mV with the eight-cell d2, where the bisection at the default reltol, with the eight-cell d2, had read 1 at T32 and at T32 - 1.56 mV. The kick on ref_main is real, but it is the same at every conversion, and slice 0's trip point lies within 0.27 mV of T32 in both directions (below).

Trip points
^^^^^^^^^^^

On the extracted slice, with the ten-cell d2, ``signoff sim signoff/emeref.toml trippoint --corner CORNER --at tap=1,31,32,33,63 --at approach=1,-1 --at center_mv=0`` gave these trip points against the tap node. Each is the middle of the 0.5 mV step in which the decision changed, so it is known to +/-0.25 mV. A run took 16 to 22 minutes with eight to eleven runs on the machine.

.. list-table::
   :header-rows: 1

   * - Tap
     - tt, stepping up
     - tt, stepping down
     - ss_cold, stepping up
     - ss_cold, stepping down
   * - 1
     - -0.36 mV
     - +0.14 mV
     - -0.82 mV (-0.67 mV in 0.1 mV steps)
     - -0.81 mV (-0.57 mV in 0.1 mV steps)
   * - 31
     - +0.19 mV
     - +0.22 mV
     - +0.13 mV
     - +0.17 mV
   * - 32 (slice 0)
     - -0.24 mV
     - +0.26 mV
     - +0.27 mV
     - +0.27 mV
   * - 33
     - +0.18 mV
     - +0.21 mV
     - +0.11 mV
     - +0.15 mV
   * - 63
     - +0.35 mV
     - +0.35 mV
     - -0.20 mV
     - -0.19 mV

Tap 1 at ss_cold lay near the edge of the budget within the sweep's resolution, so it was swept again in 0.1 mV steps from 0.65 mV below to 0.15 mV above the ideal tap (``--at center_mv=-0.25 --at sweep_step=0.1m``), which puts it at -0.67 mV stepping up and -0.57 mV stepping down, +/-0.05 mV. Every sweep changed its decision exactly once, so every transition is monotonic in both directions, and every trip point lies within 0.9 mV of its tap node. The two directions differ by at most one step of the sweep. Against their tap nodes, most transitions sit lower at ss_cold than at tt, tap 1 lowest. The LSB-strobe kick steps vhold by up to 3.67 mV at tt (kick bench), and taps 1 and 31, where nearly all other LSB slices decide 0 or 1, bound its effect on a transition. Both lie within 0.9 mV of their taps, so no cascode or neutralisation was added.

Crossed corners
---------------

The locked corners cross process, temperature and supply in four fixed ways. ``benches/crossed.toml`` adds 13 crossings that the specification's ranges allow, and the shortest bench of each block ran once at each of them with ``signoff sim benches/crossed.toml BENCH --corner NAME``, outside CI. The configuration has no rows, so nothing in it is judged. The slice benches (preamp, resolve, decision) ran on the extracted slice, select on the schematic (its bench instantiates the selector, which the flat extracted slice does not contain), and the other blocks on their schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, vdd
     - Passives
     - vddh
   * - ss_cold_vddh_low, ss_cold_vddh_high
     - ss, -40 C, 1.08 V
     - slow
     - 3.0 V, 3.6 V
   * - ff_hot_vdd_low
     - ff, 125 C, 1.08 V
     - fast
     - 3.0 V
   * - ff_cold, ff_cold_vdd_low
     - ff, -40 C, 1.32 V and 1.08 V
     - fast
     - 3.6 V
   * - ss_cold_fast_passives, ss_hot_fast_passives
     - ss, -40 C and 125 C, 1.08 V
     - fast
     - 3.0 and 3.6 V
   * - ff_cold_slow_passives, ff_hot_slow_passives
     - ff, -40 C and 125 C, 1.32 V
     - slow
     - 3.0 and 3.6 V
   * - sf_cold, sf_hot, fs_cold, fs_hot
     - sf and fs, -40 C and 125 C, 1.08 V
     - typical
     - 3.0 V

Every block works at every crossing: the sampler tracks and holds, the ladder settles its taps within 2.4 to 4.2 ns, the select switches stay at or below 6.9 kOhm, the bias starts, the clock phases keep the order of the timing table, the steering logic switches, and the slice resolves 6.25 mV in 0.67 to 3.40 ns. d2 stays above the slice's decision time at 0.5 mV wherever the decision bench measured it (at most 4.15 ns against 5.06 ns, at ss_cold with vddh 3.6 V). These figures miss a budget of the plan:

.. list-table::
   :header-rows: 1

   * - Figure
     - Crossing
     - Result
     - Budget
     - Cause
   * - preamp gain
     - ss_hot_fast_passives, vddh 3.0 V
     - 4.84 (4.79 on the schematic)
     - at least 5
     - the fast rppd of the bias raises the tail current from 18.5 to 22.0 uA, so V_SG rises and V_RL falls from 0.394 to 0.385 V, and gm/Id falls from 13.2 to 12.6 /V
   * - sampler pedestal change over 0.2 to 1.0 V
     - ff_cold (1.13 mV), ff_cold_slow_passives (1.06 mV)
     - -1.20 mV at 0.2 V, -0.06 mV at 0.6 V
     - at most 1 mV
     - at 0.2 V the PMOS is off and the 0.73 dummy ratio, set at the locked corners, under-cancels the NMOS charge when fast, cold and at 1.32 V
   * - preamp output time constant
     - every crossing, and every locked corner on the extracted slice (2.57 to 3.19 ns)
     - 2.45 to 3.18 ns
     - at most 2 ns
     - the drawn preamp outputs carry 37 fF of wiring against the 10 fF estimate, on 37.7 kOhm loads (see "Preamp outputs loaded by their routing"). The schematic gives 1.15 to 1.60 ns
   * - d1 against three preamp time constants
     - every crossing with the extracted time constant; ff_cold and ff_cold_slow_passives with the schematic one (3.19 ns against 3.45 and 4.13 ns)
     - d1 3.19 to 7.48 ns
     - at least three time constants
     - the preamp time constant above, and a delay spread of 2.34 times from ss_hot_fast_passives to ff_cold against the 1.9 times that d1 was sized for

The decision bench could not measure the decision time at ff_hot_slow_passives with vddh 3.0 V (nor at the locked ff_hot with vddh 3.0 V), because the slice's nominal offset there (+0.50 mV at taps 1 and 31, offset bench without mismatch) uses up the bench's 0.5 mV of overdrive, so one side never decides. The converter benches (staircase, trip points, kick, swap, acquisition, msbstep), the offset bench and the history bench were not run at the crossings. The misses are on the pending list. The locked corners still meet every locked row, and the trip points in the converter, which include slice 0's view of the hold step, are within their budget at tt and ss_cold (see "Converter trip points"), so the short d1 has not shown up as an error there.

Bench time
----------

The plan gives each bench a CPU budget so that the whole sign-off fits 240 CPU minutes. The changes below were each compared against the previous deck on the same figures, on the schematic at tt unless a corner is named. This ngspice build prints no CPU time, so CPU time was read from the process (``/usr/bin/time`` or /proc), with the number of runs on the machine given, because the load changes it by up to a factor of two.

Output loads
   Each of d0 to d31 drives one kit inverter (sg13g2_inv_1) in place of the kit flip-flop. Its input pin is 2.87 fF against the flip-flop's 1.42 fF in the kit's typical Liberty, so it is a heavier load of the same kind, with 2 transistors instead of 32.

Solver
   Every transient deck of the converter and the slice uses ``.option klu``. No deck runs ``.noise``, which KLU breaks.

Staircase step
   Segment 4 at tt against a 20 ps maximum step (18.0 CPU minutes, 4 to 14 runs on the machine): a 1 ns step reads the same codes, moves the held input by at most 0.128 mV and power by 0.002 mW, and costs 2.3 to 3.0 CPU minutes. A 2 ns step moved the held input by 0.42 mV at centre 22 over all eight segments, and 4 ns and reltol=2e-3 moved it by 0.21 mV, so the staircase keeps 1 ns. On the extracted slice a segment costs 5.8 CPU minutes with one other run on the machine (4.6 for the schematic in the same conditions) and 7.4 with nine. On the extracted slice, with the staircase's nodeset, a segment at tt evaluates 2,472 PSP devices in about 8,600 transient iterations with the trapezoidal rule and 13,500 with Gear, at about 33 ms an iteration with eight runs on the machine, 85 % of it in device evaluation. About 590 of the 1,460 accepted points fall in the 10 ns after each hold edge and 500 around each rising edge, and only 370 are held to the 1 ns maximum step. Against the 20 ps run, reltol=2e-3 (0.30 mV), trtol=14 with xmu=0.4 (0.26 mV) and xmu=0.4 alone (0.16 mV at ss_cold) moved the held input by more than 0.1 mV, and vntol=1e-5 with abstol=1e-10 saved no iterations, so none of them is used. The 2.2-minute budget would need about 3,000 iterations a segment. In the clean-clone CI runs of commits 990a124 and 4196cbf, with Gear, the 64 segments took a median 9.33 and 9.87 minutes each with eight runs on the machine.

Offset search
   The strobe comes 0.3 ns into the run, the run stops at 4 ns with a 100 ps maximum step, and each step sets the input with ``alter``, so the circuit is not parsed again. The search keeps 10 steps over +/-25 mV. On three samples each at tt, ss_cold, ss_hot and ff_hot the figures equal the old deck's or differ by one bisection step (0.049 mV), and a run costs 0.04 to 0.05 CPU minutes instead of 0.16 to 0.18 (0.10 on the extracted slice with four runs on the machine).

Trip-history search
   The bench starts in hold with the preset level on vhold, tracks the test level for 30 ns and stops at 73 ns. The first search takes 7 steps over +/-4 mV (6 steps over +/-2 mV until the reset delay was lengthened) and the second 5 steps over +/-1 mV around the first. At the default reltol a 1 ns step put the trip points up to 0.3 mV away from a 20 ps step (0.219 mV of shift at ss_hot with vddh 3.6 V against 0.031 mV), because the trip points are resolved to tens of microvolts. With reltol=1e-4, as in the other slice benches, 200 ps, 1 ns and 5 ns give the trip points of the 20 ps run within one bisection step. A run costs 2.5 to 2.9 CPU minutes, over its 0.5-minute budget, because three clock edges through the clock generator set the cost. Presetting d with an initial condition instead of a real conversion would halve it, but would no longer test the latch's history, so it was not done.

Staircase integration against its row
   The staircase reads each code at its centre, 6.25 mV from a transition, so its integration settings were chosen against a 20 ps run with the tolerance of that row: the same codes, the held input at every LSB strobe within 0.5 mV and power within 0.1 %, on segments 0, 4 and 7 at tt and ss_cold. A setting also had to complete all 32 mismatch runs of staircase_mismatch (tt, samples 1 to 4 of every segment, the seeds that sign-off uses). The 20 ps runs used the trapezoidal rule at the default reltol and took 34.5 to 35.9 CPU minutes each with six to fourteen runs on the machine. ``tools/compare_staircase.py`` compares the records. Each setting below was one attempt.

   .. list-table::
      :header-rows: 1

      * - Settings
        - Against the 20 ps runs
        - Mismatch runs
        - Verdict
      * - trapezoidal, reltol 2e-3, 2 ns step
        - same codes, held input within 0.579 mV (segment 0, tt), power within 0.026 %
        - 3 of 32 stopped with 'timestep too small' at vrefp (segment 2 samples 2 and 3, segment 7 sample 3)
        - refused
      * - Gear, reltol 2e-3, 1 ns step
        - segment 4 at ss_cold stopped with 'timestep too small' at clk (336 ns); the other five kept their codes
        - 12 of 32 completed with every code right before the runs were stopped, once the setting was refused
        - refused
      * - trapezoidal, reltol 2e-3, xmu 0.4, 1 ns step
        - segments 0 and 4 at ss_cold stopped with 'timestep too small' at vrefp
        - not run
        - refused
      * - trapezoidal, trtol 14, xmu 0.4, 1 ns step
        - segments 0 and 4 at ss_cold stopped with 'timestep too small' at vrefp
        - not run
        - refused
      * - Gear, trtol 14, 1 ns step
        - same codes, held input within 0.179 mV (segment 7, ss_cold), power within 0.015 %
        - all 32 completed with every code right in the sign-off run of the clean-clone CI run of commit aa0daca; 16 had completed in a scratch configuration, whose other cell order gives other draws
        - used
      * - Gear, trtol 28, 1 ns step
        - same codes, held input within 0.398 mV (segment 7, ss_cold), power within 0.044 % (segment 0, ss_cold)
        - all 32 completed with every code right in the clean-clone CI run of commit d96e7a0, but segment 2 at tt stopped there with 'timestep too small' at vrefn, 458 ns into the run
        - refused

   Every trapezoidal setting failed at vrefp, where the 5 Ohm reference source drives 5.8 pF of cap_cmim. That pole lies at 29 ps, and the trapezoidal rule, which does not damp a pole far faster than its step, let the reference node ring until the step collapsed. Gear damps it. Gear at reltol 2e-3 failed in Newton convergence at a clock edge instead. Gear with trtol=14 loosens only the truncation-error control that sets the step, and keeps the Newton tolerances. It takes the time points of Gear at reltol 2e-3 (held inputs within 0.027 mV of it at tt and ss_cold) without its convergence failure. In the CI run of commit aa0daca the 64 segments took a median of 5.92 minutes each with eight runs side by side, against 9.87 with the earlier settings, and 379.9 CPU minutes in all against 624.7.

Trtol 28 on the staircase
   Doubling trtol again leaves the held input within the row's 0.5 mV of the 20 ps runs (table above) and takes 1,097 to 1,216 time points a segment against 1,632 to 1,666. Segment 4 at tt with trtol=14 and with trtol=28, run side by side with three other simulations on the machine, took 6.88 and 5.80 minutes, so a segment costs 0.84 of its earlier time. Both read codes 32 to 39, with held inputs within 0.148 mV of each other and power within 0.002 %. In the clean-clone CI run of commit d96e7a0 the 64 segments took 310.0 CPU minutes (a median 4.82) against 379.9, and the whole CI run 65.1 minutes, but segment 2 at tt stopped with 'timestep too small' at vrefn 458 ns into the run, 23 ns after the last hold edge, so the staircase rows got no value there and CI failed. The node that failed carries the 29 ps pole that stopped the trapezoidal settings, and the run was not analysed further. The setting was refused, and the staircase is back at trtol=14, with which all 64 segments completed in two CI runs.

Trip check integration
   The trip check ran at reltol=1e-4 with the trapezoidal rule, 9.3 to 9.6 CPU minutes a tap in the CI run of commit aa0daca. Its row allows 1.25 mV, and the worst tap there was 0.31 mV, so a setting may move a trip point by a fraction of the 0.94 mV left. Three settings were run at tt (``signoff sim`` of a scratch copy of the bench, one run a tap, four to seven simulations on the machine):

   .. list-table::
      :header-rows: 1

      * - Setting
        - Taps
        - Trip point against the run of commit aa0daca
        - Held input and tap node moved
        - CPU minutes a tap
      * - Gear, reltol=1e-4, trtol=14
        - 16, 32
        - the same at both
        - 0.01 mV
        - 10.8 to 11.1
      * - trapezoidal, reltol=3e-4
        - 63
        - the same
        - 0.01 mV
        - 7.1
      * - Gear, default reltol, trtol=14 (the staircase's earlier setting)
        - 16, 32, 63
        - the same at tap 16, one bisection step (0.2 mV) at taps 32 and 63
        - up to 0.14 mV
        - 3.1 to 4.4

   The last setting is used, because it moves a trip point by one bisection step at most, about a fifth of the margin, and takes a third of the time. trip_error_mv at the three taps was 0.38, 0.41 and 0.22 mV with it, against 0.31, 0.22 and 0.28 mV. The default reltol had made slice 0's decision look non-monotonic with the trapezoidal rule (see "Integration tolerance"). With Gear the bench still checks every decision again after the run, and a decision that changed after it was read prints 1000 mV.

Model's converter runs side by side
   The model's converter block took 6.6 to 8.0 of its 9.2 to 10.9 CPU minutes a corner, in two runs one after the other, and the narrow-pair fault reruns the model at four corners after every row has run, which took 12.5 minutes of wall time at the end of the CI run of commit aa0daca. The six level conversions are now two runs of three, codes 16.5, 31.5 and 32.5, and 47.5, 63.5 and 32.5, and the model runs two decks at a time (``--jobs 2``). At tt the parameters and figures equal those of that CI run (held errors within 5 uV, the kick at code 47.5 within 0.1 mV, DNL 0.6077 LSB and INL 0.5993 LSB in both), and the block simulations took 7.6 minutes of wall time and 11.6 CPU minutes, against 10.4 and 10.3. In the CI run of commit d5406b9 they took 5.8 to 8.6 minutes of wall time and 8.85 to 10.37 CPU minutes a corner, and the fault's reruns at the end took 6.1 minutes.

Staircase progress report
   ``make staircase`` runs ``python -m emeref.centres --watch`` beside its ``signoff sim``, which prints each segment's wrong codes, held error and power once its post log holds them. The first version was stopped as soon as ``signoff sim`` ended, and in its first run it never reported segment 3, which had ended within its last 10 s poll. The target now marks the end of ``signoff sim`` with a file and waits for the watcher, which makes one last pass and names any segment without a post log. The next run reported all eight segments, after 4.5 to 5.0 minutes.

Model's new runs in the CI budget
   Each new run was budgeted in the README's CPU table before it was added: the sine run at about 4 CPU minutes a corner at the four locked corners, the level conversions one run a level at about 1 CPU minute each, the two vddh 3.0 V model runs and the second seed without the sine run (``model_linearity``) at about 12 each, and the trip check at about 8 a tap. The narrow-pair fault now reruns one ``model_linearity`` run instead of the model at four corners. In the clean-clone CI run of commit 798a197 the sine run took 3.55 to 4.55 CPU minutes, the model 14.0 to 16.1 a corner and ``model_linearity`` 11.2 to 12.1 a run in their block simulations, the trip check 6.3 to 9.1 a tap, and the fault's rerun 6.4 minutes of wall time. The whole run took 78.6 minutes on 8 cores with 569 CPU minutes of user time, against 81.2 minutes and 601 for commit d5406b9, because the 64 staircase segments ran faster (a median 5.27 minutes against 6.91 with the same deck). The clean-clone run of commit a3f3b63, with the same decks and figures, took 97.6 minutes and 707 CPU minutes on a machine about a quarter slower (staircase median 6.55 minutes), over the 95-minute ceiling. In it the model took 18.7 to 21.2 CPU minutes a corner, ``model_linearity`` 13.3 to 14.4 a run and the trip check 73.6 in all, so the new runs overran their budget by about half under that load. The level runs' operating points, which step gmin and cost about 1 CPU minute each, are the first place to take the time back.

Model
-----

``emeref/model.py`` forms the 63 transitions of the converter as the sum of the ladder tap, the slice's offset at the tap's common mode, and a systematic shift, and draws them many times. ``emeref/blocks.py`` runs the block simulations that give every parameter, at the corner of the sign-off row, through the header and netlist that sign-off hands the command bench ``model``. Its Monte Carlo runs under the kit's mismatch sections of the same corner with the model's own seeds (1000 times the model seed plus a number for each deck). The decks are templates in ``benches/model``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Block simulation
   * - ladder taps and segments
     - DC operating point of the ladder cell with the 5 Ohm reference network; 100 ladders under mismatch in one operating point give the sigma of one segment
   * - preamp share of the offset
     - 100 extracted slices in four decks of 25, latch idle, vhold and the selected tap from one source; a DC sweep over 0.2125, 0.6 and 0.9875 V, with vhold 1 mV higher for the gain, gives each instance's output offset divided by the gain
   * - latch share
     - the StrongARM and SR latch cut out of the extracted slice with their parasitic capacitors, inputs driven through a load-sized rppd at the preamp's output common mode, 50 instances bisected together over +/-25 mV; referred to the input through the preamp's gain
   * - nominal offset and kick share
     - four slices without mismatch, each with its own ladder, bisected together over +/-5 mV at taps 1, 32 and 63, and at tap 32 with a 3 mV step on vhold 0.4 ns after the strobe
   * - held error, kick, slice 0's view, settling
     - the whole converter in the bench network: one run a level at codes 0.5, 16.5, 31.5, 32.5, 47.5 and 63.5, each a conversion from its operating point with the conversion's own 25 ns low phase, so that the trip check can run only the levels that it reads; and codes 0.5 and 63.5 at a 45 % clock, whose second conversion gives the settling left after the shortest track and the time at which the select lines move
   * - swap residue
     - two slices whose selectors swap between T1 and T33 at the time the select lines move in the converter, read at the LSB strobe of a 45 % clock, the duty of the sine run, against slices that do not swap, with the other sign and the 55 % clock printed beside it
   * - held input of a moving input
     - the sampler, the ladder, the bias cell and the clock generator with the 32 slices as the hold node sees them while tracking, a full-scale sine at 1.1084 MHz through 1 kOhm at a 45 % clock, 18 conversions after one left out; the held input just before each LSB strobe against the source at the hold edge
   * - comparator noise
     - .noise of the slice at 0.6 V, output across the preamp outputs, integrated from 1 kHz to 100 GHz and divided by the gain; the rppd loads were checked to make their thermal noise. It is the preamp's noise alone and an estimate

The transition k of slice j is T_k = V_k + mu(V_k) + sigma(V_k) z_j + S_k. z_j is one normal draw per slice and trial, shared by transitions j and 32 + j. S_k is the negative of the held error before the LSB strobe at V_k, less the kick share times the vhold step after the LSB strobe for the number of other slices that read 1. Transition 32 takes the held error before the MSB strobe and slice 0's residue of the hold step instead. The held error enters every transition as a static term (finding 19). DNL, end-point INL and missing codes come from 20,000 parts, each figure the largest over codes of the absolute mean plus three sigma, as the rows define them. The standard error of each figure comes from 50 bootstrap resamples of the preamp and latch samples.

An untrimmed part ships with its worst code, so the model also takes each part's largest DNL and INL over its codes and prints the 99.865 % point over the parts (the 28th largest of 20,000) with the 95 % interval of that order statistic and its bootstrap standard error, and the share of parts beyond 0.9 LSB of DNL and 0.75 LSB of INL.

SNDR is taken for a sine of 227 cycles in 4096 conversions (1.108 MHz at 20 MS/s), with peaks at the centres of codes 0 and 63, through the held input of a moving input, the transitions of a part, the swap residue in conversions whose MSB changed and a noise draw per decision near its threshold. The held error of the sine run is fitted as p(x) + s q(x), with x the level, s the slope, and p and q quartics in the level. The SNDR's sine takes only the slope term s q(x), because the transitions already carry the static held error. A conversion whose MSB rose moves its LSB thresholds down by the upward residue, and one whose MSB fell by the downward one, each with its sign, both at the 45 % clock of the sine run. The figure is the 0.135 % point of 10,000 parts drawn once (the 14th lowest), with the 95 % interval of that order statistic, and the mean is printed beside it. An ideal converter reads 37.95 dB there.

The model bench ``model`` runs every block, and ``model_linearity`` runs them without the sine run and prints no SNDR, for the rows that read linearity alone (the second seed at ff_hot, and ss_hot and ff_hot with vddh at 3.0 V). Both print the vddh that their decks simulated with the preamp's nominal gain and V_RL at 0.6 V.

The model's figures in the CI run of commit 798a197 (``signoff run signoff/emeref.toml``, bench ``model`` at each corner and ``model_linearity`` for the second seed and vddh 3.0 V, 100 preamp, 50 latch and 100 ladder samples, 20,000 parts, SNDR over 10,000 of them):

.. list-table::
   :header-rows: 1

   * - Corner
     - vddh simulated, V
     - preamp gain, V_RL (V)
     - DNL per code, LSB (standard error)
     - INL per code, LSB (standard error)
     - DNL of 99.865 % of parts, LSB
     - INL of 99.865 % of parts, LSB (parts beyond 0.75 LSB)
     - missing codes
     - SNDR at the 0.135 % point, dB (95 % interval)
     - held input against the sine run, mV rms
     - sine run's held input about its best-fit sine, mV rms
     - swap residue up, down at a 45 % clock, mV
     - block CPU minutes
   * - tt
     - 3.3
     - 6.66, 0.450
     - 0.602 (0.032)
     - 0.591 (0.031)
     - 0.820
     - 0.768 (0.26 %)
     - 0
     - 35.42 (35.19 to 35.51), mean 36.19
     - 0.14
     - 2.08
     - +0.085, -0.065
     - 14.7
   * - ss_cold
     - 3.0
     - 6.91, 0.384
     - 0.580 (0.031)
     - 0.558 (0.030)
     - 0.776
     - 0.730 (0.08 %)
     - 0
     - 33.18 (33.08 to 33.22), mean 33.58
     - 2.05
     - 5.51
     - +0.457, -0.267
     - 16.1
   * - ss_hot
     - 3.6
     - 6.13, 0.504
     - 0.621 (0.032)
     - 0.586 (0.031)
     - 0.815
     - 0.767 (0.22 %)
     - 0
     - 34.70 (34.60 to 34.79), mean 35.39
     - 0.41
     - 3.33
     - +0.811, -0.669
     - 14.0
   * - ff_hot
     - 3.6
     - 6.07, 0.517
     - 0.663 (0.034)
     - 0.651 (0.033)
     - 0.902
     - 0.849 (0.99 %)
     - 0
     - 35.62 (35.51 to 35.75), mean 36.65
     - 0.04
     - 1.17
     - +0.036, -0.028
     - 15.7
   * - ff_hot, model seed 2
     - 3.6
     - 6.07, 0.517
     - 0.601 (0.035)
     - 0.589 (0.033)
     - 0.790
     - 0.759 (0.16 %)
     - 0
     - not run
     - 
     - 
     - 
     - 12.1
   * - ss_hot, vddh 3.0 V
     - 3.0
     - 5.20, 0.394
     - 0.602 (0.032)
     - 0.587 (0.031)
     - 0.816
     - 0.769 (0.22 %)
     - 0
     - not run
     - 
     - 
     - 
     - 11.2
   * - ff_hot, vddh 3.0 V
     - 3.0
     - 5.20, 0.408
     - 0.693 (0.038)
     - 0.680 (0.037)
     - 0.943
     - 0.886 (1.65 %)
     - 0
     - not run
     - 
     - 
     - 
     - 11.9

Every corner meets the per-code rows, and so do the own rows at vddh 3.0 V, where ff_hot is the worst (INL 0.680 LSB, 1.9 standard errors below 0.75). The vddh, gain and V_RL that the model printed agree with the preamp bench at the same corner and supply: ``signoff sim signoff/emeref.toml preamp --corner ss_hot --at vddh=3.0`` gives gain 5.195 and V_RL 0.3941 V at 0.6 V, and ``--corner ff_hot --at vddh=3.0`` gives 5.202 and 0.4076 V. At the worst code of a part the INL is over 0.75 LSB at every corner but ss_cold, and 0.99 % of parts at ff_hot (1.65 % with vddh 3.0 V) lie beyond it; this is on the pending list. The SNDR misses its 36 dB stretch goal at every corner, and the sampler's tracking of the sine sets it: at tt the held input departs from its best-fit sine by 2.08 mV rms, about as much as the 1.74 mV of the whole converter at its LSB strobe (finding 40), and at ss_cold by 5.51 mV. The narrow-pair fault, now aimed at dnl_3sigma_second_seed, raised it to 1.634 LSB and was caught, in one ``model_linearity`` run of 6.4 minutes of wall time.

Up to commit d5406b9 the model drew 4000 trials, took SNDR three sigma below the mean of 100 trials and applied one swap residue. The table below is from that model.

The model's figures in the CI run of commit aa0daca (``signoff run signoff/emeref.toml``, model bench at each corner, 100 preamp, 50 latch and 100 ladder samples, 4000 trials, SNDR over 100 trials):

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL, LSB (standard error)
     - INL, LSB (standard error)
     - INL without the held error, LSB
     - missing codes
     - SNDR, dB (standard error)
     - noise estimate, uV rms
     - block CPU minutes
   * - tt
     - 0.608 (0.032)
     - 0.599 (0.031)
     - 0.597
     - 0
     - 36.19 (0.13), mean 36.87
     - 139
     - 10.3
   * - ss_cold
     - 0.575 (0.031)
     - 0.567 (0.031)
     - 0.565
     - 0
     - 36.07 (0.13), mean 36.74
     - 145
     - 10.7
   * - ss_hot
     - 0.615 (0.031)
     - 0.595 (0.031)
     - 0.594
     - 0
     - 35.64 (0.13), mean 36.37
     - 181
     - 9.2
   * - ff_hot
     - 0.669 (0.035)
     - 0.662 (0.034)
     - 0.656
     - 0
     - 35.97 (0.15), mean 36.76
     - 167
     - 10.8
   * - ff_hot, model seed 2
     - 0.606 (0.035)
     - 0.590 (0.033)
     - 0.592
     - 0
     - 36.28 (0.15), mean 36.92
     - 167
     - 10.9

Every corner meets DNL (0.9 LSB), INL (0.75 LSB) and missing codes. The largest INL, 0.662 LSB at ff_hot, lies 2.6 standard errors below its limit, so the end-tap offset was not brought toward 1.7 mV. The second seed at ff_hot gives 0.590 LSB, two standard errors lower. SNDR, taken three sigma below its mean, misses the 36 dB stretch goal at ss_hot and ff_hot by up to 0.36 dB. The held-error term moves the INL by at most 0.006 LSB, because its bow about the end-point line is small against the offsets. The block simulations take 9.2 to 10.9 CPU minutes a corner with eight runs on the machine, 7 to 8 of them in the converter block, against the plan's 4 minutes.

The model's offset sigma agrees with the offset row within the row's statistical spread (30 samples carry about 13 %):

.. list-table::
   :header-rows: 1

   * - Corner
     - model, at 0.2125 / 0.6 / 0.9875 V
     - offset row, 30 samples at the same taps
   * - tt
     - 1.752 / 1.735 / 1.714 mV
     - 1.60 / 1.63 / 1.71 mV
   * - ss_cold
     - 1.659 / 1.641 / 1.619 mV
     - 1.51 / 1.54 / 1.54 mV
   * - ss_hot
     - 1.742 / 1.726 / 1.706 mV
     - 1.59 / 1.59 / 1.68 mV
   * - ff_hot
     - 1.925 / 1.909 / 1.891 mV
     - 1.80 / 1.85 / 1.97 mV

The model's sigma lies 3 to 10 % above the row's at the bottom and middle taps, and from 4 % below to 5 % above it at the top tap. It falls slightly with the common mode, where the row rises, and both stay within the row's spread.

The latch cut out of the slice trips 3.0 mV (at the latch input, tt) away from the latch inside the slice, because its inputs see other capacitances. Its samples are moved by the difference between its nominal trip point alone and inside the whole slice, which keeps their spread.

Model design failures
^^^^^^^^^^^^^^^^^^^^^

Slice 0's settled view taken after its decision
   The first cut compared slice 0's preamp output at its strobe with its value 20 ns after the hold edge. By then the StrongARM has decided and kicked the preamp outputs, so at tap 32 the trip check put slice 0's residue at -1.58 mV and the model's trip point 1.42 mV from the converter's. The residue is now the input change from just before the hold edge to the strobe less what the preamp passed in the same time.

Six operating points in the converter block
   Six converter runs of one or two conversions each took 10.1 CPU minutes at tt with about 18 other runs on the machine, most of it in six operating points with gmin stepping. One run with a 125 ns track and the conversion's own 25 ns low phase now gives the six settled levels. The block still took 6.6 to 8.0 CPU minutes a corner in the CI run of commit aa0daca, with eight runs on the machine, because its eight conversions set the cost, not the operating points. Fewer levels would cut it, at the price of the held-error curve between them.

Duplicate kick points
   Codes 0.5 and 32.5 both have no LSB slice reading 1, and codes 31.5 and 63.5 have 31, so the kick table had repeated counts and the model refused it. Equal counts now give one point, their mean.

Singular-matrix warning read as a failure
   At ff_hot an OSDI debug message shared a line with ngspice's warning of a singular matrix before gmin stepping, and the block runner read the line as a failure. Only a singular matrix that is not a warning now fails a block.

Kick share
   A 3 mV step on vhold 0.4 ns after the strobe moves the trip point of a slice alone by 0.014 mV at tt, a share of 0.005, because the preamp's 3 ns time constant keeps the step away from the latch while it regenerates. The converter's trip points at taps 1 and 31 differ by more than that share explains, so the code-dependent part of the LSB-strobe kick reaches the transitions by another path (see "Trip check").

Trip check that judged itself
   The trip check formed the model's systematic term from the same converter transient whose trip point it was compared with, so writing ``in - hold`` for the held error in the model's block simulation changed the model's S_k and left trip_error_mv the same at all eight taps. The trip check now runs the model's own level conversions and goes through ``model.nominal_trip`` (see "Trip check"). The level conversions became one run a level, so that a tap runs only the two to four levels it reads. A level run costs 0.9 to 1.0 CPU minutes (ss_hot, five runs on the machine), most of it in the operating point with gmin stepping, so the model's converter block costs about 7.2 CPU minutes against 6.0 for the two runs of three levels.

Swap residue with the wrong sign
   The model kept the larger of the two swap residues with its sign and applied it with the sign of the MSB change, so at ss_hot the -3.04 mV of a falling MSB moved the thresholds of a rising MSB, with the wrong sign, and the settling came from a 45 % clock while the residue came from a 55 % one. The block run now prints both residues at both duties, and the model applies the upward residue where the MSB rose and the downward one where it fell, both at the 45 % clock of its sine run. A test feeds {+2, -3} mV and {-3, +2} mV and checks each direction.

SNDR from three sigma below the mean of 100 trials
   The SNDR over parts is skewed toward low values, so three sigma below the mean of 100 trials read high, and 100 trials leave a trial error that the bootstrap did not show. The figure is now the 0.135 % point of 10,000 parts drawn once, with the interval of that order statistic, and the per-part linearity points come from 20,000 parts. In the CI run of commit 798a197 the model's Monte Carlo took 37 to 45 s a corner with eight runs on the machine, 23 to 29 s of it in the SNDR.

Sine run on the whole slices
   The first sine run loaded the hold node with the 32 extracted slices, latches in reset, and took 8.6 CPU minutes at tt for 19 conversions (2,600 devices, 4,300 time points), and the same with the latches strobed. The sine run now uses ``blocks.load_cell``, the extracted slice without its latch and with each set of parallel units merged into one device with m, which is exact without mismatch, and its latch's static nodes on vss. At tt its held inputs lie within 0.026 mV rms (0.050 mV at most) of the run on the whole slices with their latches in reset, and it takes 3.4 CPU minutes. The run with strobed latches differs from the one in reset by 0.15 mV rms, the latches' kicks and the reset at track start, which the converter's level conversions carry as static terms.

Held-error fit of the sine run
   The fit p(x) + s q(x) with quadratics left 0.72 mV rms between the model's held input and the sine run at tt, against 0.5 mV, and 1.06 mV with each sample left out of its own fit. Cubics gave 0.40 mV at tt but 0.78 mV at ss_hot with vddh 3.0 V, where the sampler's on-resistance bends more over the range. Quartics give 0.14 mV at tt and 0.42 mV at ss_hot with vddh 3.0 V, and 0.32 and 0.91 mV with each sample left out. One run of 18 conversions visits only 18 phases of the sine, because the sine has 18.04 conversions a period, so the ten coefficients rest on 18 samples, and the leave-one-out figure shows how thin that is.

   In the CI run of commit 798a197 the quartics left 0.14, 2.05, 0.41 and 0.04 mV at tt, ss_cold, ss_hot and ff_hot, so the row misses at ss_cold. There the held input departs from its best-fit sine by 5.51 mV rms, against 2.08 mV at tt, and the lag per unit of slope peaks near 0.55 V on a falling input and near 0.69 V on a rising one, where the transmission gate's on-resistance is highest. Two more forms were tried on that run's samples outside the project. A tracking model dv/dt = (vin - v)/tau(v), with log tau a quartic in v, a quadratic pedestal and a delay, fitted by least squares over the track windows, left 0.25, 1.39, 0.32 and 0.23 mV. A second ss_cold run with the sine advanced by half a conversion gave 36 samples, on which quartics left 2.46 mV and seventh-degree polynomials 1.05 mV (1.89 mV with each sample left out). The quartics are kept, and the row stays on the pending list with these attempts. The SNDR at ss_cold rests on a held input that is that far off.

Trip check
----------

``emeref/tripcheck.py`` runs ``benches/tripcheck.sp`` at one tap: the whole converter in the bench network, in test mode with msb_force holding the half of the ladder that the tap is in (normal mode at tap 32), a warm-up conversion at the ideal tap, then five conversions of a bisection over +/-3.2 mV in one transient that stops after each decision, alters the DC input and resumes. It runs at reltol=1e-4 with a 1 ns step. At taps 1 and 32 it read the same decisions as a 20 ps run, with every held value within 5 uV. Each LSB decision is read 0.3 ns before the next track starts and checked again 20 ns after the rising edge at the end of the run. A search that ends on an edge of its window, reads one value only or sees a decision change after it was read prints 1000 mV.

The model's trip point comes from the model's own block simulations at tt, through the functions that the linearity rows use: ``blocks.ladder_nominal`` for the tap, ``blocks.offset_nominal`` for the slice's offset without mismatch and the kick share, ``blocks.conversions`` at the model's own levels for the held error, the kick steps and slice 0's residue, and ``model.nominal_trip`` for the sum. Each run simulates only the level conversions that ``model.needed_points`` says the model reads at its tap: the two levels that bracket the tap, and the levels whose count of ones brackets the tap's. These are codes 0.5, 16.5 and 32.5 at tap 1, 0.5, 16.5, 32.5 and 47.5 at tap 8, 0.5, 16.5 and 47.5 at tap 16, 16.5, 31.5 and 63.5 at tap 31, 31.5 and 32.5 at tap 32, 0.5, 32.5 and 47.5 at tap 33, 47.5 and 63.5 at tap 48, and 16.5, 31.5, 47.5 and 63.5 at tap 63. The decks are the model's own, so the prediction equals the model's at tt at that tap. Nothing is taken from the converter transient whose trip point it is compared with. The systematic term formed from that transient (its held input, kick and slice 0's residue) is printed beside it as same_run_systematic_mv, a diagnostic that no row reads. A test feeds the trip check block results whose held-error table has its sign flipped and shows the model's trip point move by twice the held error at taps 1, 31, 32 and 63.

In the CI run of commit 798a197 (``tripcheck`` at tt, one run a tap) every tap meets the 1.25 mV agreement with the model's own trip point, which equals the model's nominal trip point at tt in the same run at all eight taps:

.. list-table::
   :header-rows: 1

   * - Tap
     - converter trip point, mV from the ideal tap
     - converter's tap node, mV
     - model's systematic term S_k, mV
     - same-run term, mV (diagnostic)
     - model's trip point, mV
     - trip_error_mv
     - CPU minutes
   * - 1
     - +0.5
     - +0.64
     - +0.13
     - +0.10
     - +0.70
     - 0.20
     - 7.28
   * - 8
     - +0.7
     - +0.53
     - -0.02
     - -0.02
     - +0.45
     - 0.25
     - 8.44
   * - 16
     - +0.5
     - +0.43
     - -0.19
     - -0.24
     - +0.17
     - 0.33
     - 7.38
   * - 31
     - +0.3
     - +0.14
     - +0.06
     - -0.07
     - +0.22
     - 0.08
     - 7.65
   * - 32
     - -0.3
     - +0.04
     - +0.10
     - -0.04
     - +0.24
     - 0.54
     - 6.27
   * - 33
     - +0.3
     - +0.10
     - +0.17
     - +0.13
     - +0.29
     - 0.01
     - 7.53
   * - 48
     - +0.7
     - -0.23
     - +0.89
     - +0.84
     - +0.67
     - 0.03
     - 6.47
   * - 63
     - -0.1
     - -0.55
     - +0.74
     - +0.68
     - +0.18
     - 0.28
     - 9.07

The largest error, 0.54 mV at tap 32, is slice 0's: the converter's trip point lies 0.3 mV below the tap and the model's 0.24 mV above it. Each run took 6.3 to 9.1 CPU minutes, 3.3 to 3.5 of them in the converter's transient and 2.9 to 5.7 in the model's block simulations, 60.1 in all against 39.6 in the run of commit d5406b9.

Up to the CI run of commit d5406b9 the model's trip point took its systematic term from the first bisection conversion of the same transient (finding 23), so a sign error in the model's held-error table left trip_error_mv unchanged. The tables below are from that method.

In the CI run of commit aa0daca (``tripcheck`` at tt, one run a tap) every tap meets the 1.25 mV agreement:

.. list-table::
   :header-rows: 1

   * - Tap
     - converter trip point, mV from the ideal tap
     - converter's tap node, mV
     - model's systematic term S_k, mV
     - model's trip point, mV
     - trip_error_mv
   * - 1
     - +0.5
     - +0.61
     - +0.20
     - +0.77
     - 0.27
   * - 8
     - +0.7
     - +0.45
     - -0.02
     - +0.45
     - 0.25
   * - 16
     - +0.5
     - +0.29
     - -0.18
     - +0.19
     - 0.31
   * - 31
     - +0.1
     - -0.01
     - -0.16
     - -0.01
     - 0.11
   * - 32
     - -0.1
     - -0.02
     - -0.02
     - +0.12
     - 0.22
   * - 33
     - +0.1
     - -0.04
     - +0.04
     - +0.16
     - 0.06
   * - 48
     - +0.5
     - -0.33
     - +0.69
     - +0.47
     - 0.03
   * - 63
     - -0.3
     - -0.60
     - +0.54
     - -0.02
     - 0.28

The converter's trip points are known to 0.2 mV, the width of the final interval. The model's kick share is 0.005, so its systematic term is almost all held error, and it still follows the converter at taps 1, 31, 33 and 63 within 0.28 mV. The code-dependent part of the LSB-strobe kick stays below that.

The trip check now integrates with Gear and trtol=14 (see "Trip check integration" under "Bench time"). In the CI run of commit d5406b9 trip_error_mv was 0.17, 0.25, 0.38, 0.21, 0.41, 0.05, 0.08 and 0.22 mV at taps 1, 8, 16, 31, 32, 33, 48 and 63, every tap within the 1.25 mV agreement, with the converter's transient taking 3.3 to 3.6 CPU minutes a tap.

Tap swap at the slow corner
---------------------------

``benches/swap.sp`` now runs normal conversions, codes 32, 32, 31, 31 and 32 after a warm-up at 32, so that conversions 2 and 4 follow an MSB change and conversions 1 and 3 give the settled preamp outputs. It prints the preamp output of slice 1 (T1 to T33) and slice 31 (T63 to T31) at the LSB strobe against the settled conversion, input-referred with the gain taken from the neighbouring slice, less the change of the held input, and the settling of slice 1's gates after each select edge. ``signoff sim signoff/emeref.toml swap --corner ss_hot --at duty=0.55`` on the extracted slice gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Swap up (T1 to T33)
     - Swap down (T63 to T31)
   * - select edge before the LSB strobe
     - 12.09 ns
     - 12.47 ns
   * - preamp residue at the LSB strobe, input-referred
     - +2.44 mV (0.20 LSB)
     - -3.04 mV (0.24 LSB)
   * - main gate within 0.1 LSB of its new tap
     - 3.41 ns
     - 1.31 ns
   * - twin gate within 0.1 LSB of its new tap
     - 1.24 ns
     - 4.20 ns

The residue is close to the 3.4 mV that the extracted 3.19 ns time constant predicts. The model takes it from its own swap block at every corner and carries it into the SNDR. Staircase segment 4 at ss_hot with a 55 % clock, the conversion of code 32 after code 31 included, ran only with the first trapezoidal setting of "Staircase integration against its row", later refused, in a scratch configuration that is not committed. Its four mismatch samples read every code right, with the held input 0.90 to 1.63 mV below the centres. It was not run again with Gear and trtol=14.

Conversion control logic
------------------------

``rtl/emeref_ctrl.sv`` registers d0 at the rising edge, 2.5 to 7.5 ns after it is valid, and the LSB thermometer with the aligned MSB at the next falling edge, 2.5 to 7.5 ns after d1 to d31 are valid. The encoder takes the majority of each LSB bit and its two neighbours, with 1 below d1 and 0 above d31, and counts the ones. The code register and the 32-bit scan register load at the rising edge. test_en and msb_force are registered at the falling edge, the instant at which the sampler holds, so a forced MSB changes before the select lines of the conversion that it belongs to move. Every register resets asynchronously to 0. There is no reset synchroniser, because both clock edges are used, so rst_n must be released by your logic a few ns after a rising edge.

The logic bench (``python3 -m emeref.logic``) runs two Icarus benches. ``emeref/vectors.py`` writes the raw bits and the expected outputs from the model's ladder and slice assignment, with an ideal ladder and a fixed-seed draw of 2 mV offset a slice and 1 % segment spread. It writes four sets: the 64 code centres up and down, the model's full-scale sine (443 of its 4096 codes differ from the ideal transfer), 200 words with one bubble and 200 with two, and 33-clock test-mode reads at the centres of codes 12 and 45 with msb_force_pin at 0 and at 1, plus two reads of bubbled words. A Python reference of the encoder, written from its rule, gives the expected codes. ``benches/logic/emeref_ctrl_tb.sv`` drives d with the macro's timing, with d0 unknown from 3 to 20 ns after each falling edge and d1 to d31 unknown for 20 ns after each rising edge, so that a register that samples outside the valid window reads x. It runs every set at 45 % and 55 % duty and checks code, scan_out, test_en and msb_force before every clock edge, 79,680 checks. ``benches/logic/reset_tb.sv`` drives every data input to x and then z with reset low and the clock running, and checks all nine output bits every 5 ns (162 checks).

With ``signoff sim signoff/emeref.toml logic --corner tt``, and in the CI run of commit d5406b9, both print 0 failures and 0 unknown outputs. The planted fault (``tests/faults/majority_window.patch``, the window moved to bits i, i+1 and i+2) gives 18,678 failures. Copies of the RTL with one deliberate error each, not committed, showed what the bench catches: 11 of 13 were caught (d0 taken at the falling edge, the LSB bits taken at the rising edge, the code presented at the falling edge, reloading while shifting, the scan order reversed, msb_force outside test mode, the padding swapped or zero, test_en taken at the rising edge, the corrected bits loaded into the scan register). Two were not caught. Without the MSB alignment, d0 taken straight into the code at the falling edge gives the same results in a simulation without delays, because d0 holds until the next MSB decision. The alignment buys timing margin, which the flow checks. A synchronous reset of the code register also passes, because the reset test counts unknown outputs and the architecture names no reset values.

OpenROAD flow
-------------

``flow/run.py`` runs the kit's stock OpenROAD flow scripts (ihp-sg13g2) on emeref_ctrl, stage by stage in the run folder, with one thread and the detailed router's seed fixed. The flow repairs both the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corners with a hold margin of 0.1 ns. The script then times the routed design in one OpenSTA session a corner, with the flow's extracted parasitics, propagated clocks and a derate of 0.95 early and 1.05 late, and reads the derate back from the session's own constraints. It takes the routing violations from the detailed router's last count and checks them against its DRC report.

``flow/constraint.sdc`` puts the clock's fall at 22.5 ns (45 % duty) and adds 5 ns of setup uncertainty from fall to rise and of hold uncertainty from rise to fall, so every half-cycle path is checked at the worse end of the 45 to 55 % duty range. d0 arrives 20 ns after the fall and d1 to d31 20 ns after the rise. The tester and system pins arrive 2 to 10 ns after the rise, code and scan_out must leave 10 ns before the next rise, and test_en and msb_force must reach the steering within 3 ns of the fall, ahead of the earliest MSB strobe (3.19 ns at a crossed fast and cold corner).

With ``signoff sim signoff/emeref.toml flow --corner tt``, and with the same figures in the CI run of commit d5406b9, the die is 156 x 156 um at 55 % utilisation with 581 cells (73 flip-flops, 41 clock inverters and 25 clock buffers among them) and 682 fill cells. The router reports 0 violations, and the worst slacks are 1.881 ns (setup) and 0.394 ns (hold) at the slow corner, and 2.525 ns and 0.164 ns at the fast corner. The run took 3.8 CPU minutes on an idle machine and 5.5 with about eight other runs. Two runs gave the same database at every step. The GDS is written, but neither KLayout DRC nor LVS of the logic was run, and both corners use the flow's one nominal extraction, so the 5 % derate is the only wire margin.

Flow design failures
^^^^^^^^^^^^^^^^^^^^

Clock fall moved to 25 ns after global routing
   The flow's reference-period step (``write_ref_sdc.tcl``) defines the clock again from its period alone, which put the fall back at 25 ns for detailed routing, the final report and ``6_final.sdc`` without a warning. ``flow/restore_clock.tcl`` reads the project's constraints again after global routing, and the timing sessions read ``flow/constraint.sdc`` itself.

Clock root over its fanout limit
   With a buffer distance of 100 um the clock tree's root drove 16 loads against the Liberty limit of 8. CTS_BUF_DISTANCE of 50 cleared it, and the timing script prints the slew, capacitance and fanout violations at both corners (0 and 0).

Acquisition at ss_hot against a 20 ps run
-----------------------------------------

The acquisition bench alternates codes 0 and 63 with a 45 % clock. At ss_hot, with a 20 ps maximum step, the second conversion after each step read the right code with its held input +2.28 mV (code 0) and -6.50 mV (code 63) from the centre. The bench's Gear integration with trtol=14 gave +2.55 and -6.87 mV, 0.37 mV further out (``signoff sim signoff/emeref.toml acquisition --corner ss_hot``, extracted slice, 5.2 minutes). The circuit itself therefore leaves 0.52 LSB after two conversions at ss_hot, against the 0.5 LSB of the design review, and the miss is on the pending list. No change to the sampler or the hold node has been tried for it.
