SIGNOFF ?= signoff
CONFIG  := signoff/fourpath.toml
JOBS    ?= $(shell nproc)
WAKE    := build/signoff/fourpath.sim.wake/spec/wake/tt
CORNER  ?= tt
PYTHON_EXE ?= python3

.PHONY: all deps build layout core-netlist picture test run sine sine-fine overload charge distortion model model-sine model-corners mismatch offsets crossings signoff logic logic-leakage flow clean

all: build

build: build/fp_testmode_cosim.vvp core-netlist

# DRAWN CORE
layout:
	$(PYTHON_EXE) layout/fp_core.py build/gds/fp_core.gds

# CORE NETLIST FOR THE WHOLE CIRCUIT
# Magic's extraction of the drawn core with each transistor's parallel fingers made one
# device, which signoff/fourpath.toml simulates. signoff/core.toml keeps Magic's own.
core-netlist: layout
	$(SIGNOFF) extract signoff/core.toml fp_core
	python3 scripts/merge_fingers.py build/extracted/fp_core.spice build/merged/fp_core.spice

picture: layout
	$(PYTHON_EXE) layout/fp_core_picture.py build/gds/fp_core.gds doc/fp_core-layout.png

# TEST LOGIC FOR D_COSIM
build/fp_testmode_cosim.vvp: rtl/fp_testmode.sv benches/fp_testmode_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

deps:
	python3 -c "import numpy, pytest" 2>/dev/null || python3 -m pip install -q numpy pytest

test: deps
	python3 -m pytest -q -p no:cacheprovider tests

# WHOLE MODULATOR AT TT
run: build
	$(SIGNOFF) sim $(CONFIG) wake --corner tt
	python3 scripts/bitstream.py $(WAKE)/bits.txt --vdd 1.8 --show 1500:128

# SINE AT ONE CORNER
# A -6 dBFS, 187.5 kHz tone scored over 1 MHz on the 2048 bits after 1.5 us. About
# 17.6 us of the whole circuit, so it stays outside the sign-off.
sine: build
	$(SIGNOFF) sim $(CONFIG) sine --corner $(CORNER) --out build/signoff/fourpath.sine.$(CORNER)

overload: build
	$(SIGNOFF) sim $(CONFIG) overload --corner $(CORNER) --out build/signoff/fourpath.overload.$(CORNER)

sine-fine: build
	$(SIGNOFF) sim $(CONFIG) sine_fine --corner $(CORNER) --out build/signoff/fourpath.sine_fine.$(CORNER)

# FEEDBACK CHARGE
# Each window's charge into both integrators' virtual grounds at ss_hot, on the
# extracted core and then the schematic one, and their difference per path and
# pair of the path's last two bits. About 3 minutes of CPU a run.
CHARGE := build/signoff/fourpath.sim.charge/spec/charge/ss_hot

charge: build
	$(SIGNOFF) sim $(CONFIG) charge --corner ss_hot --samples 0
	python3 scripts/charge.py $(CHARGE)/charge.txt --csv build/charge_extracted.csv > /dev/null
	$(SIGNOFF) sim $(CONFIG) charge --corner ss_hot --samples 0 --schematic
	python3 scripts/charge.py $(CHARGE)/charge.txt --csv build/charge_schematic.csv > /dev/null
	python3 scripts/charge.py --compare build/charge_extracted.csv build/charge_schematic.csv | tee build/charge.txt

# DISTORTION SOURCES
# The block bench of INT1, INT2, Rin and the legs at the two slow corners, schematic,
# about 90 s of one core each. Each run empties its folder, so the post's figures
# are copied to build/.
DISTORTION := build/signoff/fourpath.sim.distortion/spec/distortion

distortion: build
	@status=0; for corner in ss_cold ss_hot; do \
	  $(SIGNOFF) sim $(CONFIG) distortion --corner $$corner --samples 0 || status=1; \
	  cp $(DISTORTION)/$$corner/post.log build/distortion_$$corner.log || status=1; \
	done; exit $$status

# REAL-NUMBER MODEL
# The loop model at its own tt values: a -6 dBFS tone near 100 kHz on 2^15 bits, and
# the ones density at +0.5 and -0.5 of full scale. About 10 s of one core.
model: deps
	python3 scripts/model.py --build build/model --sndr --level 0.5 --level -0.5

# MODEL BENCH BEYOND THE SIGN-OFF
# The model bench at the two cold corners that the locked four leave out (fast with
# low R and C, slow with high R and C), and ten mismatch draws at the two corners with
# the lowest SNDR. Each run empties its folder, so the figures are copied to build/:
# the bench's output and parameters at the crossings, which have no row, with a second
# model run on the same parameters without noise, and the SNDR of every sample.
MODEL_CORNERS    := ff_cold_low_rc ss_cold_high_rc
MISMATCH_CORNERS ?= ss_cold ss_hot
MISMATCH_SAMPLES ?= 10
CROSSING_MODEL   := build/signoff/crossings.sim.model/spec/model

# MODEL ON THE SINE RECORD
# The model at each corner's nominal block values, without noise, on the tone and record of
# make sine (187.5 kHz, 2048 bits after 1.5 us), to set beside the transistor figures.
SINE_CORNERS ?= tt ss_hot ss_cold ff_hot
NOMINAL_MODEL := build/signoff/model_nominal/spec/model

model-sine: build
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) model --corner $$(echo $(SINE_CORNERS) | tr ' ' ,) --samples 0 -j $(JOBS) \
	  --out build/signoff/model_nominal || status=1; \
	for corner in $(SINE_CORNERS); do \
	  sed 's/^noise_nv .*/noise_nv 0/' $(NOMINAL_MODEL)/$$corner/params.txt > build/model_sine_$$corner.params || status=1; \
	  python3 scripts/model.py --build build/model_sine --params build/model_sine_$$corner.params --sndr \
	    --bits 2048 --near 187.5e3 > build/model_sine_$$corner.log || status=1; \
	  echo "$$corner: model $$(grep '^sndr_db' build/model_sine_$$corner.log)"; \
	done; exit $$status

model-corners: build
	@status=0; for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim crossings/crossings.toml model --corner $$corner || status=1; \
	  cp $(CROSSING_MODEL)/$$corner/command.log build/model_$$corner.log || status=1; \
	  sed 's/^noise_nv .*/noise_nv 0/' $(CROSSING_MODEL)/$$corner/params.txt > build/model_$$corner.clean.txt || status=1; \
	  python3 scripts/model.py --build build/model_clean --params build/model_$$corner.clean.txt --sndr \
	    > build/model_$$corner.clean.log || status=1; \
	  echo "$$corner: $$(grep '^sndr_db' build/model_$$corner.log), without noise $$(grep '^sndr_db' build/model_$$corner.clean.log)"; \
	done; exit $$status

mismatch: build
	@status=0; for corner in $(MISMATCH_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(JOBS) || status=1; \
	  grep -H '^sndr_db' build/signoff/fourpath.sim.model/spec/model/$${corner}_sample_*/command.log \
	    > build/mismatch_$$corner.txt || status=1; \
	  echo "$$corner: $$(wc -l < build/mismatch_$$corner.txt) of $(MISMATCH_SAMPLES) samples scored"; \
	done; exit $$status

# COMPARATOR OFFSETS
# Each slice's offset and last-bit memory on the extracted core, ten mismatch
# samples at tt, for the model. About 6 minutes of CPU a sample on an idle machine.
# The table goes to build/comparator_offsets_tt.csv; doc/ keeps the recorded copy.
OFFSETS := build/signoff/fourpath.sim.offset/spec/offset

offsets: build
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 10 -j $(JOBS)
	python3 scripts/offsets.py $(OFFSETS) --out build/comparator_offsets_tt.csv \
	  --note "make offsets, tt, ten mismatch samples, extracted core"

# CROSSING CORNERS
# Each block's shortest bench once at the corners of crossings/crossings.toml. The
# figures go to build/crossings.log, and every bench runs even after a failure.
CROSSING_CORNERS := ss_cold_high_rc ff_hot_low_supply ff_cold_high_rc
CROSSING_BENCHES := stability startup int2step phases comparator testgate

crossings: build
	@rm -f build/crossings.log; status=0; \
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner >> build/crossings.log 2>&1 || status=1; \
	done; done; cat build/crossings.log; exit $$status

signoff: build
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# TEST LOGIC BENCHES
# The counting bench and the reset test of fp_testmode in Icarus. BITS names another
# bitstream, one bit a line, for the counting bench.
BITS ?= tests/cases/shorted_input_bits.txt

logic:
	scripts/logic_bench.sh build/logic $(BITS)

# TEST LOGIC LEAKAGE
# The logic is outside the transistor runs, so its power-down leakage is taken from
# the kit's fast, hot Liberty after a plain synthesis.
FAST_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

logic-leakage: build/fp_testmode_hd.v
	LIBERTY=$(FAST_LIB) NETLIST=$< sta -no_init -exit scripts/logic_leakage.tcl

build/fp_testmode_hd.v: rtl/fp_testmode.sv
	mkdir -p build
	yosys -q -p "read_slang $<; synth -top fp_testmode; dfflibmap -liberty $(FAST_LIB); abc -liberty $(FAST_LIB); opt_clean; write_verilog -noattr $@"

# ROUTED TEST LOGIC
# The stock OpenROAD flow on sky130hd, run in build/flow, then the slack at the
# slow and fast corners.
flow:
	python3 flow/run.py build/flow

clean:
	rm -rf build
