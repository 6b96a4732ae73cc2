armox readout channel
=====================

armox digitises the resistance change of a metal-oxide gas sensor. The
sensor sits in a divider between its own 1.8 V supply and a 10 kohm load, so
its node moves between 0.14 and 0.90 V as the gas changes. The channel first
tracks where the node sits now, the baseline, with an 8-bit compensation DAC,
and then converts only the change from it with a single-slope ramp: 250 uV a
code in the fine range and 1 mV a code in the wide range, 1024 codes each.
The channel shares the chip's 1.8 V rail with the digital core, so its
comparator, bias and ramp are built to reject that rail's noise.

The channel is the analog block ``armox_analog`` (SKY130, transistor level,
with its input network and first preamplifier drawn) and the control logic
``armox_ctrl`` (synthesisable SystemVerilog, routed on sky130_fd_sc_hd). A
real-number model of the analog block, ``model/armox_model.sv``, runs with the
same logic for long sweeps.

How it converts
---------------

The comparator node VX takes three charges through MIM capacitors: the
sensor's through C_S, the DAC's through a split array, and the ramp's
through C_R. During auto-zero (AZ) VX is held at the first preamplifier's
trip point while C_S samples the sensor. When AZ opens, C_S's plate is
grounded, so VX drops by the sensor voltage times k_S (about 0.29), and the
DAC and the ramp push it back up. The comparator trips when

    C_D*V_C + C_R*(V_RAMP - V_START) = C_S*V_SENSOR

During a search the ramp is held and the logic runs a binary search on the
DAC, MSB first, 64 clocks a bit. The DAC then sits within one step (3.85 mV
at the sensor) below the baseline, and that code is kept as the baseline
code. Each conversion applies the baseline code, releases the ramp and
counts clocks until the comparator trips. The code is the change from the
baseline in LSBs plus the zero-change code, a pedestal set by the comparator's
delay and by where the baseline falls within a DAC step: 17 to 27 codes at
0.35 V over the corners on transistors, and 4 to 29 over the whole baseline
range on the model. A conversion that never crosses reads
1023 with ``ovr``, and one that has crossed at the ramp's start reads 0 with
``udr``.

After reset the logic waits 1024 clocks (51 us) for the bias to start, makes
one search, and then converts without pause. A rising edge on ``track_i``
asks for a new search, and ``range_i`` selects the range. Both pins are
synchronised with two flip-flops, so a change is taken by the first cycle
that starts three or more clocks after it. A cycle that is already running
keeps its search or conversion and its range.

.. list-table:: Cycle, at 20 MHz
   :header-rows: 1

   * - Phase
     - Clocks
   * - AZ of both preamplifiers (the range is taken at its second clock)
     - 100
   * - preamp2's AZ, sensor switch and plate to ground, after preamp1's AZ
     - 4
   * - Search: eight trials
     - 8 x 64
   * - Conversion: DAC settling, then the ramp until it crosses
     - 40 + (N + 1)

A conversion reading N takes 145 + N clocks, 58.5 us at full scale
(17 kS/s), and a search cycle takes 616 clocks (30.8 us).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - the chip's shared rail, 1.62 to 1.98 V, and ground
   * - ``vsens``
     - analog in
     - the sensor's divider node, 0.13 to 0.95 V
   * - ``vref``
     - analog in
     - 1.024 V reference for the DAC, the V-to-I converter and vcm
   * - ``vstart``
     - analog in
     - 0.10 V ramp start, from a source of about 1 kohm or less
   * - ``clk``
     - in
     - 20 MHz clock
   * - ``rst_n``
     - in
     - reset from the digital core, active low, asynchronous
   * - ``range_i``
     - in
     - 1 for the wide range, asynchronous
   * - ``track_i``
     - in
     - a rising edge asks for a new baseline search, asynchronous
   * - ``code[9:0]``
     - out
     - result of the last conversion
   * - ``baseline[7:0]``
     - out
     - baseline code that result was taken against
   * - ``range_o``
     - out
     - range that result was taken in
   * - ``valid``
     - out
     - one-clock strobe when a new result loads
   * - ``ovr``, ``udr``
     - out
     - overrange and underrange of that result

``code``, ``baseline``, ``range_o``, ``ovr`` and ``udr`` load together on the
clock of ``valid`` and hold until the next result, so you can read them at
any time between strobes. The switch controls between the logic and the
analog block (``az1``, ``az2``, ``ph_sens``, ``ph_gnd``, ``dac[7:0]``,
``ramp_rst``, ``wide``, ``latch_en``, ``cmp``) are internal.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Rail ``vdd``
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Sensor node
     - 0.13 to 0.95 V, from R_S of 10 to 120 kohm over 10 kohm
   * - ``vref``
     - 1.024 V through at most 100 ohm
   * - ``vstart``
     - 0.10 V through at most 1 kohm
   * - Clock
     - 20 MHz, 1 ns edges
   * - Rail noise
     - up to 20 mV peak at 1 MHz

Characteristics
---------------

Each figure comes from a bench of ``signoff/armox.toml`` in the CI run named
below the table. The view says what was simulated: *extracted*
means ``armox_front`` (the input network and preamp1) extracted from its
layout, capacitance only, with the other blocks as their schematics and the
logic co-simulated in d_cosim where the bench runs the channel; *model*
means the real-number model with its parameters from block runs at that
corner on the same netlist; *routed* means the logic's routed netlist. Rows
marked as the channel's own are the project's rows; the others are the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 30 14

   * - Row (bench.figure)
     - Limit
     - View
     - tt, ss_hot, ss_cold, ff_hot, ff_cold
     - Status
   * - +50 mV fine step, codes (step.step_codes)
     - 190..210 at tt, 130..270
     - extracted
     - 198, 257, 252, 154, 148
     - met
   * - +50 mV fine step on armox_front.toml (step_extracted)
     - 130..270
     - extracted
     - 198, 258, 252, 154, 148
     - met in figure, open (tool)
   * - Zero-change fine code after tracking 0.35 V (step.zero_codes)
     - 0..40
     - extracted
     - 21, 27, 25, 18, 17
     - met
   * - Zero-change code after a wide overrange, own (step.zero_after_overrange_codes)
     - 0..40
     - extracted
     - 20, 25, 22, 17, 16
     - met
   * - Zero-change code after tracking 0.95 V, own (baseline.zero_codes)
     - 0..40 at ss_cold
     - extracted
     - ss_cold: 29
     - met
   * - Zero-change code over 96 baselines, 0.13 to 0.95 V (model.residue_codes)
     - 0..40
     - model
     - 5..24, 6..29, 7..29, 5..19, 5..19
     - met
   * - +200 mV wide step, codes (wide.step_codes)
     - 190..210 at tt, 130..270
     - extracted
     - 201, 262, 255, 157, 151
     - met
   * - Wide step in the model (model.model_wide_step_codes), no row
     -
     - model
     - 202, 262, 254, 158, 151
     -
   * - Wide-to-fine slope, 10 mismatch samples (ramp.ratio)
     - 3.94..4.06
     - extracted
     - 3.998..4.034, 3.994..4.028, 3.995..4.037, 4.006..4.037, 4.007..4.045
     - met
   * - Code move under a 1 MHz, 20 mV rail sine, worst of two phases: the
       sine starting upward from zero at the conversion's AZ start, and a
       quarter period earlier (its peak at the AZ start); the search runs
       before the sine (psrr.shift_codes)
     - at most 3
     - extracted
     - 0, 1, 0, 2, 1
     - met
   * - Noise at the sensor, rms, .noise estimate (noise.noise_uv)
     - at most 120 uV at ss_hot
     - extracted
     - ss_hot: 84 uV
     - met
   * - Noise against the stretch limit (noise_stretch)
     - at most 60 uV
     - extracted
     - ss_hot: 84 uV
     - stretch, unmet
   * - Power from the rail, logic included (power.power_uw)
     - at most 220 uW at tt
     - extracted and routed
     - tt: 151.8 uW (analog 69.4, logic 82.4)
     - met
   * - Model minus transistors on the +50 mV step (model.agree_codes)
     - -4..4
     - model
     - -1, -2, -1, 1, -1
     - met
   * - Fine-range INL, best-fit line (model.inl_lsb)
     - -1..1 LSB
     - model
     - -0.18..0.79, -0.27..1.35, -0.14..0.66, -0.10..0.34, -0.10..0.42
     - stretch, unmet at ss_hot
   * - V-to-I loop phase margin (loops.vi_pm_deg)
     - at least 60 deg
     - schematic
     - 75.8, 76.9, 82.3, 68.7, 73.6
     - met
   * - AZ loop phase margins, preamp1 and preamp2 (loops.az_pm_deg)
     - at least 60 deg
     - extracted
     - 95.2/109.4, 94.7/116.2, 94.4/108.7, 112.8/117.0, 96.0/107.9
     - met
   * - Bias settling after a 1 us / 1 ms rail ramp (startup.settle_us)
     - at most 20 us
     - schematic
     - 0.78/0, 1.17/0, 1.25/0, 0.48/0, 0.46/0
     - met
   * - Bias current at the end of start-up (startup.bias_ua)
     - at least 0.1 uA
     - schematic
     - 0.94, 0.92, 0.73, 1.24, 1.00
     - met
   * - C_D,eff over C_S, own (dac.cd_ratio)
     - 0.9504..0.9696
     - extracted
     - 0.9628, 0.9625, 0.9626, 0.9632, 0.9632
     - met
   * - DAC step at the sensor, own (dac.dac_step_mv)
     - 3.80..3.88 mV
     - extracted
     - 3.851, 3.850, 3.850, 3.853, 3.853
     - met
   * - DAC DNL at the major carries, own (dac.dac_dnl_lsb)
     - -0.5..0.5 LSB
     - extracted
     - -0.108, -0.107, -0.109, -0.107, -0.110
     - met
   * - Plate switches, own (dac.ron_drv_kohm)
     - at most 5 kohm at ss_cold
     - extracted
     - ss_cold: 2.61
     - met
   * - Sensor switch, own (dac.ron_tg_kohm)
     - at most 5 kohm at ss_cold
     - extracted
     - ss_cold: 3.22
     - met
   * - preamp1's recovery from a search trial, own (preamp.recovery_ns)
     - at most 2400 ns
     - extracted
     - 1976, 2231, 1850, 1965, 1749
     - met
   * - Ramp reset with vstart's source, own (reset.reset_kohm)
     - at most 6 kohm at ss_cold
     - schematic
     - ss_cold: 2.42
     - met
   * - Logic's self-checking bench, failed checks (logic.failures)
     - 0
     - RTL and model
     - 0
     - met
   * - Outputs unknown after reset, Icarus (logic.unknowns)
     - 0
     - RTL
     - 0
     - met
   * - Worst setup slack, slow and fast Liberty, 5% derate (flow.setup_slack_ns)
     - at least 0
     - routed
     - 8.74 ns
     - met
   * - Worst hold slack (flow.hold_slack_ns)
     - at least 0
     - routed
     - 0.14 ns
     - met
   * - Routing and antenna violations (flow.violations)
     - 0
     - routed
     - 0
     - met

Every figure is from the CI run of ``make test`` in a clean clone on
2026-12-23 (``signoff run`` on ``signoff/armox.toml`` and
``signoff/armox_front.toml``). The step_extracted row is open only because
signoff asks for layouts of the blocks that are not drawn (see
``signoff/pending``); row step runs the same deck on the same netlist. The
model bench's own transistor run of the +50 mV step reads 258 codes at
ss_hot where the step bench reads 257, because it stops after that
conversion and so takes other time steps; agree_codes compares the model with
the former.

The benches print more than their rows judge. The baseline code is 90 for
0.35 V at every corner, and 246 for 0.95 V at ss_cold. preamp1 has 36 to
40 dB of gain and 55 to 63 dB of rail rejection at 1 MHz.

Curves
------

``scripts/datasheet_plots.py`` (``make datasheet_plots``) draws these curves
from the benches' outputs of the same CI run.

.. image:: plot_transfer.png

The fine-range transfer from the model's INL sweep at the five corners: the
code against the change from a tracked 0.35 V baseline. The slope follows
R*C, so a code is about 250 uV at tt, 195 uV at the slow corners and 325 uV
at the fast ones.

.. image:: plot_residue.png

The zero-change code after tracking each of 96 baselines from 0.13 to
0.95 V, on the model. It saws between the pedestal and the pedestal plus one
DAC step as the baseline moves through the DAC's steps. A baseline within a
few hundredths of a DAC step of a decision can land on either side of it: at
0.95 V and ss_cold the model keeps code 247 and reads 10, where the
transistors keep 246 and read 29 (baseline bench). At 0.907 V and ss_hot
both keep 235, and the model reads 27 against the transistors' 25 (a
scratch run of the baseline bench).

.. image:: plot_inl.png

The fine-range INL against the least-squares line, on the model, each point
the mean of eight codes an eighth of an LSB apart. The first point, about 60
codes into the ramp, stands highest, because in the model the comparator's
trip level is still settling from its value with the latch idle to its value
with the latch firing. The small steps elsewhere are the
sweep's own: its levels are set from the mean ramp rate, so the eight codes
of a level do not span exactly one LSB.

.. image:: plot_noise.png

The comparator's noise at ss_hot referred to the sensor, from ``.noise``
at the AZ instant and at the crossing, with the core extracted.

.. image:: armox_front.png

The drawn core, 212 x 454 um: the 12 x 21 array of MIM units for C_S, C_R
and the DAC with its dummy ring, and preamp1 above it.

The model
---------

``model/armox_model.sv`` models the analog block with the same ports as the
logic sees. VX is the sum of the sensor's, the DAC's and the ramp's charges
over the node's capacitance, written with the DAC's and the ramp's
small-signal ratios at the trip point. k_S and VX's step at the opening of
AZ are fitted so that VX lands where the transistors put it in two
zero-change cycles, at 0.35 V and 0.95 V. A charge step kicks the ramp node,
which the reset pulls back with its own time constant. The ramp's rate is a table against VX,
because its load through C_R follows preamp1's input. preamp1 is a gain
with one pole and an output that clips at a level set so that it recovers
from the MSB trial in the time the preamp bench measures. preamp2 stores
preamp1's output at its own AZ, and the latch samples preamp1's output on
the clock's falling edge, delayed by preamp2 and the latch. The comparator's
trip level settles from one value with the latch idle to another with the
latch firing, with vcm's time constant.

The model bench (``benches/model.py``) takes every parameter at each corner
from four short runs on the same netlist: ``ratios.sp`` (AC ratios at the
trip point), ``fixture.sp`` (the channel on static controls: AZ and plate
steps, each DAC bit, a long fine ramp, a wide ramp and zero-change cycles at
0.35 V and 0.95 V), the preamp bench (gain, pole and recovery), and a transistor run
of the +50 mV step that stops after that conversion. It then runs the model
for the same step in both ranges, the 96-baseline sweep and the INL sweep.
``make model_params`` refreshes ``model/armox_tt.params``, the typical set
that the logic's bench reads.

Open items
----------

``signoff/pending`` lists what is not met or not built, and CI prints it.
The rows above marked stretch gate nothing. The noise stretch limit needs
about three times the capacitance on VX and is not planned.
