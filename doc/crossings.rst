Crossings and mismatch
======================

The locked corners pair slow transistors with high passives and fast ones
with low passives. Before the corners count as closed, each block's shortest
bench was run once at the crossings that the specification's ranges allow,
and the step was run with ten mismatch samples at tt and ss_hot. These runs
are not part of CI. You make them with ``make crossings``, which runs
``signoff sim`` on ``crossings/armox_crossings.toml`` with ``armox_front``
extracted from its layout. The rows there carry the limits of the
configurations in ``signoff/``.

The crossings are:

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Rail
     - Temperature
     - Passives
   * - ss_cold_typical_rc
     - ss
     - 1.62 V
     - -20 C
     - typical
   * - ff_hot_low_rail
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_low_rc_low_rail
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ss_low_rc_high_rail
     - ss
     - 1.98 V
     - -20 C
     - low
   * - ff_high_rc_low_rail
     - ff
     - 1.62 V
     - 85 C
     - high
   * - ff_high_rc_high_rail
     - ff
     - 1.98 V
     - 85 C
     - high

Blocks
------

These figures are from the run of 2026-12-22 on the present circuit (bias
lines decoupled to the rail), with the core extracted.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - Range over the six crossings
     - Worst crossing
   * - C_D,eff/C_S (dac)
     - 0.9504 to 0.9696
     - 0.9626 to 0.9632
     - ss_low_rc_high_rail
   * - DNL at the major carries, LSB (dac)
     - -0.5 to 0.5
     - -0.110 to -0.107
     - ss_low_rc_low_rail
   * - plate switches, kohm (dac)
     - at most 5
     - 1.35 to 2.61
     - ss_cold_typical_rc
   * - sensor switch, kohm (dac)
     - at most 5
     - 0.33 to 3.22
     - ss_cold_typical_rc
   * - preamp1's recovery, ns (preamp)
     - at most 2400
     - 1663 to 2197
     - ff_high_rc_high_rail
   * - preamp1's rail rejection at 1 MHz, dB (preamp)
     - no row (60 planned)
     - 47.7 to 63.5
     - ff_high_rc_low_rail
   * - ramp reset, kohm (reset)
     - at most 6
     - 2.01 to 2.84
     - ff_hot_low_rail
   * - V-to-I phase margin, degrees (loops)
     - at least 60
     - 69.3 to 80.1
     - ff_hot_low_rail
   * - AZ phase margins, degrees (loops)
     - at least 60
     - 94.6 to 122.5
     - ss_cold_typical_rc
   * - bias settling after a 1 us rail ramp, us (startup)
     - at most 20
     - 0.35 to 1.21
     - ss_cold_typical_rc
   * - bias current, uA (startup)
     - at least 0.1
     - 0.85 to 1.21
     - ss_cold_typical_rc
   * - wide-to-fine ratio, no mismatch (ramp)
     - 3.94 to 4.06
     - 4.003 to 4.017
     - ss_low_rc_high_rail
   * - top of a full wide ramp, V (ramp)
     - none
     - 0.67 to 1.17
     - ss_low_rc_high_rail

Every block row holds at every crossing. Slow transistors with low passives
on the 1.62 V rail leave 0.49 V across the ramp's source at the top of a
full wide ramp (1.13 V), and the ratio stays at 4.015 there. Preamp1's rail
rejection falls to 48 dB with fast transistors and high passives, below the
60 dB that the plan's supply budget assumed. The channel's own supply row is
not run at the crossings, and it holds at the locked corners (see the
README).

Channel
-------

The step bench ran at every crossing in the run of 2026-12-22 on the circuit
of that day, before the bias lines were decoupled to the rail. Its figures
are the +50 mV step, the zero-change code and the zero-change code after a
wide overrange, all in fine codes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step (130 to 270)
     - Zero-change code (0 to 40)
     - After the overrange (0 to 40)
   * - ss_cold_typical_rc
     - 199
     - 20
     - 19
   * - ff_hot_low_rail
     - 93 (missed), then 159
     - 17
     - 17
   * - ss_low_rc_low_rail
     - 152
     - 16
     - 16
   * - ss_low_rc_high_rail
     - 145
     - 16
     - 16
   * - ff_high_rc_low_rail
     - 155
     - 26
     - 28
   * - ff_high_rc_high_rail
     - 259
     - 26
     - 27

At ff_hot_low_rail the step read 93 codes. The bench took the sensor out of
its range (1.78 V, above that corner's 1.62 V rail) while the +50 mV
conversion was still running, so that the next wide conversion would
overrange. With fast transistors at 85 C the node above the rail injected
into VX through the open sensor switch and stopped the ramp early. The bench
was mended, not the circuit, since no sensor node inside 0.14 to 0.90 V
does this: the sensor now leaves its range only when the wide conversion's
AZ starts, and returns while that conversion's own ramp runs. The step then
reads 159 codes at ff_hot_low_rail with the present circuit, and 148 at
ff_cold, unchanged. The case stays as the step row of the crossing
configuration, and the locked corners run the same deck in CI.

Mismatch
--------

The step ran with ten fixed-seed mismatch samples at tt and at ss_hot (row
step_mismatch of the crossing configuration). The tt samples come from the
same run as the crossings, before the bias lines were decoupled and the
step bench's overrange stimulus was mended. The ss_hot samples were run
again on the present circuit and deck (``signoff sim
crossings/armox_crossings.toml step --corner ss_hot``), because the old
stimulus had read the step about 9 codes low there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, codes
     - Zero-change code
     - After the overrange
     - Baseline code
   * - tt
     - 195 to 203 (sigma 2.8)
     - 21 to 22
     - 19 to 20
     - 90 in every sample
   * - ss_hot
     - 250 to 264 (sigma 4.0)
     - 26 to 28
     - 24 to 26
     - 90 in every sample

Every sample holds the step's row (130 to 270) and the residue's (0 to 40).
At tt the step's typical row (190 to 210) holds for every sample too.
