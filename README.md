# armox

armox is a 10-bit single-slope readout channel for metal-oxide gas sensors on SKY130. It tracks
each sensor's baseline with an 8-bit capacitive compensation DAC and then digitises only the
change from that baseline, with a 250 uV LSB in the fine range and a 1 mV LSB in the wide range.
It shares the chip's 1.8 V rail (1.62 to 1.98 V) with the digital core and works from -20 to
85 C, so supply rejection is its first concern.

## How it works

The comparator node VX takes three charges through MIM capacitors: the sensor's through C_S, the
DAC's through a split array and the ramp's through C_R. During auto-zero (AZ) VX sits at
preamp1's trip point while C_S samples the sensor. When AZ opens, C_S's plate is grounded, so VX
drops by the sensor voltage times C_S over the node's capacitance, and the DAC and the ramp push
it back up. A tracking search sets the DAC one step (3.84 mV) below the baseline. A conversion
then releases the ramp and counts clocks until the comparator trips, so the code is the change
from the baseline plus a small pedestal. The ramp current is VREF over a poly resistor, scaled
down by mirrors, so the LSB follows only R times C.

```
              vref                       vref   vstart
               |                          |       |
 sensor   +----+----+   +-----------+  +--+--+  +-+------+
 divider  |  C_S    |   | 8-bit     |  | V-to-I|->| ramp   |
 vsens -->| switches|   | split DAC |  | R, M  |  | 1:4,   |
          +----+----+   +-----+-----+  +-------+  | C_RAMP |
               |              |                   +---+----+
               +------VX------+--------C_R------------+
                      |
              +-------+------+   C_c2   +---------+   +-------+
   vcm ------>| preamp1 (AZ) |---||---->| preamp2 |-->| latch |--> cmp
              +--------------+          |  (AZ)   |   +---+---+
                                        +---------+       |
 clk, rst_n, range_i, track_i                             |
   ---> armox_ctrl (search, counter, output register) <---+
        az1 az2 ph_sens ph_gnd dac[7:0] ramp_rst wide latch_en
        code[9:0] baseline[7:0] range_o valid ovr udr
```

| block | file | contents |
|---|---|---|
| `armox_front` | `spice/armox_front.spice`, drawn by `layout/armox_front.tcl` | C_S (50 units of 279 fF) with its switches, the DAC, C_R (65 units), preamp1 |
| `armox_dac` | `spice/armox_dac.spice` | 4 + 4 bit split MIM array with bridge, a transmission gate to VREF and an NMOS to ground per plate |
| `armox_preamp` | `spice/armox_preamp.spice` | auto-zeroed lvt PMOS-input preamplifier with a degenerated NMOS mirror load, used twice |
| `armox_latch` | `spice/armox_latch.spice` | PMOS-input StrongARM latch with SR hold |
| `armox_vi` | `spice/armox_vi.spice` | two-stage Miller op-amp whose second stage is the pass device, R = 250 kohm, M = 47.5 |
| `armox_ramp` | `spice/armox_ramp.spice` | four cascoded 96 um2 PMOS units, 10 pF C_RAMP, NMOS reset |
| `armox_bias` | `spice/armox_bias.spice` | beta multiplier on res_high_po with start-up, bias sinks, vcm divider |
| `armox_analog` | `spice/armox_analog.spice` | the level above: C_c2, preamp2, the latch and its gated clock |
| `armox_ctrl` | `rtl/armox_ctrl.sv` | conversion control, co-simulated through d_cosim and Verilator, routed by `flow/run.sh` |
| model | `model/armox_model.sv` | real-number model of `armox_analog`, its parameters from block runs at each corner |

## Results

`doc/datasheet.rst` is the channel's datasheet: pins, operating conditions, every row with its
figure, view and run, and the main curves. Its table is repeated here. Unless a row says
otherwise, the figures were made by the named bench in the CI run of `make test` in a clean
clone on 2026-12-23, which runs `signoff run` on `signoff/armox.toml` and `signoff/armox_front.toml`.
*Extracted* means that `armox_front` (the input network and preamp1) was simulated as extracted
from its layout, capacitance only, with the other blocks as their schematics and the logic in
d_cosim where the bench runs the channel; `signoff` labels such figures "on the schematic", and
the netlist each run simulates begins with "armox_front, extracted by Magic". *Model* means the
real-number model with its parameters from block runs on that netlist at the same corner, and
*routed* the logic's routed netlist. The limits are the specification's, except the channel's own
rows.

| row (bench.figure) | limit | view | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| +50 mV fine step, codes (step.step_codes) | 190..210 at tt, 130..270 | extracted | 198 | 257 | 252 | 154 | 148 |
| the same step in `armox_front.toml` (step_extracted), open: signoff asks for layouts of the undrawn blocks | 130..270 | extracted | 198 | 258 | 252 | 154 | 148 |
| zero-change fine code after tracking 0.35 V (step.zero_codes) | 0..40 | extracted | 21 | 27 | 25 | 18 | 17 |
| zero-change fine code after a wide overrange, own row (step.zero_after_overrange_codes) | 0..40 | extracted | 20 | 25 | 22 | 17 | 16 |
| zero-change code after tracking 0.95 V, own row (baseline.zero_codes) | 0..40 at ss_cold | extracted |  |  | 29 |  |  |
| zero-change code over 96 baselines from 0.13 to 0.95 V (model.residue_codes) | 0..40 | model | 5..24 | 6..29 | 7..29 | 5..19 | 5..19 |
| +200 mV wide step, codes (wide.step_codes) | 190..210 at tt, 130..270 | extracted | 201 | 262 | 255 | 157 | 151 |
| the wide step in the model, no row (model.model_wide_step_codes) |  | model | 202 | 262 | 254 | 158 | 151 |
| model minus transistors on the +50 mV step (model.agree_codes) | -4..4 | model | -1 | -2 | -1 | 1 | -1 |
| fine-range INL, LSB, stretch (model.inl_lsb) | -1..1 | model | -0.18..0.79 | -0.27..1.35 | -0.14..0.66 | -0.10..0.34 | -0.10..0.42 |
| wide-to-fine slope, 10 mismatch samples (ramp.ratio) | 3.94..4.06 | extracted | 3.998..4.034 | 3.994..4.028 | 3.995..4.037 | 4.006..4.037 | 4.007..4.045 |
| code move under a 1 MHz, 20 mV rail sine, worst of two phases: the sine starting upward from zero at the conversion's AZ start, and a quarter period earlier (its peak at the AZ start); the search runs before the sine (psrr.shift_codes) | at most 3 | extracted | 0 | 1 | 0 | 2 | 1 |
| noise at the sensor, rms, .noise estimate, uV (noise.noise_uv) | at most 120 at ss_hot (60 stretch) | extracted |  | 84 |  |  |  |
| power from the rail, logic included, uW (power.power_uw) | at most 220 at tt | extracted and routed | 151.8 (analog 69.4, logic 82.4) |  |  |  |  |
| V-to-I phase margin, degrees (loops.vi_pm_deg) | at least 60 | schematic | 75.8 | 76.9 | 82.3 | 68.7 | 73.6 |
| AZ phase margins, preamp1 and preamp2 (loops.az_pm_deg) | at least 60 | extracted | 95.2, 109.4 | 94.7, 116.2 | 94.4, 108.7 | 112.8, 117.0 | 96.0, 107.9 |
| bias settling after a 1 us / 1 ms rail ramp, us (startup.settle_us) | at most 20 | schematic | 0.78 / 0 | 1.17 / 0 | 1.25 / 0 | 0.48 / 0 | 0.46 / 0 |
| bias current at the end of start-up, uA (startup.bias_ua) | at least 0.1 | schematic | 0.94 | 0.92 | 0.73 | 1.24 | 1.00 |
| C_D,eff over C_S, own row (dac.cd_ratio) | 0.9504..0.9696 | extracted | 0.9628 | 0.9625 | 0.9626 | 0.9632 | 0.9632 |
| DAC step at the sensor, mV, own row (dac.dac_step_mv) | 3.80..3.88 | extracted | 3.851 | 3.850 | 3.850 | 3.853 | 3.853 |
| DAC DNL at the major carries, LSB, own row (dac.dac_dnl_lsb) | -0.5..0.5 | extracted | -0.108 | -0.107 | -0.109 | -0.107 | -0.110 |
| plate switches, kohm, own row (dac.ron_drv_kohm) | at most 5 at ss_cold | extracted | 2.06 | 2.50 | 2.61 | 1.35 | 1.28 |
| sensor switch, kohm, own row (dac.ron_tg_kohm) | at most 5 at ss_cold | extracted | 0.66 | 1.26 | 3.22 | 0.33 | 0.29 |
| preamp1's recovery from a search trial, ns, own row (preamp.recovery_ns) | at most 2400 | extracted | 1976 | 2231 | 1850 | 1965 | 1749 |
| ramp reset with vstart's source, kohm, own row (reset.reset_kohm) | at most 6 at ss_cold | schematic |  |  | 2.42 |  |  |
| failed checks of the logic's bench around the model (logic.failures) | 0 | RTL and model | 0 |  |  |  |  |
| outputs unknown after reset, Icarus (logic.unknowns) | 0 | RTL | 0 |  |  |  |  |
| worst setup slack, slow and fast Liberty with a 5% derate, ns (flow.setup_slack_ns) | at least 0 | routed | 8.74 |  |  |  |  |
| worst hold slack, ns (flow.hold_slack_ns) | at least 0 | routed | 0.14 |  |  |  |  |
| routing and antenna violations (flow.violations) | 0 | routed | 0 |  |  |  |  |

The logic's rows and the flow's have no corner of their own: the logic's bench runs the RTL in Icarus,
and the flow times the routed logic at the kit's slow and fast Liberty corners.

Four planted faults, each a patch in `tests/faults/` that signoff applies to a copy, were caught
in the same CI run. In `signoff/armox.toml`: the DAC's termination drawn and netlisted as one unit
(dac_dnl, -1.05 LSB), the V-to-I converter's second output unit left out, which halves the ramp's
slope (residue_model, 46 codes at ss_cold through the ramp rate the model bench measures), and a
result register that loads the live range pin (logic_bench, 4 failures). In
`signoff/armox_front.toml`: a bit-6 unit wired to plate7 in the layout (LVS).

The blocks' shortest benches were also run at the crossings of the corners, and the step with
ten mismatch samples at tt and ss_hot, outside CI; `doc/crossings.rst` records them. Rows not
met yet are listed in `signoff/pending`, which CI prints.

## Layout

The input network and preamp1 (`armox_front`) are drawn by one Magic Tcl script,
`layout/armox_front.tcl`, from the kit's device generators. The MIM units of C_S, C_R and the
DAC form one 12 x 21 array with a ring of dummies tied to vss. C_S, C_R and the DAC's bits 7 to 4
are interleaved so that each group is point-symmetric about the array's centre, and the LSB side
with its bridge units takes one column. VX runs on metal4 straps over the units' top plates into a
metal5 bus, and every plate line leaves the array at the bottom in metal2. Preamp1 sits above the
array, with its input pair in common centroid (ABBAABBA between dummies) and its mirror
interdigitated. The cell is 212 x 454 um.

![armox_front as drawn](doc/armox_front.png)

`make layout` writes `build/layout/armox_front.gds`, and `make layout_png` draws the picture
above from it with `scripts/layout_png.py`. `signoff/armox_front.toml` checks the cell (KLayout
and Magic DRC, netgen LVS, capacitance extraction) and runs the step bench on it, and every bench
of `signoff/armox.toml` simulates the extracted cell in place of its schematic.

## Using it

You need the tools of this machine: ngspice 45 with d_cosim, Verilator, Yosys with read_slang,
Icarus Verilog, OpenROAD with OpenSTA and OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen,
KLayout, the sky130A PDK in `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the
project's sign-off: `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the channel's main job, the tracked +50 mV step at the typical corner, which prints the
zero-change code and the step in codes:

    make step

Run the tests, as CI does (unit tests of the scripts, then `signoff run` on every configuration
in `signoff/`):

    make test

`make step CORNER=ss_hot` runs another corner. `make flow` routes the control logic into
`build/flow`. `make model_params` refreshes `model/armox_tt.params`, the model's typical
parameters that the logic's bench reads, from the model bench at tt. `make datasheet_plots`
draws the datasheet's curves from the last whole run of `signoff/armox.toml`; it needs
matplotlib (from PyPI), which nothing else uses. `make crossings` runs the blocks' shortest
benches at the crossings of the corners and the step with mismatch, outside CI (see
`doc/crossings.rst`). `.ci/run` installs what is missing and calls `make test`. On 8 cores the
whole run took 61 minutes (3663 s, 2026-12-23, with nothing else running): 27 minutes for the rows
of `signoff/armox.toml`, 24 for its faults, whose model fault reruns the model bench at five
corners, and 10 for `signoff/armox_front.toml`. It ended SIGNOFF PASS for `signoff/armox.toml` and
SIGNOFF OPEN for `signoff/armox_front.toml`, whose row step_extracted is met in figure and listed
in `signoff/pending` (signoff holds the row to layouts of the blocks that are not drawn). A step
run at one corner takes about 7 minutes.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, with the reason for each size beside its device |
| `layout/` | the Magic Tcl script that draws `armox_front` |
| `rtl/` | the control logic and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench; `channel.inc` and `cosim.inc` hold the channel and its logic for the benches that run both; the command benches `model.py`, `power.py`, `logic.py` and `flow.py` with their decks and testbenches in folders of the same names, and `spice_deck.py`, the deck and log reading that two of them share |
| `signoff/` | `armox.limits.toml` and `armox_front.limits.toml` (the specification's corners and rows, locked), `armox.toml` (cells, benches and the channel's own rows), `armox_front.toml` (the drawn core), `pending` |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `model/` | the real-number model of the analog block and its typical parameters (generated by `make model_params`) |
| `flow/` | the logic's stock OpenROAD flow: its script, design configuration and SDC |
| `scripts/` | the layout's picture and the datasheet's curves |
| `tests/` | unit tests of the scripts; `tests/cases/` holds their inputs, `tests/faults/` the planted faults that signoff applies to a copy |
| `doc/` | `datasheet.rst` (the user guide with every row's figure), `design_review.rst` (the review findings and the runs that answer them), `failures.rst` (design failures with cause and fix), `crossings.rst` (the crossing and mismatch runs), `armox_front.png` (made by `make layout_png`) and the curves `plot_*.png` (made by `make datasheet_plots`) |
