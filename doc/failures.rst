Design failures
===============

Each failure met while the channel was designed is kept here with its cause
and its fix. Figures are from schematic runs of the named bench.

Input network
-------------

Sensor switch too resistive
   The first transmission gate (nfet 2/0.15, pfet_01v8_lvt 8/0.35) showed
   7.4 kohm near 0.75 V at ss_cold, where both halves are weak and the PMOS
   half also suffers body effect. Both halves were doubled (4/0.15 and
   16/0.35), which gives 3.2 kohm at worst (bench ``dac``).

Floating bridge node
   With only capacitors on the DAC's bridge node, every operating point was
   singular and ngspice fell back silently to a transient operating point,
   which would also have left the latch's start undefined. An off
   nfet_01v8 of 0.42/4 now bleeds the node to ground. It leaks 2 pA at
   ff_hot, about 1 uV on VX over a 64 us conversion.

False on-resistance in the DAC bench
   ``.save`` also limits the vectors that ``op`` keeps, so the driver
   fixtures' nodes were missing and the bench printed 7000 kohm. The nodes
   are now saved.

Comparator
----------

Preamplifier gain too low
   The first five-transistor preamplifier had 22 dB of gain. The L = 0.5 lvt
   pair had a gds near 10 uS, and the nfet_01v8 diode at 0.74 V pushed the
   pair into triode. The load is now an nfet_01v8_lvt mirror of L = 5, and
   the pair is cascoded.

Cascode gates on vcm
   With the cascode gates on inp, the output coupled into the shared vcm
   (50 kohm, 40 pF) and put a 4 to 5 dB dip near 250 kHz into the response.
   The cascode gates moved to vss, which costs gain at ff_hot (still open,
   see the datasheet table).

Latch offset and alternating decisions
   Uneven sizing of the SR gates, and an SR latch that loaded the StrongARM
   outputs differently in each state, gave a systematic offset. Buffer
   inverters now isolate the SR latch, and the uneven sizing is confined to
   its feedback devices.

Metastable latch at the operating point
   At tt and ss_hot the hold latch came up metastable even with uneven
   sizing. A ``.nodeset`` of the hold node inside the cell gives it a
   defined start.

Overstated gm
   The preamplifier bench's 1 Gohm hold resistor closed a loop near 1 kHz and
   showed 190 uS. The output resistance is now taken at 20 kHz.

Latch kickback on vcm
   preamp1, preamp2 and the latch all took vcm, so the latch's kickback
   landed on preamp1's reference every clock. The latch now takes vcm
   through a 95 kohm and 1.8 pF filter in ``armox_analog``.

References and ramp
-------------------

Long devices rejected
   Devices with L above 20 um stop with "could not find a valid modelname",
   because the kit's bins end there. The range units are four L = 20 devices
   in series.

Wide current collapsed near the top
   An NMOS-only steering switch could not pass the top of a wide ramp, and the
   wide current fell off above 0.8 V at ss_cold. The ramp side of the
   steering is now a transmission gate.

Fine slope spread
   With 16 um2 units in both mirror steps the fine slope's sigma was 3.4%.
   The last step now uses 64 um2 units and the pass device and first step
   36 um2, which gives 2.3%, and the phase margin at ff_hot fell from 74 to
   68.6 degrees.

Ratio sigma over target
   With 72 um2 range units the ratio's sigma was 0.41% at ss_cold. Units of
   96 um2 (four devices in series) bring it to 0.35%.

Ramp input miswired
   A renamed node left the input diode's cascode drain on a stray net, and a
   DC sweep showed about 1 uA into the ramp. The drain now goes to iin.

Logic and co-simulation
-----------------------

Outputs past bit 31 aliased
   With one 36-bit output vector, bits 32 to 35 of the control's outputs
   showed bits 0 to 3. ngspice's Verilator shim shifts a 32-bit int, so a
   vector of more than 32 bits wraps. The wrapper now has two output vectors
   of 15 and 22 bits, and the Makefile checks the order in which vlnggen
   lists them.

Second output group taken as inout
   d_cosim's third bracket is its inout port, so listing the two output
   vectors in two brackets gave mismatched output counts. Every output now
   stands in one bracket, MSB first.

Library named ".so"
   vlnggen names its library after the first ``.v`` file, and the sources are
   ``.sv``, so it wrote ``.so``. The Makefile renames it.

Step bench too slow
   The first run of ``step`` at tt took 11 minutes. ``.tran 1n`` capped the
   step at 1 ns, and the latch fired on every clock, also through the
   1024-clock wait and every AZ. The step cap is now 20 ns (the clock's edges
   are breakpoints), and the logic fires the latch only in the last clock of
   a search step and in every clock of a ramp, as the architecture plans,
   through ``latch_en`` and a NOR gate on the clock. The run takes 5.4
   minutes with the same codes.

Noise bench hold resistors
   1 Tohm resistors that held VX and preamp2's input at their AZ points in
   the noise bench let a few picoamperes of leakage move VX to 0.8 V, so the
   comparator's gain was lost and its input noise read 121 mV. Noiseless
   1 Gohm and 10 Gohm holds keep the loops below the band with millivolts of
   drop.

Power bench past its time limit
   With the logic as 3,400 of the kit's transistors, the power bench took
   about 0.06 s a time point, and the 1024-clock wait after reset alone would
   have taken over 25 minutes. The power bench's netlist is synthesised with
   a 32-clock wait (the counter, state and registers are the same cells), and
   the bench uses KLU, which cut the run by a third.

Gate-level logic miscounted
   In the power bench the search steps of the transistor-level logic lasted
   24, 62 and 28 clocks and kept the wrong bits, while the same netlist in
   Icarus counted exactly. A clock buffer (clkbuf_16, kept, as the clock tree
   will have one) did not cure it. A run of the logic alone with a 1 ns cap
   on the time step counted exactly, so the 20 ns cap of the channel benches
   lets ngspice lose flip-flop transitions. The power bench needs the 1 ns cap,
   which makes it about an hour long, and that run has not been made, so the
   power row stays open.
