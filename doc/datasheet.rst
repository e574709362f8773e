emeref datasheet
================

emeref is a 6-bit, 20 MS/s flash ADC hard macro on IHP SG13G2 for the sensed output voltage of a buck converter. It ships untrimmed with no missing codes. One sampler holds the input at the falling clock edge. A midpoint comparator (slice 0) decides the MSB, and the MSB then switches one half of the reference ladder onto 31 LSB comparators that see the same held input. The LSB decision follows at the rising edge. The conversion control logic emeref_ctrl aligns the MSB with the LSB thermometer, removes bubbles and presents a 6-bit code. A test mode lets a tester force the MSB and shift out the 32 raw comparator bits, so that every comparator's trip point can be measured at DC.

The figures in this datasheet come from the clean-clone CI run of commit 798a197 (``bash .ci/run``, which runs ``signoff run signoff/emeref.toml`` and ``signoff run signoff/slice.toml``), unless a figure names another run. Each figure says whether it comes from the extracted slice layout (the comparator slice drawn and extracted, the other blocks as schematics with estimated wire loads), from the schematic, or from the model.

Block diagram
-------------

.. code-block:: text

    vin --[1k]--> sampler --vhold--+--> slice 0  (T32, T32) --d0--> steer --sel, selb--+
                       ^           +--> slice 1  (T1, T33)  --d1---------------------->|
    clk --> clockgen --+ trk       +--> ...                                            |
               |  stb_msb, stb_lsb +--> slice 31 (T31, T63) --d31--------------------->|
    vrefp, vrefn --> ladder T1..T63 --> tlo, thi of every slice
    vddh --> bias --vbias--> preamp tails
                                          d[31:0] --> emeref_ctrl --> code[5:0], scan_out
                  test_mode, msb_force_pin, shift_en --> emeref_ctrl --> test_en, msb_force --> steer

Each comparator slice holds a resistively loaded preamp with an sg13_hv PMOS input pair on vddh, a StrongARM latch and an SR latch on vdd, and a 2x2 crossbar of select switches. Slice j compares the held input with tap j when the MSB is 0 and with tap 32 + j when it is 1. The ladder has 64 equal rppd segments between vrefn and vrefp, so tap k lies at 0.2 V + k x 12.5 mV, and code n has its centre at 0.2 V + (n + 0.5) x 12.5 mV.

Pins
----

The analog core:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vin
     - input
     - analog input, 0.2 to 1.0 V, to be driven through at most 1 kOhm
   * - vrefp, vrefn
     - input
     - ladder references, 1.0 V and 0.2 V, from DC sources of at most 5 Ohm. Each pin carries 5.8 pF of cap_cmim on the macro, and the ladder draws 125 uA
   * - clk
     - input
     - 20 MHz conversion clock, 45 to 55 % duty cycle. The input is held at the falling edge
   * - test_en, msb_force
     - input
     - from emeref_ctrl. With test_en high the select lines follow msb_force instead of slice 0
   * - d0
     - output
     - slice 0 (MSB), to emeref_ctrl. Driven directly by the slice's SR latch and rated for one gate input at the pin. Place a buffer (for example sg13g2_inv_1 or sg13g2_buf_1) at the pin, because the decision times are given with one sg13g2_inv_1 input and no route on d
   * - d1 to d31
     - output
     - LSB thermometer, to emeref_ctrl. Each pin is driven and rated as d0 and needs its own buffer
   * - vdd
     - supply
     - 1.2 V (1.08 to 1.32 V), every block but the preamps
   * - vddh
     - supply
     - 3.3 V (3.0 to 3.6 V), preamps and their bias
   * - vss
     - supply
     - ground

The conversion control logic emeref_ctrl is delivered as synthesisable SystemVerilog (``rtl/emeref_ctrl.sv``) and is placed and routed with your digital logic:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - the converter's clock. Both edges are used
   * - rst_n
     - input
     - asynchronous reset, active low. Every output is 0 in reset. Release it 2 to 10 ns after a rising edge, because both clock edges are used and there is no synchroniser
   * - d[31:0]
     - input
     - d0 to d31 of the analog core
   * - test_mode
     - input
     - test mode, 2 to 10 ns after a rising edge. Reaches test_en at the next falling edge
   * - msb_force_pin
     - input
     - the forced MSB in test mode, 2 to 10 ns after a rising edge. Reaches msb_force at the next falling edge
   * - shift_en
     - input
     - 2 to 10 ns after a rising edge. Low: each conversion loads its 32 raw bits into the scan register. High: the register shifts out on scan_out, one bit a clock, d0 first, and is not loaded again
   * - code[5:0]
     - output
     - the output code, changing at the rising edge and valid 10 ns before the next one
   * - scan_out
     - output
     - the scan register's output, changing at the rising edge and valid 10 ns before the next one
   * - test_en, msb_force
     - output
     - to the analog core, changing at the falling edge and at the core within 3 ns of it

Timing
------

Every phase of the conversion comes from the two clock edges. The times below are after the falling edge that holds the input.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - Input held (sampler opens)
     - 0
   * - MSB strobe, select lines moved
     - 4.7 to 7.9 ns, select lines about 10.4 ns at ss_hot
   * - d0 valid
     - 20 ns
   * - LSB strobe (rising edge)
     - 22.5 to 27.5 ns
   * - d1 to d31 valid
     - 20 ns after the rising edge
   * - Sampler tracks again
     - the LSB strobe plus d2 (4.2 ns at ss_cold, 5.1 ns at ss_hot)
   * - d0 registered in emeref_ctrl
     - the rising edge
   * - d1 to d31 and the aligned MSB registered
     - the next falling edge, 50 ns
   * - code valid
     - the rising edge after that, 72.5 to 77.5 ns, plus the clock-to-output delay of emeref_ctrl

The code of the sample held at a falling edge therefore appears one and a half clocks later. The shortest track lasts 22.5 ns less d2 and the strobe delay, 17.2 ns at ss_hot with a 45 % clock.

Electrical characteristics
--------------------------

Limits are the specification's. The conditions are the locked corners: tt (1.2 V, 3.3 V, 25 C), ss_cold (1.08 V, 3.0 V, -40 C), ss_hot (1.08 V, 3.6 V, 125 C) and ff_hot (1.32 V, 3.6 V, 125 C), with slow or fast passives matching the process.

.. list-table::
   :header-rows: 1
   :widths: 26 24 12 38

   * - Parameter
     - Value
     - Limit
     - Source
   * - Resolution, sample rate
     - 6 bits, 20 MS/s
     -
     -
   * - Input range
     - 0.2 to 1.0 V, LSB 12.5 mV
     -
     - vrefn and vrefp
   * - Codes at the 64 code centres
     - all right at every corner, and within one code in 32 mismatch runs (largest error 0)
     - 0 wrong, at most 1 LSB under mismatch
     - staircase, 8 segments a corner and 4 mismatch samples of each at tt, extracted slice
   * - Power, both supplies and the ladder
     - 5.49 to 5.50 mW at tt
     - 8 mW
     - staircase at tt, extracted slice
   * - Comparator offset, sigma
     - 1.51 to 1.97 mV (1.97 mV at ff_hot, tap 63)
     - 2.5 mV
     - offset, 30 mismatch samples at taps 1, 32 and 63 at every corner, extracted slice
   * - Comparator offset, sigma, vddh 3.0 V
     - 1.59 mV (ss_hot), 1.88 mV (ff_hot)
     - 2.5 mV
     - offset at tap 1, 30 samples, extracted slice
   * - LSB decision, 6.25 mV overdrive
     - 0.76 to 3.40 ns (3.40 ns at ss_cold, vddh 3.6 V)
     - 4 ns
     - resolve at every corner, vddh 3.0 and 3.6 V, extracted slice, with one sg13g2_inv_1 input and no route on d
   * - Trip point shift with the previous decision
     - 0.094 mV at most
     - 1 mV
     - trip history at ss_cold and ss_hot, extracted slice
   * - DNL, three sigma, worst code
     - 0.580 to 0.663 LSB (0.663 LSB at ff_hot), standard error 0.031 to 0.034 LSB; 0.693 LSB at ff_hot with vddh 3.0 V
     - 0.9 LSB
     - model at every corner and at ss_hot and ff_hot with vddh 3.0 V, 20,000 parts; the largest over codes of the mean plus three sigma
   * - INL, three sigma, worst code
     - 0.558 to 0.651 LSB (0.651 LSB at ff_hot), standard error 0.030 to 0.033 LSB; 0.680 LSB at ff_hot with vddh 3.0 V
     - 0.75 LSB
     - same
   * - DNL of the worst code of a part, 99.865 % of parts
     - 0.776 to 0.902 LSB (0.902 LSB at ff_hot); 0.943 LSB at ff_hot with vddh 3.0 V
     - 0.9 LSB
     - model, each part's largest DNL over its codes, 20,000 parts
   * - INL of the worst code of a part, 99.865 % of parts
     - 0.730 to 0.849 LSB (0.849 LSB at ff_hot); 0.886 LSB at ff_hot with vddh 3.0 V. 0.08 to 0.99 % of parts lie beyond 0.75 LSB (1.65 % at ff_hot with vddh 3.0 V)
     - 0.75 LSB
     - model, each part's largest INL over its transitions, 20,000 parts
   * - Missing codes at three sigma
     - none
     - none
     - model at every corner
   * - SNDR, 1.1 MHz full-scale input, 0.135 % of parts below it
     - 33.18 to 35.62 dB (33.18 dB at ss_cold; means 33.58 to 36.65 dB) at a 45 % clock
     - 36 dB (stretch)
     - model at every corner, 10,000 parts, with the held input of a moving input from a sampler run on a sine. Missed at every corner
   * - Model against transistor trip points
     - 0.01 to 0.54 mV at taps 1, 8, 16, 31, 32, 33, 48 and 63
     - 1.25 mV
     - trip check at tt, whole converter with the extracted slice, in test mode
   * - Comparator noise, input-referred (estimate)
     - 139 uV rms at tt, 181 uV rms at ss_hot
     -
     - .noise of the preamp in the extracted slice
   * - emeref_ctrl timing, 5 % derate
     - setup and hold slack 1.881 and 0.394 ns at the slow corner, 2.525 and 0.164 ns at the fast corner
     - 0 ns
     - stock OpenROAD flow, routed with 0 violations, 581 cells on 156 x 156 um

The comparator noise is an estimate from .noise of the preamp in the extracted slice, integrated to the strobe, because ngspice has no periodic noise analysis: 139 uV rms at tt and 181 uV rms at ss_hot, input-referred, in the model runs of the same CI run.

Typical curves
--------------

.. figure:: staircase_tt.png

   Staircase through the 64 code centres at tt on transistors with the extracted slice, and the held input against the input at each LSB strobe (``make plots`` from the staircase records of the CI run of commit 798a197).

.. figure:: linearity_ff_hot.png

   DNL and INL per code from the model at ff_hot, the worst of the locked corners, mean and three-sigma envelope over 20,000 parts (``make plots`` from the model's parameters of the same run).

.. figure:: offset_ff_hot.png

   Slice offset at ff_hot, 30 fixed-seed mismatch samples of the extracted slice at each of three taps (``make plots`` from the offset runs of the same run).

.. figure:: slice_layout.png

   Layout of one comparator slice, 40.0 x 187.09 um. Thirty-two slices line up along a 1280 um row.

Full-scale steps
----------------

The sampler tracks through your source resistance for the shortest track of 17.2 ns, which settles a one-code step to within 0.14 LSB but not a full-scale step. After a step of more than a few codes, discard the first conversion and use the second. In the acquisition bench, which alternates codes 0 and 63 with a 45 % clock on the extracted slice, every second conversion reads the right code, and its held input lies 0.31 LSB from the centre at ss_cold and 0.52 LSB at ss_hot, against the 0.5 LSB budget (``signoff sim signoff/emeref.toml acquisition --corner ss_cold,ss_hot``, the ss_hot figure from a run with a 20 ps maximum step). At ss_hot with a 45 % clock the second conversion therefore keeps its code but not its 0.5 LSB margin, and this is on the pending list. Only two conversions a level were simulated, so no figure is given for the third.

Preamp recovery after a tap swap
--------------------------------

When the MSB changes from one conversion to the next, every LSB preamp sees its tap move by half the range, and it must recover before the LSB strobe. At ss_hot with a 55 % clock the select lines move about 10.4 ns after the falling edge and the strobe comes 12.1 ns later, so the preamps keep +2.44 mV (T1 to T33) and -3.04 mV (T63 to T31) of the swap, input-referred, at the strobe (``signoff sim signoff/emeref.toml swap --corner ss_hot --at duty=0.55``, extracted slice). That is 0.24 LSB, and it shifts the LSB transitions of a conversion whose MSB changed. It does not affect a DC input. A 50 % clock leaves the preamps more time. The model's SNDR takes the residue at a 45 % clock, the duty of its sine run, where it is +0.81 and -0.67 mV at ss_hot, so the SNDR at a 55 % clock is not given.

Test mode and trip points
-------------------------

In test mode you force the MSB from a pin, so that each LSB slice compares the input with a tap of the half that you choose, and you read all 32 raw comparator bits through scan_out. A DC sweep of the input then gives the trip point of every comparator: the 62 LSB trip points and the MSB trip point. Keep vrefp, vrefn, vdd and vddh at their values and run the clock at 20 MHz.

1. Hold rst_n high, shift_en low and test_mode high. Set msb_force_pin to 0. Let two clocks pass, so that test_en and msb_force have followed at a falling edge.
2. Set the input to the first level of the sweep, a few mV below 0.2 V, and let four clocks pass while it settles through its source.
3. Keep shift_en low. The input is held at the next falling edge, and that conversion is loaded into the scan register at the second rising edge after its hold edge.
4. Raise shift_en 2 to 10 ns after that rising edge. scan_out now shows d0. Read scan_out just before each of the next 32 rising edges: the bits come out as d0, d1, ..., d31. Keep the input and msb_force_pin unchanged until the last bit is read, so that a read takes 33 clocks.
5. Lower shift_en, step the input by 0.1 mV just after a falling edge, and repeat from step 3 up to a few mV above 0.6 V. The comparator noise is an estimated 0.14 to 0.18 mV rms, so a 0.1 mV step resolves each trip point within it.
6. Set msb_force_pin to 1, let two clocks pass, and sweep again from a few mV below 0.6 V to a few mV above 1.0 V.

With msb_force_pin at 0, bit j (j = 1 to 31) changes from 0 to 1 at the trip point of transition j, and with msb_force_pin at 1 at the trip point of transition 32 + j. Bit d0 is slice 0 in both sweeps and gives transition 32. Take each trip point as the level where the bit reads 1 in half of its reads, because noise makes the bit toggle within a few tenths of a mV of its trip point. From the 63 trip points T_1 to T_63, the LSB is (T_63 - T_1)/62, DNL of code n is (T_{n+1} - T_n)/LSB - 1, and INL of transition k is its distance from the line through T_1 and T_63, in LSB.

The model's trip points, from its own block simulations, agree with the transistor trip points of the whole converter in test mode within 0.01 to 0.54 mV at the eight taps 1, 8, 16, 31, 32, 33, 48 and 63 (tt, extracted slice), so a measured trip point far from its tap points to the comparator, not to the method.

What is not signed off
----------------------

In the CI run of commit 798a197 ``signoff run signoff/slice.toml`` ended SIGNOFF PASS, and every binding row of the specification in ``signoff run signoff/emeref.toml`` is met at its corners. The converter is not signed off: its own row on the model's held input for a sine missed at ss_cold, and the pending list (``signoff/pending``) holds it with these other items:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - SNDR (stretch row)
     - 33.18 dB at ss_cold to 35.62 dB at ff_hot, 0.135 % of parts below it, against 36 dB. The sampler's tracking of a moving input sets it, most at ss_cold, where its held input departs from a sine by 5.5 mV rms.
   * - Model's held input for a sine
     - 2.05 mV rms from the sampler run at ss_cold against 0.5 mV (0.04 to 0.41 mV at the other corners), so the ss_cold SNDR is uncertain.
   * - Worst code of a part
     - 99.865 % of parts stay within 0.849 LSB of INL and 0.902 LSB of DNL at ff_hot (0.886 and 0.943 LSB with vddh 3.0 V), over 0.75 and 0.9 LSB, and about 1 % of parts exceed 0.75 LSB of INL there. The rows, which take each code alone, are met.
   * - Full-scale step at ss_hot
     - the second conversion after a full-scale step lies 0.52 LSB from its centre at ss_hot with a 45 % clock, against the 0.5 LSB of the two-conversion rule. Its code is right.
   * - Preamp output time constant
     - 2.57 to 3.19 ns on the extracted slice against a 2 ns budget, so the MSB strobe comes 1.8 to 2.5 time constants after the hold edge instead of three. Slice 0's preamp output at its strobe is still within 0.19 mV of its settled value.
   * - Crossed corners
     - preamp gain 4.84 against 5 at slow transistors with fast passives, 125 C and vddh 3.0 V. Sampler pedestal change 1.13 mV against 1 mV at fast transistors, -40 C and vdd 1.32 V. The decision time at ff, 125 C and vddh 3.0 V was not measured. These corners lie outside the locked ones.
   * - Ladder and sampler layout
     - not drawn yet; both are simulated as schematics with estimated wire loads.
   * - CI time
     - 78.6 minutes on 8 cores against the 30 of the specification.

The conversion control logic was simulated at RTL in Icarus and timed after routing in OpenROAD. Neither DRC nor LVS was run on its layout, and it was not simulated with the analog core in one run. The trip check compares the model with the transistors at tt only, as the specification asks.
