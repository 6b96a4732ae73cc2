# armox build and checks

PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
export LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice
RTL := rtl/armox_ctrl.sv
COSIM := build/cosim/armox_ctrl_cosim.so
GATES := build/gates/armox_ctrl_gates.spice
CORNER ?= tt
JOBS ?= 6
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim gates step crossings test unit signoff clean

all: cosim gates layout

cosim: $(COSIM)
gates: $(GATES)

# Verilate the control for d_cosim. vlnggen names its library after the first
# .v file, and there is none, so the library is renamed. The output order that
# it parsed must be the wrapper's, or every bench would read the wrong bits.
$(COSIM): rtl/armox_ctrl_cosim.sv $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module armox_ctrl_cosim -Wall -Wno-DECLFILENAME \
		$(abspath rtl/armox_ctrl_cosim.sv) $(abspath $(RTL)) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	grep -o 'VL_DATA([0-9]*,[a-z_]*' build/cosim/_obj_dir/outputs.h | cut -d, -f2 | paste -sd' ' \
		| grep -qx 'switches result' || { echo "vlnggen reordered the outputs"; exit 1; }
	mv build/cosim/.so $@

# Synthesise the control to the kit's cells and write it as SPICE. The power
# bench runs these cells as transistors, so its netlist waits 32 clocks after
# reset in place of 1024, which would take the run past an hour; the
# counter, the state and every register are the same cells.
build/gates/armox_ctrl.json: $(RTL) scripts/synth.tcl
	mkdir -p build/gates
	WAIT_CLOCKS=32 TMPDIR=/tmp yosys -q -l build/gates/yosys.log -c scripts/synth.tcl > /dev/null

$(GATES): build/gates/armox_ctrl.json scripts/gates_spice.py
	python3 scripts/gates_spice.py $< $(HD_SPICE) $@

# Draw armox_front from the kit's device generators. Magic stays at its
# prompt after a script error, so stdin is closed and the GDS is checked.
LAYOUT := build/layout/armox_front.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout_png

layout: $(LAYOUT)

$(LAYOUT): layout/armox_front.tcl
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/armox_front.tcl < /dev/null \
		> build/layout/magic.log 2>&1
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

layout_png: $(LAYOUT)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) doc/armox_front.png

# Run the blocks' shortest benches at the crossings of the corners, and the
# step with mismatch at tt and ss_hot; outside CI, recorded in doc/crossings.rst
crossings: all
	signoff sim crossings/armox_crossings.toml dac preamp reset loops startup ramp step \
		-j $(JOBS) --out build/crossings | tee build/crossings.log

# Run the main job: the tracked +50 mV step at one corner
step: all
	signoff sim signoff/armox.toml step --corner $(CORNER)

unit:
	python3 -m unittest discover -s tests -v

# Sign off every configuration, whole
signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all unit signoff

clean:
	rm -rf build
