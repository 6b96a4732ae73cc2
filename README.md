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
| `armox_ctrl` | `rtl/armox_ctrl.sv` | conversion control, co-simulated through d_cosim and Verilator |

## Results

Every figure below is from the schematic (no block is drawn yet), simulated by the named bench
in the CI run of `make test` in a clean clone on 2026-12-22, which runs `signoff run
signoff/armox.toml`. The logic is co-simulated in d_cosim where a bench runs the channel. The
limits are the specification's, except that of the 0.95 V baseline, a row of the channel's own
configuration.

| row (bench.figure) | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| +50 mV fine step, codes (step.step_codes) | 190..210 at tt, 130..270 | 197 | 259 | 251 | 151 | 145 |
| zero-change fine code after tracking 0.35 V (step.zero_codes) | 0..40 | 12 | 13 | 13 | 9 | 11 |
| zero-change code after tracking 0.95 V (baseline.zero_codes) | 0..40 at ss_cold | | | 20 | | |
| +200 mV wide step, codes (wide.step_codes) | 190..210 at tt, 130..270 | 199 | 261 | 253 | 154 | 147 |
| wide-to-fine slope, 10 mismatch samples (ramp.ratio) | 3.94..4.06 | 3.983..4.032 | 3.983..4.028 | 3.980..4.037 | 3.986..4.028 | 3.985..4.036 |
| code move under a 1 MHz, 20 mV rail sine (psrr.shift_codes) | at most 3 | 1 | 1 | 1 | 0 | 0 |
| noise at the sensor, rms, .noise estimate (noise.noise_uv) | at most 120 at ss_hot | | 166 (open) | | | |
| power with the logic as transistors, uW (power.power_uw) | at most 220 at tt | not measured (open) | | | | |
| V-to-I phase margin, degrees (loops.vi_pm_deg) | at least 60 | 75.8 | 76.9 | 82.3 | 68.7 | 73.6 |
| AZ phase margins, preamp1 and preamp2 (loops.az_pm_deg) | at least 60 | 92.9, 83.9 | 91.5, 93.1 | 92.2, 88.0 | 95.2, 81.2 | 93.9, 78.0 |
| bias settling after a 1 us / 1 ms rail ramp, us (startup.settle_us) | at most 20 | 0.78 / 0 | 1.17 / 0 | 1.27 / 0 | 0.48 / 0 | 0.47 / 0 |
| bias current at the end of start-up, uA (startup.bias_ua) | at least 0.1 | 0.94 | 0.92 | 0.73 | 1.24 | 1.00 |

The step bench also prints figures that no row judges: the baseline code is 91 for 0.35 V at every corner (91.1 ideal), and the
zero-change code after a wide conversion of 0.55 V (550 codes at tt) is within 2 codes of the one
before it at every corner (13 at tt, 15 at ss_hot). psrr prints the least voltage across
preamp1's tail under the sine, 0.55 V at ss_cold.

The power bench runs the control logic as the kit's transistors from its Yosys netlist. That
netlist is synthesised with a 32-clock wait after reset in place of 1024, because 1024 clocks of
3,400 transistors would take the run past an hour; its counter, state and registers are the same
cells, and the power is to be averaged over the search and two conversions, after the wait. The
power row is not measured yet: with the 20 ns time-step cap of the channel benches, ngspice loses
transitions of the kit's flip-flops and the logic miscounts. A 1 ns cap counts exactly but makes
the run about an hour long, and it has not been run (see `doc/failures.rst`).

Rows not met yet, and every part not built yet, are listed in `signoff/pending`, which CI
prints.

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
Icarus Verilog, the sky130A PDK in `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is
the project's sign-off: `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the channel's main job, the tracked +50 mV step at the typical corner, which prints the
zero-change code and the step in codes:

    make step

Run the tests, as CI does (unit tests of the scripts, then `signoff run` on every configuration
in `signoff/`):

    make test

`make step CORNER=ss_hot` runs another corner. `make crossings` runs the blocks' shortest benches
at the crossings of the corners and the step with mismatch, outside CI (see
`doc/crossings.rst`). `.ci/run` installs what is missing and calls
`make test`. On 8 cores the whole run took 32 minutes (1948 s, 2026-12-22) and ended SIGNOFF
OPEN: every row failed is on the pending list. The power bench and the five psrr runs are the
longest. A step run at one corner takes about 6 minutes.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, with the reason for each size beside its device |
| `layout/` | the Magic Tcl script that draws `armox_front` |
| `rtl/` | the control logic and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench; `channel.inc` and `cosim.inc` hold the channel and its logic for the benches that run both |
| `signoff/` | `armox.limits.toml` and `armox_front.limits.toml` (the specification's corners and rows, locked), `armox.toml` (cells, benches and the channel's own rows), `armox_front.toml` (the drawn core), `pending` |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `scripts/` | synthesis of the logic and its conversion to the kit's cells for the power bench, the layout's picture |
| `tests/` | unit tests of the scripts; `tests/cases/` holds their inputs, `tests/faults/` the planted faults that signoff applies to a copy |
| `doc/` | `design_review.rst` (the review findings and the runs that answer them), `failures.rst` (design failures with cause and fix), `crossings.rst` (the crossing and mismatch runs), `armox_front.png` (made by `make layout_png`) |
