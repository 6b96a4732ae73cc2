Design review
=============

The plan was reviewed before any circuit was designed, and a second set of
cases was worked through the plan later. Each finding below has the case that
failed, its severity, the fix that the design carries, and the test or run
that covers it with what that run showed. Every figure is from a schematic
simulation of the named bench at the named corner (``signoff sim
signoff/armox.toml BENCH --corner CORNER``), or from a CI run of ``signoff
run`` where it says so. A run that has not been made says so.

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
     - 24 clocks a search step (``STEP_CLOCKS`` in ``rtl/armox_ctrl.sv``),
       preamp2's pole faster than preamp1's.
     - ``step`` at every corner: zero-change code 9 to 13 (rows residue).
       ``preamp``: recovery from a 150 mV overload to a tenth of a DAC step
       in 845 to 1008 ns, under the 1200 ns step.
   * - B2
     - At ss_hot a 4.0 mV DAC step alone is 21 codes, and the residue sum
       passes 40.
     - high
     - C_D,eff = 0.96 C_S from one 139 fF unit, bridge node at most 20 fF
       and counted in the termination.
     - ``dac``: C_D,eff/C_S = 0.9604 to 0.9607 and a 3.842 mV step at five
       corners. ``step`` at ss_hot: zero-change code 13.
   * - B3
     - A pfet_01v8 pair leaves no tail headroom at ss_cold on 1.62 V.
     - high
     - pfet_01v8_lvt pair, VCM at 0.41 V.
     - ``preamp`` at ss_cold with the rail 20 mV low: 0.547 V across the
       tail. ``psrr``: tail_vds_min_v (see below).
   * - B4
     - Switches near 1 V barely conduct at ss_cold, so the plates never
       settle.
     - high
     - lvt PMOS to VREF, NMOS to ground, lvt half in the sensor gate.
     - ``dac`` at ss_cold: sensor gate at most 3.18 kohm over 0.13 to
       0.95 V, plate drivers at most 2.61 kohm.
   * - B5
     - The rail-dependent offset is sampled at the AZ and met again at the
       crossing, so it can count twice at ss_hot.
     - high
     - Cascoded tail, preamp1 rail rejection of at least 60 dB at 1 MHz,
       supply budget in uV at VX.
     - ``preamp``: rail rejection 72.8 to 77.7 dB at 1 MHz over five corners.
       ``psrr``: the +50 mV code moves by at most 1 code at tt, ss_hot, ss_cold and ff_hot.
   * - B (noted)
     - kT/C_S sampled when the sensor switch opens was missing from the
       noise budget.
     - medium
     - Counted in the noise bench as its own sampled term.
     - ``noise`` at ss_hot: 16 uV of the 166 uV total referred to the sensor.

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
     - As B1, and 40 clocks of DAC settling before the ramp.
     - ``step`` at tt: baseline code 91 for 0.35 V (91.1 ideal) and a step
       of 197 codes. A run with the baseline placed near a DAC decision has
       not been made, and the model that carries preamp1's pole is not built
       yet.
   * - O2
     - A separate pass device after a two-stage op-amp is a third gain
       stage, and the V-to-I loop oscillates.
     - high
     - The op-amp's second stage is the pass device, with the Miller
       capacitor and a 25 kohm nulling resistor from its drain.
     - ``loops``: vi_pm_deg 68.7 (ff_hot) to 82.3 (ss_cold) over the five corners.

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
     - ``step``: the zero-change fine code after a wide conversion is
       within 2 codes of the one before it at every corner (10 and 10 at
       tt, 13 and 15 at ss_hot).
   * - L2
     - A slow ramp reset leaves a memory of the last code, tens of codes
       after a wide overrange.
     - high
     - Reset tau about 38 ns with the full load at ss_cold, leakage a few pA
       at ff_hot.
     - ``step``: as L1, after a 550-code wide conversion (the largest the
       sensor's range allows from a 0.35 V baseline, 719 codes at ss_hot).
       A true wide overrange can't be reached from the sensor, and has not
       been run.
   * - L3
     - A search inside the start-up window keeps a baseline taken on a
       moving bias.
     - high
     - In reset AZ is on, the ramp in reset, the sensor switch closed and
       the DAC at 0; the first search waits 1024 clocks.
     - ``startup``: bias settled 0.44 to 1.24 us after the rail at every
       corner (1 us ramp). ``step`` starts from a 1 us rail ramp, and its
       first baseline (91) gives the expected step. A comparison of the
       first baseline with one taken later has not been run.
   * - L4
     - At ss_cold and the sine's trough a cascoded tail with VCM 0.51 V is
       in triode, and the rail moves its current.
     - high
     - VCM 0.41 V, at least 0.3 V across the tail.
     - ``psrr``: at least 0.55 V across preamp1's tail at ss_cold with the sine on the rail (tail_vds_min_v), 0.73 V at ss_hot.
   * - L5
     - A track or range request mid-conversion leaves a result beside a
       baseline or range it was not taken against.
     - high
     - One output register loads code, baseline, range and flags at
       ``valid``.
     - ``step`` checks that the range in the result register follows each
       conversion. The logic's own bench, which asserts both requests
       mid-conversion and on the clock of ``valid``, is not built yet.
   * - L6
     - Range units in weak inversion spread past the ratio's 1.5%.
     - high
     - Units of 96 um2 in strong inversion (overdrive 0.33 to 0.38 V),
       separate instances.
     - ``ramp`` with 10 mismatch samples, loaded by the whole channel: ratio 3.980 to 4.037 at ss_hot, ss_cold and ff_cold.
   * - L7
     - A minimum AZ switch leaks hundreds of pA on the floating VX at
       ff_hot.
     - high
     - A long nfet (0.42/1) for each AZ switch.
     - ``preamp``: az_leak_pa 2.84 at ff_hot. ``step`` at ff_hot:
       zero-change code 9, step 151 codes.
   * - L (noted)
     - Slow transistors with low passives on 1.62 V leave about 0.44 V
       across the ramp's source at the top of a wide ramp.
     - medium
     - The range units stay flat to 0.1% down to 0.42 V across them.
     - The crossing of slow transistors with low passives has not been run.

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
       reset sized for the whole ramp node (tau about 38 ns). The model,
       when built, must carry the ramp node's settling in its baseline
       sweep.
     - Row residue_top of ``signoff/armox.toml``, bench ``baseline`` at
       ss_cold with a 0.95 V baseline: zero-change code 20, no underrange.
   * - R2
     - The noise of the VCM divider is sampled at the AZ and again at the
       crossing, over 10 us apart, which breaks 120 uV by itself with 10 pF
       of decoupling.
     - high
     - 42 pF of decoupling with a 32 kohm Thevenin resistance (RC 1.8 us at
       ss_hot), and the real divider in the noise bench at both instants.
     - ``noise`` at ss_hot: 10 uV on vcm at each instant, 33 uV at the sensor. The row is
       still open for other reasons (see ``signoff/pending``).
