# Trafold

PYTHON ?= python3
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
TYPICAL_LIB = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG = signoff/trafold.toml
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all test ramp signoff check clean gds layout layout-plot

all: build/cosim/trafold_encoder.vvp build/encoder/trafold_encoder_gates.spice layout

# Drawn core, its extraction, and the extraction with parallel fingers merged
layout: build/extracted/trafold_core_merged.spice

gds: build/gds/trafold_core.gds

build/gds/trafold_core.gds: layout/trafold_core.py cells/trafold_core.spice
	mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/trafold_core.py

build/extracted/trafold_core.spice: build/gds/trafold_core.gds cells/trafold_core.spice signoff/trafold_core.toml
	signoff extract signoff/trafold_core.toml -D extracted= trafold_core

build/extracted/trafold_core_merged.spice: build/extracted/trafold_core.spice cells/trafold_core.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< cells/trafold_core.spice $@

# Picture of the drawn core for the documents
layout-plot: build/gds/trafold_core.gds
	$(PYTHON_KLAYOUT) layout/plot_layout.py $< doc/trafold_core_layout.png

# Encoder for the ngspice co-simulation
build/cosim/trafold_encoder.vvp: rtl/trafold_encoder.sv benches/trafold_encoder_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ benches/trafold_encoder_cosim.sv rtl/trafold_encoder.sv

# Encoder as sg13g2_stdcell gates, then as SPICE for the power bench
# TMPDIR is kept short because Yosys's abc can hang under a long one.
build/encoder/trafold_encoder_gates.v: rtl/trafold_encoder.sv
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/encoder/yosys.log -p "read_slang rtl/trafold_encoder.sv; \
		synth -top trafold_encoder -flatten; dfflibmap -liberty $(TYPICAL_LIB); abc -liberty $(TYPICAL_LIB); \
		opt_clean -purge; hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		splitnets -ports; opt_clean -purge; write_verilog -noattr -noexpr $@"

build/encoder/trafold_encoder_gates.spice: build/encoder/trafold_encoder_gates.v flow/gates_to_spice.py
	$(PYTHON) flow/gates_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice > $@.tmp
	mv $@.tmp $@

build/test/encoder_tb.vvp: rtl/trafold_encoder.sv tests/encoder_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/trafold_encoder.sv tests/encoder_tb.sv

# Unit tests of the measurements and the encoder's decode
test: build/test/encoder_tb.vvp
	vvp -n build/test/encoder_tb.vvp | tee build/test/encoder_tb.log
	grep -q "ENCODER PASS" build/test/encoder_tb.log
	$(PYTHON) -m pytest -v tests

# Main job: the whole converter's ramp at the typical corner
ramp: all
	@echo "ramp: extracting the core, then the ramp at tt (about 15 minutes on one core, quiet until done)"
	signoff sim $(CONFIG) ramp --corner tt

# Block benches while designing: each at tt, the core's step also at both slow corners, and
# the comparator's offset over eight mismatch samples. The core's decks probe its inner nets,
# which the flat extraction does not keep, so they simulate its schematic.
BLOCK_BENCHES = bias_op bias_step ladder_dc level_shifter
CORE_BENCHES = core_step core_dc
.PHONY: blocks
blocks: all
	for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done
	for bench in $(CORE_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --schematic || exit 1; done
	signoff sim $(CONFIG) core_step --corner slow --schematic
	signoff sim $(CONFIG) core_step --corner slow_cold --schematic
	signoff sim $(CONFIG) comparator_offset --corner tt --samples 8

# Share of each device class in the untrimmed transition error, samples 1 to 3 (the same draws
# as the mismatch row's first three samples)
SHARE_SAMPLES = 3
.PHONY: mismatch-shares
mismatch-shares: all
	signoff sim $(CONFIG) mismatch_shares --samples $(SHARE_SAMPLES) -j 2 --out build/mismatch_shares

# Every check over every corner
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build spec

# Tests, then every configuration in signoff/ side by side, then the list of what is open
check: all test
	@mkdir -p build/check
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		name=$$(basename $$config .toml); \
		echo "check: signoff run $$config (log in build/check/$$name.log)"; \
		( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; \
		  echo "check: $$config finished with exit $$(cat build/check/$$name.status)" ) & \
	done; wait
	@failed=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		name=$$(basename $$config .toml); \
		cat build/check/$$name.log; \
		[ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || failed=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$failed

# Trim words at 27 C typical: the whole trim bench, then the nominal search again on that
# run's header, netlist and ngspice start-up file, which writes trim/words.spice
TRIM_RUN = build/signoff/trafold.sim.trim
.PHONY: trim
trim:
	signoff sim $(CONFIG) trim --corner tt
	cd $(TRIM_RUN)/spec/trim/tt && SPICE_USERINIT_DIR=$(CURDIR)/$(TRIM_RUN)/spice PDK=ihp-sg13g2 \
		SIGNOFF_HEADER=$$PWD/header.spice SIGNOFF_NETLIST=$$PWD/cells.spice SIGNOFF_DIR=$$PWD \
		$(PYTHON) $(CURDIR)/benches/trim.py --write --words-only

# Corner crossings, outside CI: the shortest bench of each block at every crossing that the
# supply and temperature ranges allow, two runs at once
# core_step and core_dc probe nets inside the pair cells, which the flat extraction does not
# keep, so they run on the schematic. core_dc also gives the saturation margins of the tails
# and cascodes on the bias lines.
CROSSINGS_CONFIG = benches/crossings.toml
CROSSING_CORNERS = slow_cold,fast_hot_low,fast_cold_low,slow_high,slow_mos_fast_passives,fast_mos_slow_passives
CROSSING_BENCHES = level_shifter bias_op ladder_dc comparator linearity core_step core_dc
SCHEMATIC_BENCHES = core_step core_dc
.PHONY: crossings
crossings: layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
		view=; case " $(SCHEMATIC_BENCHES) " in *" $$bench "*) view=--schematic;; esac; \
		echo "crossings: $$bench $$view at $(CROSSING_CORNERS)"; \
		signoff sim $(CROSSINGS_CONFIG) $$bench --corner $(CROSSING_CORNERS) -j 2 $$view \
			--out build/crossings/$$bench || status=1; \
	done; exit $$status

# Encoder through the stock OpenROAD flow at the slow and fast corners, in build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py

# Real-number model at the four corners, two at once, then the encoder bench against it
MODEL_CORNERS = tt,slow,slow_cold,fast
.PHONY: model
model: all
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out build/model
	signoff sim $(CONFIG) logic --out build/logic

# One recorded run for the datasheet: signoff sim of bench $(1) at corners $(2), $(3) at once,
# into folder $(4), then the command and the commit written beside it
define recorded_sim
signoff sim $(CONFIG) $(1) --corner $(2) -j $(3) --out $(4)
printf '%s\n%s\n' "signoff sim $(CONFIG) $(1) --corner $(2) -j $(3) --out $(4)" "$$(git describe --always --dirty --abbrev=12)" > $(4)/datasheet_run.txt
endef

# Input window that reads 0 and 63, one corner at a time; the run's command and commit go
# beside it for the datasheet
WINDOW_CORNERS = tt,slow,slow_cold,fast
WINDOW_RUN = build/window
.PHONY: window
window: layout
	$(call recorded_sim,window,$(WINDOW_CORNERS),1,$(WINDOW_RUN))
	@for corner in $$(echo $(WINDOW_CORNERS) | tr , ' '); do \
		echo "window $$corner: $$(grep '^window_' $(WINDOW_RUN)/spec/window/$$corner/command.log | tr '\n' ' ')"; \
	done

# Sine record of the whole converter on transistors, and the model at the same instants, one
# corner at a time; the run's command and commit go beside it
SINE_CORNERS = tt,slow
SINE_RUN = build/sine
.PHONY: sine
sine: all
	$(call recorded_sim,sine,$(SINE_CORNERS),1,$(SINE_RUN))
	@for corner in $$(echo $(SINE_CORNERS) | tr , ' '); do \
		echo "sine $$corner: $$(grep -E '^(sndr_db|model_sndr_db|ideal_sndr_db|model_difference_db|codes_differing) =' \
			$(SINE_RUN)/spec/sine/$$corner/command.log | tr '\n' ' ')"; \
	done

# Input capacitance, reference and supply currents with the clock held low, two corners at a
# time; the run's command and commit go beside it for the datasheet
INPUT_CORNERS = tt,slow,slow_cold,fast
INPUT_RUN = build/input/run
.PHONY: input
input: layout
	$(call recorded_sim,input,$(INPUT_CORNERS),2,$(INPUT_RUN))
	@for corner in $$(echo $(INPUT_CORNERS) | tr , ' '); do \
		echo "input $$corner: $$(grep -E '^(cin_max_pf|input_pole_mhz|vdda_ma|vddd_ua|vrefp_ua|vrefn_ua|ibias_v) =' \
			$(INPUT_RUN)/spec/input/$$corner/run.log | tr '\n' ' ')"; \
	done

# Datasheet plots and tables. By default the generator first runs linearity at tt, settling at
# slow and the model at tt into build/datasheet, one at a time. To plot from a whole sign-off
# run instead, give DATASHEET_PLOTS="--linearity build/signoff/trafold --settling
# build/signoff/trafold --model build/signoff/trafold".
DATASHEET_RUN ?= build/signoff/trafold
DATASHEET_PLOTS ?= --simulate
DATASHEET_COMMIT ?=
.PHONY: datasheet
datasheet: layout
	$(PYTHON) doc/datasheet.py $(DATASHEET_PLOTS) --rows $(DATASHEET_RUN) --window $(WINDOW_RUN) \
		$(if $(DATASHEET_COMMIT),--rows-commit $(DATASHEET_COMMIT))
