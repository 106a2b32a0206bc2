ROOT := $(CURDIR)

ENCODER_RTL := rtl/encoder_cosim.sv rtl/encoder.sv
ENCODER_DIR := build/encoder
ENCODER_LIB := $(ENCODER_DIR)/encoder.so
COSIM_DIR := build/test-cosim
ICARUS_DIR := build/icarus
LOGIC_DIR := build/logic
MODEL_SOURCES := model/regflash_params.sv model/input_network.sv model/ladder.sv model/comparator.sv model/regflash_model.sv
LOGIC_PARAMS := tests/cases/model_ideal.params
ENCODER_TB := $(MODEL_SOURCES) tests/cases/encoder_tb.sv rtl/encoder.sv
ENCODER_RESET_TB := tests/cases/encoder_reset_tb.sv rtl/encoder.sv

# Port lists that bench/encoder.inc is written for
INPUT_PORTS := clk[0:0] pd[0:0] t[30:0]
OUTPUT_PORTS := code[4:0]

port_list = $$(sed -n 's/^VL_DATA([0-9]*,\([a-z]*\),\([0-9]*\),\([0-9]*\))$$/\1[\2:\3]/p' $(1) | xargs)

.PHONY: all test test-tcl test-icarus test-cosim logic sine plots signoff check netlists offset-shares nyquist clean layout layout-png extracted

all: $(ENCODER_LIB)

test: test-tcl test-icarus test-cosim

# The project's test command: unit tests, then sign-off of every configuration.
check: test signoff

# MEASUREMENT SCRIPTS
test-tcl:
	tclsh tests/all.tcl

# SIGN-OFF
# Every configuration in signoff/ is run whole; its last line is the verdict.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# At most four runs at a time: with all eight cores busy, every run took
# about a fifth more CPU time than at half load (design notes, CPU of CI
# with the model).
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

signoff: all extracted
	@for config in $(CONFIGS); do \
	  echo "signoff run -j $(JOBS) $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

# GENERATED NETLISTS
# The bank and the trip, overdrive, decision and preamp decks are written by
# Tcl generators and committed.
netlists:
	tclsh tools/gen_bank.tcl
	tclsh tools/gen_trip.tcl
	tclsh tools/gen_overdrive.tcl
	tclsh tools/gen_decision.tcl
	tclsh tools/gen_preamp.tcl

# EXTRACTED SLICE
# Magic's netlist of the drawn slice, with parallel fingers merged so that
# the 31 slices of a bench simulate as fast as the schematic.
extracted: layout
	signoff extract signoff/slice.toml slice
	tclsh tools/merge_fingers.tcl build/extracted/slice.spice build/extracted/slice_merged.spice

# NYQUIST SINE
# The whole converter on the 96.875 MHz and 196.875 MHz sines at tt, ss_cold
# and ff_hot. Not part of check: six whole-converter runs of 330 ns, recorded
# in the design notes.
nyquist: all extracted
	signoff sim tools/nyquist.toml nyquist --out build/signoff/nyquist

# MAIN JOB AND PLOTS
# The converter on the coherent 96.875 MHz sine at tt: prints SNDR, SFDR and
# the codes, and draws the output spectrum. The plots of the datasheet come
# from the trip bench at tt, the wake bench at ss_cold and the model bench
# at tt. gnuplot draws them; neither target is part of check. signoff sim
# exits 1 when any row of the bench misses (the sine's own code row does),
# so its status is not taken; a run that leaves no record fails at the next
# step.
SINE_DIR := build/sine
PLOT_DIR := build/plots

sine: all extracted
	signoff sim signoff/regflash.toml sine --corner tt --out $(SINE_DIR) || true
	tclsh scripts/sndr.tcl $(SINE_DIR)/spec/sine/tt/samples.txt -skip 4 -samples 128 -bin 31 -amplitude 15.104 \
	  -spectrum $(SINE_DIR)/spectrum.txt
	tclsh tools/plot.tcl spectrum $(SINE_DIR)/spectrum.txt "96.875 MHz, -0.5 dBFS, tt, extracted slice" doc/spectrum_96875.png

plots: all extracted
	signoff sim signoff/regflash.toml trip --corner tt --out $(PLOT_DIR)/trip
	signoff sim signoff/regflash.toml wake --corner ss_cold --out $(PLOT_DIR)/wake || true
	tclsh tools/plot.tcl dnl $(PLOT_DIR)/trip/spec/trip/tt/trips.txt "DNL and INL from trip points, end-point LSB, tt, extracted slice" doc/dnl_inl.png
	tclsh tools/plot.tcl wake $(PLOT_DIR)/wake/spec/wake/ss_cold/samples.txt "wake from power-down, three-quarter scale, ss_cold" doc/wake.png
	signoff sim signoff/regflash.toml model --corner tt --out $(PLOT_DIR)/model || true
	tclsh scripts/sndr.tcl $(PLOT_DIR)/model/spec/model/tt/model/nyquist.txt -skip 4 -samples 128 -bin 63 -amplitude 15.104 \
	  -spectrum $(PLOT_DIR)/model_spectrum.txt
	tclsh tools/plot.tcl spectrum $(PLOT_DIR)/model_spectrum.txt "196.875 MHz, -0.5 dBFS, tt, real-number model" doc/spectrum_196875_model.png

# OFFSET SHARES
# Mismatch runs with one device group mismatched at a time, and the trip
# shift of single perturbed devices. Not part of check: it costs about two
# CPU hours, three simulations at a time.
offset-shares:
	tclsh tools/offset_shares.tcl

clean:
	rm -rf build

# SLICE LAYOUT
# Magic draws the slice from the kit's generators; KLayout then adds the
# EXTBlock that Magic leaves off the rppd resistors. Magic exits 0 after a
# script error, so the log must end with the cell's size.
LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_DIR)/slice.gds $(LAYOUT_DIR)/slice_row3.gds

$(LAYOUT_DIR)/slice.gds: layout/slice.tcl layout/extblock.py
	mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	@if grep -E '^(clash|Error)' $(LAYOUT_DIR)/magic.log || ! grep -q '^slice .* um$$' $(LAYOUT_DIR)/magic.log; then \
	  tail -20 $(LAYOUT_DIR)/magic.log; exit 1; fi
	klayout -zz -r layout/extblock.py -rd source=$(LAYOUT_DIR)/slice_magic.gds -rd target=$@

$(LAYOUT_DIR)/slice_row3.gds: $(LAYOUT_DIR)/slice.gds layout/row.py
	klayout -zz -r layout/row.py -rd source=$< -rd target=$@

layout-png: doc/slice_layout.png

doc/slice_layout.png: $(LAYOUT_DIR)/slice.gds layout/png.py
	klayout -zz -r layout/png.py -rd source=$< -rd target=$@

# ENCODER LIBRARY
# The wrapper is listed first so that the core inherits its timescale.
# vlnggen names its output after a .v source, so with .sv sources it writes
# .so and _obj_dir, and the library is renamed here.
$(ENCODER_LIB): $(ENCODER_RTL)
	rm -rf $(ENCODER_DIR)
	mkdir -p $(ENCODER_DIR)
	cd $(ENCODER_DIR) && ngspice vlnggen -- --top-module encoder_cosim \
	  $(addprefix $(ROOT)/,$(ENCODER_RTL)) > vlnggen.log 2>&1 \
	  && test -f .so || { cat vlnggen.log; exit 1; }
	test "$(call port_list,$(ENCODER_DIR)/_obj_dir/inputs.h)" = "$(INPUT_PORTS)" \
	  || { echo "d_cosim input order changed, see bench/encoder.inc"; exit 1; }
	test "$(call port_list,$(ENCODER_DIR)/_obj_dir/outputs.h)" = "$(OUTPUT_PORTS)" \
	  || { echo "d_cosim output order changed, see bench/encoder.inc"; exit 1; }
	mv $(ENCODER_DIR)/.so $@

# ICARUS COMPILE CHECK
# The model and the testbenches come ahead of the RTL, which has no
# timescale of its own and inherits theirs, so that warning alone is turned
# off for them.
icarus_check = iverilog -g2012 -Wall -Wno-timescale -o $(ICARUS_DIR)/$(1).vvp $(2) 2> $(ICARUS_DIR)/iverilog.log \
	  || { cat $(ICARUS_DIR)/iverilog.log; exit 1; }; \
	  if [ -s $(ICARUS_DIR)/iverilog.log ]; then cat $(ICARUS_DIR)/iverilog.log; exit 1; fi

test-icarus:
	mkdir -p $(ICARUS_DIR)
	iverilog -g2012 -Wall -o $(ICARUS_DIR)/encoder.vvp rtl/encoder.sv 2> $(ICARUS_DIR)/iverilog.log \
	  || { cat $(ICARUS_DIR)/iverilog.log; exit 1; }
	@if [ -s $(ICARUS_DIR)/iverilog.log ]; then cat $(ICARUS_DIR)/iverilog.log; exit 1; fi
	$(call icarus_check,encoder_tb,$(ENCODER_TB))
	$(call icarus_check,encoder_reset_tb,$(ENCODER_RESET_TB))

# ENCODER TESTBENCHES
# The self-checking testbench runs the encoder behind the model's
# comparators on the ideal params, and the reset test drives it alone. Both
# print their figures, which the logic bench of signoff/regflash.toml judges
# from its own folder.
logic:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/encoder_tb.vvp $(ENCODER_TB)
	vvp -n $(LOGIC_DIR)/encoder_tb.vvp +params=$(LOGIC_PARAMS)
	iverilog -g2012 -o $(LOGIC_DIR)/encoder_reset_tb.vvp $(ENCODER_RESET_TB)
	vvp -n $(LOGIC_DIR)/encoder_reset_tb.vvp

# D_COSIM CONNECTION WALK
# The deck names the library and include file as $ROOT, which sign-off
# substitutes in its own runs, so the same is done here.
test-cosim: $(ENCODER_LIB)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	echo 'set num_threads=1' > $(COSIM_DIR)/.spiceinit
	sed 's|\$$ROOT|$(ROOT)|g' tests/cases/cosim_walk.sp > $(COSIM_DIR)/cosim_walk.sp
	cd $(COSIM_DIR) && timeout 300 ngspice -b cosim_walk.sp > cosim_walk.log 2>&1; \
	  status=$$?; \
	  grep -E '^mismatch|passed, ' cosim_walk.log; \
	  if grep -i -E 'error|warning|cannot|abort' cosim_walk.log; then exit 1; fi; \
	  test $$status -eq 0 && grep -q -x '[0-9]* passed, 0 failed' cosim_walk.log
