# Lortile build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The kit's magicrc takes PDK_ROOT from the environment and otherwise looks
# under HOME, which is empty in CI, so export it.
export PDK_ROOT

# Keep build, test and signoff in order under make -j.
.NOTPARALLEL:

.PHONY: all build decoder test signoff characterise clean

all: build test signoff

# Build layouts, GDS, netlists and the decoder library
# Magic reads stdin after its script, so give it none to avoid a hang.
build: decoder
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl < /dev/null
	tclsh design/schematic.tcl

# Build the decoder library for d_cosim and run its smoke deck
decoder:
	bash rtl/build_cosim.sh build/rtl

# Run the decoder testbench, then the tests on the build
# The testbench comes first on the command line, so the RTL takes its timescale.
test:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o build/rtl/mode_decoder_tb rtl/mode_decoder_tb.v rtl/mode_decoder.v
	vvp -n build/rtl/mode_decoder_tb
	python3 -m pytest -q tests
	$(PYTHON_EXE) checks/layout_check.py build/layout/requirements.json build/gds

# Sign off every configuration, then compare each bench's figures with their hand values
# Every step runs even when one fails, so each verdict is printed.
signoff:
	@status=0; \
	signoff run signoff/primitives.toml || status=1; \
	python3 checks/hand.py build/signoff/primitives/spec/segment_ratio/tt/run.log || status=1; \
	python3 checks/mirror_hand.py build/signoff/primitives/spec/mirror_ratio/tt/run.log || status=1; \
	python3 checks/coupling_hand.py build/signoff/primitives/spec/shield_coupling/tt/run.log || status=1; \
	signoff run signoff/driver_pair.toml || status=1; \
	python3 checks/hand_block.py || status=1; \
	python3 checks/droop_hand.py build/signoff/driver_pair/spec/modes/tt/run.log || status=1; \
	python3 checks/loop_cut.py --run build/signoff/driver_pair/spec/stability/tt || status=1; \
	python3 checks/startup_check.py build/signoff/driver_pair/spec/startup/tt/run.log || status=1; \
	exit $$status

# Run the long forms of the benches
# The hold reuses the header, cells and 1 dB drives of the tt compression run,
# so run signoff first, or name another run folder in COMPRESSION_RUN.
# code_step holds code 4 for 480 cycles, so it shows the VCG recovery that the
# modes windows cut short.
COMPRESSION_RUN ?= build/signoff/driver_pair/spec/compression/tt

characterise:
	python3 checks/compression_hold.py --ladder $(COMPRESSION_RUN)
	signoff sim signoff/driver_pair.toml code_step --schematic --corner tt --out build/characterise/code_step
	python3 checks/droop_hand.py build/characterise/code_step/spec/code_step/tt/run.log

# Remove generated files
clean:
	rm -rf build .pytest_cache
