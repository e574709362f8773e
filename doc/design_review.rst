Design review
=============

The plan of emeref was reviewed before any circuit was designed. The reviewers had only the specification and the plan, and each worked concrete failing cases through it by hand: ordinary operation, limits and mode changes, and the budgets. A second reading of the plan added case R1. The review of the first cut added cases 12 to 17, the review of the drawn slice cases 18 to 22, and the review of the whole converter cases 23 to 41. The table keeps each finding, the fix that went into the plan, and the bench or run that shows whether the fix holds. Results are from the schematic with estimated wire loads, and each names its run in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - The preamp bias follows vddh. A gain of 8 cannot be reached at 125 C, where gm/Id of the hv PMOS is near 20 /V, and the load voltage spreads 1.33 to 1 between ff_hot and ss_hot, which leaves the latch 0.53 V of headroom at vdd 1.08 V and vddh 3.6 V.
     - serious
     - Gain floor of 5 and load voltage of 0.35 to 0.55 V at every corner and supply pairing. Latch input pair with L of at least 0.5 um. Corners paired with their worst vddh, and the resolve row run at vddh 3.0 and 3.6 V.
     - Preamp bench at every corner and both vddh: gain 5.11 to 7.79, load voltage 0.375 to 0.509 V, time constant 1.34 to 1.80 ns, all met. Resolve row: 2.28 ns at worst (ss_cold, vddh 3.6 V) against 4 ns, met at every corner and both vddh. On the extracted slice the preamp bench at the four locked corners gives gain 6.02 to 6.85 and load voltage 0.384 to 0.517 V, met, and time constant 2.57 to 3.19 ns, over the plan's 2 ns and on the pending list (design notes, "Preamp outputs loaded by their routing").
   * - 2
     - The lv sampler has a dead band near mid-scale at ss_cold. A short NMOS stops above about 0.43 V and a short PMOS below about 0.63 V, so a one-code step settles only 66 % and codes 18 to 34 read one low.
     - serious
     - Channel length chosen for a lower threshold, with dummies. On-resistance at most 1.5 kOhm at ss_cold over 0.2 to 1.0 V, pedestal at most 3 mV and its change at most 1 mV.
     - Sampler bench at ss_cold over 0.2, 0.45, 0.6, 0.63 and 1.0 V: worst on-resistance 1128 Ohm at 0.6 V, pedestal -0.78 to -0.03 mV, change 0.75 mV, all met. The staircase at ss_cold: all 64 code centres read right at ss_cold (``signoff run``, row staircase_corners).
   * - 3
     - The select switches have the same dead band. For code 32 after code 31 at ss_cold, slice 1's gate must rise from 212.5 to 612.5 mV through a PMOS just below threshold, and the twin gates of slices 19 to 31 stop in the band, so code 32 reads 33 and the twin stops cancelling.
     - serious
     - Select on-resistance at most 20 kOhm over 0.2 to 1.0 V at every corner. Main and twin gates settled within 0.1 LSB before the LSB strobe.
     - Select bench: worst on-resistance 6.9 kOhm at ss_cold, met. Swap bench at ss_cold, all 32 slices swapping: slice 1's main gate reaches T33 within 0.1 LSB 6.3 ns after msb_force and its twin gate reaches T1 in 1.8 ns, against about 13 ns left before the LSB strobe with a 45 % clock. Met.
   * - 4
     - The MSB strobe fires before slice 0's preamp has seen the hold step. With d1 of 1 ns and a 2 ns preamp, slice 0 sees 39 % of the pedestal while the LSB slices see all of it.
     - moderate
     - d1 of at least three preamp time constants at every corner. The model takes slice 0's view of the pedestal from its own block run.
     - Clock generator bench: d1 from 4.24 ns (ff_hot) to 7.48 ns (ss_hot), at least 3.1 preamp time constants (ff_hot, 1.35 ns). MSB step bench: d1 of 4.68 to 7.88 ns in the converter, at least 3.3 time constants, and slice 0's preamp at its strobe lies within 0.33 mV (input-referred) of its settled value at every corner. The hold step itself is only -0.42 to +0.05 mV, so the passed fraction (1.21 at the slow corners) is a weak figure where the step is below 0.2 mV. On the extracted slice (``msbstep`` at tt, ss_cold, ss_hot and ff_hot): d1 of 4.69 to 7.89 ns is 1.8 to 2.5 preamp time constants (2.57 to 3.19 ns), short of the three of the fix, which stays on the pending list. Slice 0's preamp at its strobe lies within 0.19 mV (input-referred) of its settled value, with hold steps of -0.42 to +0.05 mV. The trip check at tap 32 (CI run of commit aa0daca) puts the converter's transition 0.1 mV below the ideal tap and the model's, which takes slice 0's residue of the hold step from the same conversion, 0.12 mV above it, 0.22 mV apart against 1.25 mV.
   * - 5
     - The test-mode shift register is reloaded at every conversion, so with shift_en high for 32 clocks scan_out shows d0 of 32 conversions and never d1 to d31.
     - moderate
     - Load only while shift_en is low. A read takes 33 clocks with the input and msb_force_pin held.
     - The logic bench (``signoff sim signoff/emeref.toml logic``) makes 33-clock test-mode reads at the centres of codes 12 and 45 with msb_force_pin at 0 and at 1, and two more of bubbled words, and compares scan_out before every clock edge with the raw bits that the model writes. It printed 0 failures in the CI run of commit d5406b9. A copy of the logic that reloads while shifting failed it (design notes, "Conversion control logic").
   * - 6
     - The reference source impedance was not stated, and the ladder current makes the transfer depend on it. At 250 uA through 50 Ohm per pin, T1 and T63 move by 11.7 mV.
     - serious
     - One bench network for every bench and the model, with DC references through 5 Ohm. Ladder raised to 6.4 kOhm (125 uA). At least 5 pF of cap_cmim on each reference pin.
     - Bench network in every converter bench. Ladder bench: 124.95 uA at tt, end taps within 0.66 mV at every corner, 5.8 pF on each pin. Staircase rows: all 64 code centres read right at tt, ss_cold, ss_hot and ff_hot, including T1 and T63. The trip check in the same run finds the tap nodes of T1 and T63 at +0.61 and -0.60 mV from their ideal values through the 5 Ohm network, and the model's trip points, which use the same network, within 0.27 and 0.28 mV of the converter's.
   * - 7
     - The track phase has no margin. At 2.9 pF through 1.2 kOhm a full-scale step needs 16.9 ns against a 17 ns track, and a 45 % clock leaves 1 LSB behind.
     - serious
     - Duty cycle 45 to 55 %. d2 set at ss_hot just above the LSB decision. Hold node at most 5 pF, a one-code step within 0.2 LSB in the shortest track and a full-scale step within 0.5 LSB in two conversions.
     - Sampler bench: one-code residue at most 0.135 LSB and full-scale residue at most 0.125 LSB after two tracks of 17 ns. Acquisition bench, codes 0 and 63 in turn at ss_cold with a 45 % clock: with a full-scale step at every conversion all 8 codes are wrong (code 0 reads 3, code 63 reads 58), as the finding predicted. With each code held for two conversions the second conversion is always right, at most 0.26 LSB from the centre, which is the two-conversion rule of the datasheet. On the extracted slice with the ten-cell d2 and Gear integration, the second conversion is right at ss_cold (0.31 LSB from the centre) and at ss_hot, where a run with a 20 ps maximum step puts it 0.52 LSB from the centre, over the 0.5 LSB budget and on the pending list (design notes, "Acquisition at ss_hot against a 20 ps run").
   * - 8
     - The resolve row judges only a time, so a wrong decision can pass. With the select lines swapped and MSB 0, the slice meets about -400 mV of overdrive and decides faster.
     - moderate
     - Preset the SR latch to the wrong value before each strobe, time d reaching the right value, and print 25 ns when it does not.
     - Resolve bench as described. The planted fault with swapped select lines is not built yet and is on the pending list.
   * - 9
     - CI time is over the limit as planned. At a 20 ps maximum step a staircase segment costs about 11.6 CPU minutes.
     - serious
     - A maximum step chosen by a convergence run, a CPU table from counted runs, the offset bisection inside one run.
     - The staircase runs at a 1 ns maximum step, which gives the same codes as 20 ps on segment 4 at tt (held input within 0.128 mV). The CPU time of CI is in row 14.
   * - 10
     - End-point INL, not the offset row, limits comparator offset. Transitions 2 and 62 carry the square root of two times the offset, so 2.5 mV gives a three-sigma INL of 0.84 LSB.
     - serious
     - Offset sigma at most 1.7 mV at the worst corner, systematic shift of LSB transitions at most 0.07 LSB. The 2.5 mV of the offset row stands.
     - First cut, schematic: 2.05 to 3.24 mV. Second cut, extracted slice: see row 12. The 1.7 mV design target is still missed at ff_hot, so end-point INL stays at risk. The model is not built yet. The model in the CI run of commit aa0daca gives three-sigma INL of 0.567 (ss_cold) to 0.662 LSB (ff_hot), each with a standard error of 0.031 to 0.034 LSB, and 0.590 LSB at ff_hot with a second seed, all within 0.75 LSB. The 1.7 mV target is still missed at ff_hot, where the model's offset sigma is 1.89 to 1.93 mV, but the INL holds 2.6 standard errors below its limit.
   * - 11
     - The LSB strobe kicks the held node through the drain overlap of 31 input devices, a step of 1.4 to 4.7 mV.
     - moderate
     - Measure the step in the converter and give it to the model. Reduce it by a cascode or neutralisation within the 0.07 LSB budget.
     - Kick bench at tt on the first cut's schematic: 0.26 to 0.53 mV at the MSB strobe, 0.31 to 0.53 mV across the tap swap and 1.6 to 5.1 mV at the LSB strobe. On the extracted slice of the second cut: 0.79, 0.73 and 3.67 mV at worst. The first extracted layout stepped vhold by 4.3 mV at the swap, because vhold coupled 3.47 fF to ref_main and 1.82 fF to ref_twin, and mirrored routing brought both to 2.95 fF. The swap step is still over its 0.5 mV budget, and the LSB strobe kick is not reduced yet. Both are on the pending list. The model takes the kick from its converter block (at tt the trip check saw vhold 2.08 mV up 2 ns after the LSB strobe with no LSB slice reading 1, at tap 1, and 3.81 mV with 30, at tap 31) with a share of 0.005 that a slice still regenerating sees. The trip check at tt puts the model within 0.31 mV of the converter at all eight taps, so the kick needs no cascode or neutralisation for the 1.25 mV agreement.
   * - R1
     - At ss_hot the latches are reset just after the LSB decision time at 6.25 mV. For T20 + 3 mV after a code-19 input, slice 20 needs 0.7 more regeneration time constants, is reset first, and keeps its old bit, so a transition moves with history by nearly 0.5 LSB.
     - serious
     - Size d2 for the decision at about 0.5 mV, at both temperature extremes and both vddh limits, and take it out of the track time. Measure the trip point through the clock generator from both SR states.
     - History bench at ss_cold and ss_hot, vddh 3.0 and 3.6 V. On the schematic, with d2 of eight delay cells (4.21 ns at ss_cold, 5.11 ns at ss_hot), the trip point of slice 20 moved by at most 0.063 mV between the two preset states. On the extracted slice the decision at 0.5 mV takes 4.15 ns at ss_cold with vddh 3.6 V, the latch was reset before it decided, and the row failed there. d2 is now ten cells (5.06 ns at ss_cold, 6.19 ns at ss_hot), and ``signoff sim signoff/emeref.toml history --corner ss_cold,ss_hot --at vddh=3.0,3.6`` on the extracted slice gives shifts of 0.0305 to 0.094 mV. The project's own row trip_history (at most 1 mV) keeps it so
   * - 12
     - The offset comes from how the PDK draws length. Each instance gets one length draw of 3 nm (hv) whatever its fingers, so the 4-finger 44/0.5 um pair carried about 1.8 mV of the preamp's 2.25 mV at ff_hot, and a 1 um pair would cost gain, load voltage and hold-node capacitance.
     - serious
     - Every matched pair netlisted as the unit devices that its common-centroid layout places, kept separate in the extracted slice. The rest taken from the latch share.
     - Preamp pairs in 8 units a side, StrongARM pairs in 2 units a side, cross-coupled NMOS lengthened to 0.26 um, which took the latch alone from 8.1 to 5.7 mV at ff_hot. Offset row on the extracted slice in the clean-clone CI run of commit d6d57e3: 1.51 to 1.97 mV over the 12 points (worst at ff_hot, vref 0.9875 V), so the 2.5 mV row and the 2.0 mV stretch row are met, and the 1.7 mV design target is still missed at ff_hot. See the design notes, "Second cut of the slice".
   * - 13
     - Nothing measured how the LSB-strobe kick on vhold moves the LSB transitions against transition 32.
     - serious
     - Converter trip-point bench at taps 1, 31, 32, 33 and 63 at tt and ss_cold, both directions, then a cascode or neutralisation.
     - ``benches/trippoint.sp`` is built, and runs at reltol=1e-4 (see finding 17). Its stepped sweep on the extracted slice, 0.5 mV a conversion, at taps 1, 31, 32, 33 and 63, at tt and ss_cold, stepping up and down, changes its decision exactly once in every run, and every LSB transition lies within 0.36 mV of its tap node at tt and 0.67 mV at ss_cold (tap 1, swept again in 0.1 mV steps), against 0.9 mV. Taps 1 and 31, where nearly all other LSB slices decide 0 or 1, bound the effect of the LSB-strobe kick, which still steps vhold by 3.67 mV at tt (kick bench). No cascode or neutralisation was needed. See the design notes, "Converter trip points". The trip check at taps 1, 31, 33 and 63 (CI run of commit aa0daca) prints the model's systematic term beside the converter's trip point: +0.20, -0.16, +0.04 and +0.54 mV, and the two trip points lie within 0.28 mV of each other.
   * - 14
     - CI ran at three times its aim, and nothing bounded what was still to come.
     - serious
     - 240 CPU minutes for the whole sign-off, with a budget by bench.
     - Inverter loads, KLU, a shorter offset search (0.04 to 0.05 CPU minutes a run on the schematic) and a shorter history search, then a search for cheaper integration settings on the extracted slice (reltol, trtol, xmu, vntol and abstol), none of which kept the held input within 0.1 mV of a 20 ps run. The mismatch runs need Gear integration, which costs about 30 % more. The clean-clone CI run of commit 4196cbf took 91.1 minutes on 8 cores, with 695.8 CPU minutes of simulation (624.7 of them in the 64 staircase segments, a median 9.87 a segment), against 30 minutes and 240 CPU minutes. The run of commit 990a124, on the same circuit, took 86.5 minutes and 659.9 CPU minutes. The CPU table by row is in the README. Missed, and on the pending list.
   * - 15
     - The offset row never ran at the lowest-gain supply, 125 C with vddh at 3.0 V.
     - moderate
     - The project's own row offset_sigma_low_vddh at ss_hot and ff_hot with vddh 3.0 V.
     - Row offset_sigma_low_vddh on the extracted slice, same CI run: 1.59 mV at ss_hot and 1.88 mV at ff_hot, met.
   * - 16
     - The offset and history bisections passed a dead comparator.
     - moderate
     - Print a failing value when the final interval touches an edge of its window or d took one value only.
     - Both decks print 1000 in that case and say why. The offset bench with the StrongARM's tail switch held off, in a scratch copy at tt and vref 0.2125 V with 3 samples, printed 1000 in every sample, and sign-off refused the row as not measured, so it fails. The trip-point bench has the same guard.
   * - 17
     - Slice 0's decision in the converter was not a clean function of its input.
     - serious
     - Find the mechanism and fix it with the LSB-strobe kick.
     - The non-monotonic decisions came from the integration tolerance. Against a 20 ps run at reltol=1e-4, the default reltol moved the MSB strobe by 0.26 ns and the held input by 0.12 mV, which decides a comparison within a millivolt of the tap. With reltol=1e-4 the trip points of slice 0 on the extracted slice are -0.24 and +0.26 mV at tt and +0.27 and +0.27 mV at ss_cold (from below and from above, against the tap node, +/-0.25 mV), and monotonic. The kick of the StrongARM on ref_main (7 mV within 0.2 ns of the strobe) is real, but the same at every conversion. The tap-swap step, measured from before the MSB strobe to before the LSB strobe, is 0.088 mV at tt (kick bench), against 0.5 mV. The old figure of 0.53 to 0.73 mV was the decay of slice 0's own decision kick on vhold, measured from a point inside it.
   * - 18
     - The staircase's integration was held to 0.1 mV of a 20 ps run, a sixtieth of the 6.25 mV margin of a code centre, and that kept CI at three times its aim.
     - serious
     - Choose the settings against the row's own margin: the same codes, the held input within 0.5 mV and power within 0.1 % of a 20 ps run on segments 0, 4 and 7 at tt and ss_cold, and all 32 mismatch runs completed.
     - Six settings were tried (design notes, "Staircase integration against its row"). Every trapezoidal setting stopped at vrefp, a 29 ps pole of the 5 Ohm source and 5.8 pF, in a mismatch run or at ss_cold, and Gear at reltol 2e-3 lost convergence at a clock edge at ss_cold. Gear with trtol=14 kept the codes, the held input within 0.179 mV and power within 0.015 %, and all 32 mismatch runs completed with every code right in the sign-off run of the clean-clone CI run of commit aa0daca. The staircase and acquisition benches, the model's converter block and the trip check use it. In that run the staircase took 379.9 CPU minutes, a median 5.92 a segment, against 624.7 before. Gear with trtol=28 kept the codes and the held input within 0.398 mV, but stopped one typical segment at vrefn in the CI run of commit d96e7a0, so it was refused. The CI run of commit d5406b9 took 81.2 minutes on 8 cores with the logic and the flow added. The 70 minutes of the plan and the 30 of the specification are still missed, and on the pending list.
   * - 19
     - The plan read the staircase's held-input error as a kick of 0.1 mV for each slice that reads 1, which would move tap 31 by 3 mV.
     - serious
     - Take the kick term from a converter conversion at a DC input, and the held error against the input level as a static term of every transition.
     - The model's converter block converts six settled levels and gives the held error before each strobe, the vhold step after the LSB strobe against the count of ones, and slice 0's view of the hold step. Its systematic term at tt runs from -0.19 mV (tap 16) to +0.89 mV (tap 48), and the held-error term moves the INL by at most 0.006 LSB (0.662 against 0.656 LSB at ff_hot). The trip check holds the term against the converter at taps 1, 31, 33 and 63, within 0.28 mV (design notes, "Trip check").
   * - 20
     - Three-sigma INL at ff_hot has a thin margin, and a small Monte Carlo decides it.
     - serious
     - Print sample counts and standard errors, with samples enough for 0.05 LSB on INL at every corner; the offset split into the preamp's and the latch's share; the model at ff_hot with a second seed; the end-tap offset toward 1.7 mV where the INL lies within two standard errors of its limit.
     - The model prints its sample counts (4000 trials, 100 preamp, 50 latch and 100 ladder samples) and a bootstrap standard error of 0.031 to 0.035 LSB on DNL and INL. The offset is split into the preamp's share, from DC operating points of 100 extracted slices, and the latch's, from 50 latches cut out of the extracted slice, and the split gives 1.62 to 1.93 mV against the offset row's 1.51 to 1.97 mV (design notes, "Model"). INL at ff_hot is 0.662 LSB with seed 1 and 0.590 LSB with seed 2, both met, and 2.6 standard errors below the limit, so the end-tap offset was not changed.
   * - 21
     - The trip check and the staircase cost more at CI's load than the plan allowed.
     - moderate
     - Each trip-check bisection in one transient that stops after each decision and resumes; every bench budgeted from a timed run with eight runs side by side.
     - ``benches/tripcheck.sp`` runs the warm-up and five bisection steps in one transient. In the CI run of commit aa0daca a tap took a median of 10.4 CPU minutes (82.8 for the eight taps) with eight runs on the machine, against 7, and the model's block simulations 9.2 to 10.9 CPU minutes a corner, against 4. The trip check now integrates with Gear and trtol=14, which moved a trip point by one bisection step at most against reltol=1e-4, and took 3.3 to 3.6 CPU minutes of ngspice a tap in the CI run of commit d5406b9 (39.6 minutes for the eight runs in the CPU table). The model runs its converter decks two at a time, which took the narrow-pair fault's reruns at the end of CI from 12.5 to 6.1 minutes of wall time. The model is still over its CPU budget (design notes, "Bench time"), with the CPU table in the README.
   * - 22
     - The preamps recover too slowly after a tap swap at the slow corner with a short low phase.
     - moderate
     - The swap bench at ss_hot with a 55 % clock prints the preamp output at the LSB strobe, the model carries the residue into SNDR, and the preamp time constant goes back to its 2 ns budget once the specification is built.
     - ``signoff sim signoff/emeref.toml swap --corner ss_hot --at duty=0.55`` on the extracted slice: the select lines move 12.1 to 12.5 ns before the LSB strobe, and the preamp residue there is +2.44 mV (T1 to T33) and -3.04 mV (T63 to T31), 0.24 LSB at worst, input-referred. The model takes its swap residue from its own block at each corner. Staircase segment 4 at ss_hot with a 55 % clock read every code right in four mismatch samples, run only with a trapezoidal setting that was later refused (design notes, "Tap swap at the slow corner"). The time constant is still on the pending list.
   * - 23
     - The trip check's model trip point took its systematic term from the converter transient that it judges, so writing ``in - hold`` for the held error in the model's block simulation changed the model's S_k and left trip_error_mv the same at all eight taps.
     - serious
     - The model's trip point comes from the model's own block simulations at tt through ``model.nominal_trip``, at only the levels that the model reads at the tap. The same-run terms are printed beside it as a diagnostic.
     - ``tripcheck`` at the eight taps in the CI run of commit 798a197, with the model's trip point from its own level runs: 0.01 to 0.54 mV against 1.25 mV, met, and each equal to the model's nominal trip point at tt in the same run. ``tests/test_tripcheck.py`` flips the sign of the held-error table and sees the model's trip point move by twice the held error at taps 1, 31, 32 and 63, and ``tests/test_model.py`` does the same at the eight taps (design notes, "Trip check").
   * - 24
     - The reset test cannot fail on a missing or synchronous reset of any register, because it samples first at 65 ns and checks only for unknown values.
     - serious
     - Drive every output to 1 before each reset assertion, then check every output bit is 0 within 1 ns of the assertion and before the first clock edge.
     - Still open. The reset test is unchanged, and the four reset slips have not been planted yet.
   * - 25
     - The first code after reset is wrong: rst_n released 5 ns after a rising edge with the input at code 45 reads 13, then 45.
     - moderate
     - Present code 0 until a d0 registered after the release has reached the aligned MSB, and add a bench row that releases reset with conversions running.
     - Still open. The logic and its bench are unchanged.
   * - 26
     - The scan register's hold while shifting is never tested, so a register that reloads while shifting passes the bench.
     - moderate
     - Vectors that change the converter's bits during every shift, and the reload as a planted slip.
     - Still open.
   * - 27
     - The flow does not gate slew, capacitance or fanout violations, and a missing report ends in a traceback.
     - moderate
     - Print the electrical violations at each corner as a figure held at 0 by the project's own row, and fail with a message on a missing report.
     - Still open.
   * - 28
     - The model never runs at the lowest-gain supply, 125 C with vddh 3.0 V.
     - moderate
     - The model at ss_hot and ff_hot with vddh 3.0 V as the project's own rows on DNL, INL and missing codes.
     - Own rows dnl_3sigma_low_vddh, inl_3sigma_low_vddh and missing_codes_low_vddh on ``model_linearity`` at ss_hot and ff_hot with vddh 3.0 V, CI run of commit 798a197: DNL 0.602 and 0.693 LSB, INL 0.587 and 0.680 LSB, no missing code, all met. The INL at ff_hot lies 1.9 standard errors below its limit, and the end-tap offset has not been brought toward 1.7 mV (pending list).
   * - 29
     - The linearity rows are per-code figures, and the part's own yield at its worst code is not printed.
     - moderate
     - The rows keep their per-code definition. The model also prints the per-part worst-code DNL and INL at 99.865 % and the share of parts beyond each limit, and the datasheet gives both.
     - The model at every corner prints the 99.865 % point of each part's worst code with its interval and the share of parts beyond each limit, and the datasheet gives both kinds of figure. CI run of commit 798a197: INL 0.730 to 0.849 LSB and DNL 0.776 to 0.902 LSB at the locked corners, 0.886 and 0.943 LSB at ff_hot with vddh 3.0 V, and 0.99 % of parts beyond 0.75 LSB of INL at ff_hot. The per-part INL misses 0.75 LSB at three corners and is on the pending list.
   * - 30
     - The SNDR is three sigma below the mean of 100 trials, which reads high for a skewed spread, it takes settling at a 45 % clock and the residue at 55 %, and it applies the falling MSB's residue to a rising MSB with the wrong sign.
     - minor
     - Both residues with their signs, settling and residue at one duty, and an order statistic over many trials with its interval.
     - The model applies the upward residue where the MSB rose and the downward one where it fell, both at the 45 % clock of its sine run, and takes the SNDR at the 0.135 % point of 10,000 parts with its interval. ``tests/test_model.py`` feeds {+2, -3} mV and {-3, +2} mV. CI run of commit 798a197: 33.18 to 35.62 dB, the stretch row missed at every corner (pending list).
   * - 31
     - The preamp outputs carry about 75 fF at ss_hot against the 47 fF of a 2 ns time constant, most of it wiring.
     - moderate
     - Redraw the preamp outputs: latch rows nearer the preamp, a vss track between pre_m and pre_p, shared drain diffusion.
     - Still open. The slice layout is unchanged, and preamp_time_constant stays on the pending list.
   * - 32
     - The hold node carries about 5.0 pF at the slow cap corner, so the second conversion after a full-scale step at ss_hot lies 0.52 LSB from its centre.
     - moderate
     - Leave a free track between vhold and the dummy-gate vddh track, and keep its coupling to pre_p and pre_m balanced.
     - Still open. acquisition_two_conversions stays on the pending list.
   * - 33
     - The sampler bench loads vhold with a stand-in of about 3.6 pF, and the datasheet gives d2 from eight delay cells where the schematic has ten.
     - minor
     - Drive the sampler bench into the 32 extracted slices at ss_cold and ss_hot, load the ladder and clock benches with the real blocks, and correct the datasheet's timing.
     - Still open for the sampler, ladder and clock benches and the datasheet's timing. The model's sine run does drive the sampler into the 32 slices' hold-node load (design notes, "Sine run on the whole slices").
   * - 34
     - The bias diode is one 40 um finger, outside the 0.30 to 10 um a finger of the sg13_hv_pmos card.
     - moderate
     - Draw the diode as ten 4/2 um fingers, and measure the drawn tail.
     - Still open.
   * - 35
     - The vhold strap along the row adds about 300 Ohm that no bench sees, because the converter netlist ties the 32 vhold pins to one node.
     - serious
     - Widen the strap below 30 Ohm end to end, join the sampler at the middle of the row, and put the strap's sections into the converter netlist until the row is drawn.
     - Still open.
   * - 36
     - A trip check that runs the model's block simulations beside its bisection reaches its time-out or doubles its cost.
     - serious
     - One run a tap, simulating only the blocks that the model's prediction at the tap needs, with its CPU time from its own log, and the narrow-pair fault aimed at the model's one-corner row.
     - CI run of commit 798a197: one run a tap, 6.3 to 9.1 CPU minutes each (3.3 to 3.5 in the converter's transient), 60.1 in all, well inside the bench's 40 minutes. The narrow-pair fault reruns only ``model_linearity`` at ff_hot with seed 2 (DNL 1.634 LSB, caught) in 6.4 minutes of wall time.
   * - 37
     - The model's rows at vddh 3.0 V cannot be told from runs at 3.6 V.
     - moderate
     - The model prints the vddh that it simulated with the preamp's nominal gain and V_RL, held against the preamp bench at the same corner and supply.
     - Both model benches print vddh_v, preamp_gain and v_rl_v. CI run of commit 798a197: 3.0 V, 5.196 and 0.3941 V at ss_hot and 3.0 V, 5.203 and 0.4076 V at ff_hot, against 5.195 and 0.3941 V and 5.202 and 0.4076 V from ``signoff sim signoff/emeref.toml preamp --at vddh=3.0`` at the same corners.
   * - 38
     - A first code that waits only for the aligned MSB's first load is still wrong after a release 5 ns after a rising edge.
     - moderate
     - Present code 0 until a d0 registered after the release has reached the aligned MSB, with a bench release inside the datasheet's window.
     - Still open.
   * - 39
     - The quantiles rest on too few tail trials: with 1000 SNDR trials 1.35 fall below the 0.135 % point on average, and the per-part point over 4000 trials rests on about five parts.
     - minor
     - 10,000 SNDR trials drawn once, outside the bootstrap, with the binomial interval of the order statistic, and about 20,000 parts for the per-part point.
     - The model draws 20,000 parts and 10,000 SNDR trials once, outside the bootstrap, and prints the order statistic's 95 % interval: for the SNDR at tt 35.19 to 35.51 dB about 35.42 dB in the CI run of commit 798a197.
   * - 40
     - The model's SNDR does not carry the sampler's tracking error for a moving input, which departs from its best-fit sine by 1.74 mV rms at tt and 3.02 mV rms at ss_hot in the whole converter.
     - moderate
     - A short sampler run with its real slice load tracking a full-scale sine at the corner, the held error as a function of level and slope from it within 0.5 mV rms, carried into the SNDR.
     - The model's block simulations run the sampler with the 32 slices' hold-node load on a full-scale sine at each locked corner, fit the held error as quartics in the level times one and the slope, and carry the slope term into the SNDR. Own row held_sine_agreement, CI run of commit 798a197: 0.14, 2.05, 0.41 and 0.04 mV rms at tt, ss_cold, ss_hot and ff_hot against 0.5 mV, missed at ss_cold after four recorded attempts and on the pending list (design notes, "Held-error fit of the sine run").
   * - 41
     - The hold node dips by 7.7 to 17.5 mV when the sampler reopens after the LSB strobe, so every track starts farther from its target.
     - moderate
     - Find the source and remove it, for example by reopening the sampler after the latches have reset, and print the dip in the kick bench at every corner.
     - Still open.
   * - 42
     - Each d pin is the slice's unbuffered SR latch with no rated load, so a routed d can miss the resolve row.
     - moderate
     - Rated for one gate input, with a buffer at each pin.
     - Datasheet pin table. Resolve loads d with one sg13g2_inv_1.
