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
| `armox_front` | `spice/armox_front.spice` | C_S (50 units of 139 fF) with its switches, the DAC, C_R (65 units), preamp1 |
| `armox_dac` | `spice/armox_dac.spice` | 4 + 4 bit split MIM array with bridge, a driver per plate |
| `armox_preamp` | `spice/armox_preamp.spice` | auto-zeroed lvt PMOS-input preamplifier, used twice |
| `armox_latch` | `spice/armox_latch.spice` | PMOS-input StrongARM latch with SR hold |
| `armox_vi` | `spice/armox_vi.spice` | two-stage Miller op-amp whose second stage is the pass device, R = 250 kohm, M = 67 |
| `armox_ramp` | `spice/armox_ramp.spice` | four cascoded 96 um2 PMOS units, 10 pF C_RAMP, NMOS reset |
| `armox_bias` | `spice/armox_bias.spice` | beta multiplier on res_high_po with start-up, bias sinks, vcm divider |
| `armox_analog` | `spice/armox_analog.spice` | the level above: C_c2, preamp2, the latch and its gated clock |
| `armox_ctrl` | `rtl/armox_ctrl.sv` | conversion control, co-simulated through d_cosim and Verilator |

## Results

Every figure below comes from a schematic simulation (no block is drawn yet) of the named bench
with `signoff sim signoff/armox.toml BENCH --corner CORNER`, with the logic co-simulated where
the bench runs the channel. The limits are the specification's.

RESULTS_TABLE

Rows not met yet, and every part not built yet, are listed in `signoff/pending`, which CI
prints.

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

`make step CORNER=ss_hot` runs another corner. `.ci/run` installs what is missing and calls
`make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, with the reason for each size beside its device |
| `rtl/` | the control logic and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench; `channel.inc` and `cosim.inc` hold the channel and its logic for the benches that run both |
| `signoff/` | `armox.limits.toml` (the specification's corners and rows, locked), `armox.toml` (cells, benches and the channel's own rows), `pending` |
| `scripts/` | synthesis of the logic and its conversion to the kit's cells for the power bench |
| `tests/` | unit tests of the scripts; `tests/cases/` holds their inputs |
| `doc/` | `design_review.rst` (the review findings and the runs that answer them), `failures.rst` (design failures with cause and fix) |
