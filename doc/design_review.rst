Design review
=============

The plan was reviewed before any circuit was designed, and a second set of
cases was worked through the plan later. Each finding below has the case that
failed, its severity, the fix that the design carries, and the test or run
that covers it with what that run showed. Unless a row says otherwise, every
figure is from a simulation of the named bench at the named corner with
``armox_front`` extracted from its layout and the other blocks as schematics
(``signoff sim signoff/armox.toml BENCH --corner CORNER``, runs of
2026-12-22 and 2026-12-23), or from a CI run of ``signoff run`` where it says so. A run
that has not been made says so.

Severity: *high* breaks a binding row of the specification at some corner,
*medium* eats most of a budget, *low* needs a check but no change.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - B1
     - A search step of 8 clocks reads preamp1 after about 2.5 time
       constants at ss_hot, so bits near a decision come out wrong and the
       residue reaches about 49 codes.
     - high
     - 64 clocks a search step (``STEP_CLOCKS`` in ``rtl/armox_ctrl.sv``),
       preamp2's pole faster than preamp1's. The first cut had 24 clocks;
       R9 lengthened it.
     - Row preamp_recovery, ``preamp`` on ``armox_front``: recovery from
       the MSB trial to a tenth of a DAC step in 1749 to 2231 ns, under
       2400 ns (three quarters of the 3.2 us step). Row residue, ``step``:
       zero-change code 21 at tt and 27 at ss_hot.
   * - B2
     - At ss_hot a 4.0 mV DAC step alone is 21 codes, and the residue sum
       passes 40.
     - high
     - C_D,eff = 0.96 C_S from one unit capacitor (279 fF), bridge node at
       most 20 fF and counted in the termination.
     - Rows dac_ratio, dac_step and dac_dnl, bench ``dac`` on the
       extracted ``armox_front``: C_D,eff/C_S = 0.9625 to 0.9632, a 3.850
       to 3.853 mV step and -0.11 LSB at the major carries, at five
       corners. The bridge node carries 42 fF to vss in the extraction, of
       which 28 fF is the termination's own fringe. ``step`` at ss_hot:
       zero-change code 27.
   * - B3
     - A pfet_01v8 pair leaves no tail headroom at ss_cold on 1.62 V.
     - high
     - pfet_01v8_lvt pair, VCM at 0.41 V.
     - ``preamp`` at ss_cold with the rail 20 mV low: 0.527 V across the
       tail. ``psrr``: tail_vds_min_v (see L4).
   * - B4
     - Switches near 1 V barely conduct at ss_cold, so the plates never
       settle.
     - high
     - Transmission gate to VREF (lvt PMOS with an nfet beside it), NMOS to
       ground, lvt half in the sensor gate.
     - Rows sensor_switch and dac_switches, bench ``dac`` at ss_cold: the
       sensor gate of the extracted ``armox_front`` at most 3.22 kohm over
       0.13 to 0.95 V, plate switches at most 2.61 kohm.
   * - B5
     - The rail-dependent offset is sampled at the AZ and met again at the
       crossing, so it can count twice at ss_hot.
     - high
     - Cascoded tail, preamp1 rail rejection of at least 60 dB at 1 MHz,
       supply budget in uV at VX.
     - ``preamp``: rail rejection 48.3 (ff_hot) to 57.0 dB (ff_cold) at
       1 MHz on the extracted core, against 64 to 74 dB on the schematic,
       so the 60 dB of the plan is not met. Row psrr, the binding one:
       the +50 mV code moves by 2 codes at ff_hot, 1 at ss_hot and
       ff_cold, 0 at tt and ss_cold (CI run).
   * - B (noted)
     - kT/C_S sampled when the sensor switch opens was missing from the
       noise budget.
     - medium
     - Counted in the noise bench as its own sampled term.
     - ``noise`` at ss_hot: 13 uV of the 84 uV total referred to the
       sensor.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - O1
     - At tt a baseline within a fraction of a DAC step of a decision lands
       one step off when the search reads preamp1 too early.
     - high
     - As B1, 40 clocks of DAC settling before the ramp, and 100 clocks of
       AZ so that preamp1's AZ loop on the doubled VX settles (R3).
     - ``step`` at tt: baseline code 90 for 0.35 V (90.4 ideal with the
       extracted 3.851 mV step) and a step of 198 codes. ``preamp``
       recovers at a 0.247 V baseline, just above a bit-6 decision, within
       the row (B1). Row residue_model: the model, which carries
       preamp1's pole and its measured recovery, reads 5 to 29 codes over
       96 baselines at the five corners (model bench, CI run of
       2026-12-23).
   * - O2
     - A separate pass device after a two-stage op-amp is a third gain
       stage, and the V-to-I loop oscillates.
     - high
     - The op-amp's second stage is the pass device, with the Miller
       capacitor and a 25 kohm nulling resistor from its drain.
     - ``loops``: vi_pm_deg 68.7 (ff_hot) to 82.3 (ss_cold) over the five
       corners.

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - L1
     - A range change after AZ moves the ramp held at V_START + I Ron, by
       about 6 mV at the sensor.
     - high
     - ``wide`` is taken in the second clock of AZ, 38 clocks before az1
       opens, with the ramp in reset.
     - ``step`` switches the range from fine to wide and back between
       conversions, and checks the range in the result register. Its earlier
       sequence, with a 550-code wide conversion, read a zero-change code
       after it within 2 codes of the one before it at every corner (10 and
       10 at tt, 13 and 15 at ss_hot). The present sequence follows a wide
       overrange, so that code also carries L2.
   * - L2
     - A slow ramp reset leaves a memory of the last code, tens of codes
       after a wide overrange.
     - high
     - Reset tau about 38 ns with the full load at ss_cold, leakage a few pA
       at ff_hot.
     - Row residue_after_overrange, bench ``step``: the zero-change fine
       code right after a wide conversion whose ramp ran all 1024 clocks. No
       sensor node inside 0.14 to 0.90 V overranges the wide range from a
       0.35 V baseline at the fast corners, so the sensor is taken to 1.78 V
       for that conversion. It reads 20 codes at tt and 25 at ss_hot,
       against 21 and 27 before it. With a 40-clock AZ it read 123 and 284,
       a memory held by preamp1's AZ loop rather than by the reset (Design
       failures, Comparator), so AZ now lasts 100 clocks.
   * - L3
     - A search inside the start-up window keeps a baseline taken on a
       moving bias.
     - high
     - In reset AZ is on, the ramp in reset, the sensor switch closed and
       the DAC at 0; the first search waits 1024 clocks.
     - ``startup``: bias settled 0.48 to 1.27 us after the rail at every
       corner (1 us ramp). ``step`` starts from a 1 us rail ramp, and its
       first baseline (90) gives the expected step. A comparison of the
       first baseline with one taken later has not been run.
   * - L4
     - At ss_cold and the sine's trough a cascoded tail with VCM 0.51 V is
       in triode, and the rail moves its current.
     - high
     - VCM 0.41 V, at least 0.3 V across the tail.
     - ``psrr``: at least 0.535 V across preamp1's tail at ss_cold with
       the sine on the rail (tail_vds_min_v), 0.72 V at ss_hot (CI run).
   * - L5
     - A track or range request mid-conversion leaves a result beside a
       baseline or range it was not taken against.
     - high
     - One output register loads code, baseline, range and flags at
       ``valid``.
     - ``step`` checks that the range in the result register follows each
       conversion. Row logic_bench: the logic's bench around the model
       asserts both requests mid-conversion and on the clock of ``valid``
       and reads 0 failures, and 4 with the planted fault
       ``result_range_live`` (range_o loaded from the synchronised pin),
       which CI's faults check caught.
   * - L6
     - Range units in weak inversion spread past the ratio's 1.5%.
     - high
     - Units of 96 um2 in strong inversion (overdrive 0.33 to 0.38 V),
       separate instances.
     - ``ramp`` with 10 mismatch samples, loaded by the whole channel:
       ratio 3.994 to 4.045 over the five corners (CI run).
   * - L7
     - A minimum AZ switch leaks hundreds of pA on the floating VX at
       ff_hot.
     - high
     - A long nfet (0.42/1) for each AZ switch.
     - ``preamp``: az_leak_pa 2.84 at ff_hot. ``step`` at ff_hot:
       zero-change code 18, step 154 codes (CI run).
   * - L (noted)
     - Slow transistors with low passives on 1.62 V leave about 0.44 V
       across the ramp's source at the top of a wide ramp.
     - medium
     - The range units stay flat to 0.1% down to 0.42 V across them.
     - ``ramp`` at the crossings of slow transistors with low passives
       (``make crossings``, see the crossings record): the full wide ramp
       tops out at 1.13 V on the 1.62 V rail, 0.49 V below it, and the
       ratio reads 4.015.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - R1
     - At ss_cold with a 0.95 V baseline, the ramp node, which carries
       C_RAMP and C_R in series with the rest of VX, has not settled from
       the plate step when the ramp is released after 10 clocks, so such
       baselines read as underrange.
     - high
     - 40 clocks of DAC settling before the ramp (``SETTLE_CLOCKS``) and a
       reset sized for the whole ramp node (tau about 38 ns). The model
       carries the ramp node's settling, measured after the MSB step in
       its fixture (51 ns at tt), in its baseline sweep.
     - Row residue_top of ``signoff/armox.toml``, bench ``baseline`` at
       ss_cold with a 0.95 V baseline: zero-change code 29 (CI run), no
       underrange. The model reads 10 there, one DAC bit off, because the
       trip point sits within a tenth of a DAC step of the next level
       (Design failures; model bench, CI run of 2026-12-23).
   * - R2
     - The noise of the VCM divider is sampled at the AZ and again at the
       crossing, over 10 us apart, which breaks 120 uV by itself with 10 pF
       of decoupling.
     - high
     - 42 pF of decoupling with a 32 kohm Thevenin resistance (RC 1.8 us at
       ss_hot), and the real divider in the noise bench at both instants.
     - ``noise`` at ss_hot: 11 uV on vcm at each instant. The VCM
       divider's two lower resistors are among the five largest sources at
       both instants (15 uV each at the sensor). The row is met (R3).
   * - R3
     - At ss_hot the noise bench read 166 uV against 120. Preamp1's NMOS
       load mirror gave 26.5 of the 41.7 uV held on VX at the AZ instant
       and 60% of the noise power at the crossing.
     - high
     - The load degenerated by res_high_po (gm*R near 3), every capacitor
       on VX doubled with its ratios kept (279 fF unit), the pair four
       times larger (160/2 a side), which halves preamp1's output pole, and
       the PMOS cascodes removed for the diode's headroom. The bench takes
       the AZ term as the charge that AZ leaves on VX (Design failures,
       Noise). The doubled VX slows preamp1's AZ loop to about 0.5 us, so
       AZ lasts 100 clocks.
     - Row noise, ``noise`` at ss_hot: 84 uV (AZ 55, preamp2's held input
       24, sensor sampling 13, crossing 57 uV, referred to the sensor), with
       the bias lines decoupled to the rail (B5). It lists the five largest
       sources at each instant. The stretch row (60 uV) is missed.
   * - R4
     - The DAC's switch to VREF was a PMOS alone, while the specification
       asks for transmission gates.
     - medium
     - An nfet_01v8 (1/0.15, gate on the bit) beside each lvt PMOS.
     - Row dac_switches, ``dac`` at ss_cold: 2.61 kohm at worst. ``step``
       at five corners (row step).
   * - R5
     - step, wide, psrr and baseline printed their codes after their own
       sequence check had failed.
     - high
     - Each deck prints its figures only after every check passed: the
       change inside its window, the range and the flags in the result
       register, every conversion present, and in ``psrr`` the AZ's start.
     - A scratch copy of ``step`` with the +50 mV change moved out of its
       window printed six errors and no figure, and every step row read as
       not measured (run on the 48-clock timeline).
   * - R6
     - The dac bench built its own copy of the input network, so a slip in
       ``armox_front`` or ``armox_dac``, or the drawn core's parasitics,
       left its figures unchanged.
     - medium
     - The bench instantiates ``armox_front``, with preamp1 doing its AZ,
       and measures the sensor switch on that instance. Rows dac_ratio,
       dac_step and dac_dnl hold C_D,eff/C_S, the step at the sensor and
       the carries.
     - ``dac`` on the extracted core at five corners: see B2. The planted
       fault ``tests/faults/termination_one_unit.patch`` (the termination
       drawn and netlisted as one unit, so LVS still matches), run on a
       scratch copy, reads -1.04 LSB at tt and ss_cold and fails dac_dnl,
       and the clean copy passes.
   * - R7
     - The power row cannot be taken with the logic as transistors, whose
       flip-flops need a 1 ns time step.
     - high
     - The analog rail with the logic in d_cosim, plus the routed logic's
       power from OpenSTA.
     - Row power, ``benches/power.py`` at tt: 69.4 uW from the rail with
       the logic in d_cosim, plus 82.4 uW of the routed logic from OpenSTA
       over the same sequence replayed in Icarus, 151.8 uW in all. The
       replay reproduces the transistor run's codes (21, 219, baseline
       90).
   * - R8
     - Doubling C_R with C_RAMP and M kept slows the ramp by 1.35, and the
       +50 mV step would read 266 codes at tt.
     - high
     - C_RAMP kept at 10 pF and M cut from 67.5 to 47.5 (R*M*C_RN near
       2.6e-4 s with the 21 pF ramp node). Cutting C_RAMP to 4.5 pF instead
       put the range ratio out of its row (Design failures).
     - Rows step_typ and wide_typ at tt: 198 and 201 codes. Row step:
       257 at ss_hot, 148 at ff_cold. Row wide: 262 at ss_hot, 151 at
       ff_cold (CI run).
   * - R9
     - At ss_hot with a 0.247 V baseline, just above a bit-6 decision, the
       MSB trial puts VX about 73 mV above the trip point. With its output
       pole halved, preamp1 needs about twice the first cut's 845 to
       1008 ns to recover, past the latch's decision in a 24-clock step.
     - high
     - A search step of 64 clocks (``STEP_CLOCKS``). 48 clocks left no
       quarter to spare (1869 ns at ss_hot against 1800). Row
       preamp_recovery holds the recovery to three quarters of the step
       (2400 ns) at every corner.
     - ``preamp`` on the extracted ``armox_front`` (MSB trial, then bit 6,
       to a tenth of a DAC step): 1749 ns at ff_cold to 2231 ns at ss_hot.
       The model's preamp1 clips at the level that gives the same recovery
       at each corner, and its sweep (row residue_model) reads 5 to 29
       codes over 96 baselines (CI run of 2026-12-23).
   * - R10
     - At ss_cold a reset of 15 kohm drives C_RAMP + C_R (31 pF) during AZ
       with a tau of 470 ns, and the zero-change code after a wide
       overrange reads about 54.
     - high
     - A reset of at most 6 kohm with vstart's own source at ss_cold (row
       ramp_reset), 40 DAC-settling clocks, and the zero-change code after
       a wide overrange held to 0..40 by row residue_after_overrange.
     - ``reset`` (``armox_ramp`` with vstart through 1 kohm, the ramp node
       from 0.10 to 0.20 V): 2.42 kohm at ss_cold, 1.90 to 3.11 kohm over
       the five corners. ``step``: 20 codes at tt and 25 at ss_hot after a
       wide overrange. With a 40-clock AZ it read 123 and 284, because
       preamp1's AZ loop had not recovered VX from the full ramp's reset.
   * - R11
     - The noise moves were credited to terms they do not reduce: VCM's
       sampled noise and the degeneration resistor's own 4kT/R.
     - high
     - The real divider and the resistors stay in the noise bench, whose
       listing shows their share. VCM's decoupling is kept at 42 pF, since
       the row is met with it.
     - ``noise`` at ss_hot: the VCM divider's lower resistors give 15 uV
       each at both instants, one degeneration resistor 15 and 16 uV
       (schematic listing), within the 84 uV total.
   * - R12
     - Step runs on the extracted core and faults aimed at the step bench
       push CI past its aim.
     - medium
     - The layout fault is caught by LVS and the circuit fault by the dac
       bench, and no fault reruns the step bench.
     - The CI run of 2026-12-23 took 61 minutes on 8 cores: 27 for the
       rows of ``signoff/armox.toml``, 24 for its three faults and 10 for
       ``signoff/armox_front.toml``. The model bench's transistor run stops
       after the +50 mV conversion (140 us of the step bench's 192 us). The
       model fault reruns the model bench at five corners, the longest part
       of the faults check.
