# =============================================================================
# Makefile   build, benches and sign-off of pon-trim
# =============================================================================
SHELL        := /bin/bash
PYTHON       ?= python3
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS      := $(wildcard signoff/*.toml)
CONFIGS      := $(filter-out %.limits.toml,$(CONFIGS))

SAR_PORTS  := clk rst_n decision top sample boost enable compare \
              $(foreach i,9 8 7 6 5 4 3 2 1 0,drive_p_$(i)) \
              $(foreach i,9 8 7 6 5 4 3 2 1 0,drive_n_$(i)) \
              $(foreach i,9 8 7 6 5 4 3 2 1 0,data_$(i)) valid
TRIM_PORTS := $(foreach i,4 3 2 1 0,trim_$(i)) \
              $(foreach i,$(shell seq 31 -1 1),line_$(i))

.PHONY: all packages logic cdac test pytest signoff converter crossings replica unit_line \
        trim_data9 first_comparison release trim_sweep_check trim_duty clean

all: logic

# -----------------------------------------------------------------------------
# Python packages that the project imports
# -----------------------------------------------------------------------------
PACKAGES := build/packages.stamp

packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r $<
	touch $@

# -----------------------------------------------------------------------------
# Logic netlists
# -----------------------------------------------------------------------------
logic: build/spice/sar_logic.spice build/spice/trim_decoder.spice

build/synth/%.v: rtl/%.sv tools/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TOP=$* SOURCE=$< OUTPUT=$@ yosys -q -c tools/synth.tcl -l build/synth/$*.log > /dev/null

build/spice/sar_logic.spice: build/synth/sar_logic.v tools/netlist_spice.py
	$(PYTHON) tools/netlist_spice.py $< $@ --library $(CELL_LIBRARY) --ports "$(SAR_PORTS)"

build/spice/trim_decoder.spice: build/synth/trim_decoder.v tools/netlist_spice.py
	$(PYTHON) tools/netlist_spice.py $< $@ --library $(CELL_LIBRARY) --ports "$(TRIM_PORTS)"

# -----------------------------------------------------------------------------
# Layouts
# -----------------------------------------------------------------------------
LAYOUT_CELLS := latch trim_dac preamp
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).gds)

# Magic goes on after a script error, so the GDS itself is the check.
build/layout/%.gds: layout/%.tcl layout/common.tcl spice/%.spice
	@mkdir -p build/layout/$*
	@rm -f $@
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	    ../../../layout/$*.tcl ../$*.gds < /dev/null > ../$*.log 2>&1
	@grep '^layout:' build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
# pytest runs beside the sign-off, because its device-voltage runs would
# otherwise hold the start of the sign-off by about two minutes. Its log is
# printed first, so the sign-off's verdicts stay the last lines.
test: logic layout $(PACKAGES)
	@mkdir -p build/logs
	@$(PYTHON) -m pytest > build/logs/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff > build/logs/signoff.log 2>&1 & checks=$$!; \
	status=0; wait $$tests || status=1; cat build/logs/pytest.log; \
	wait $$checks || status=1; cat build/logs/signoff.log; exit $$status

pytest: logic $(PACKAGES)
	$(PYTHON) -m pytest

# The macro's configuration holds the longest runs, so the drawn blocks'
# configurations go beside it rather than before it. Each prints its log
# whole once all have ended.
MACRO_CONFIG  := signoff/pon_trim.toml
BLOCK_CONFIGS := $(filter-out $(MACRO_CONFIG),$(CONFIGS))

signoff: logic layout $(PACKAGES)
	@mkdir -p build/logs
	@signoff run $(MACRO_CONFIG) > build/logs/pon_trim.log 2>&1 & macro=$$!; \
	status=0; for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/logs/$$name.log 2>&1 || status=1; \
	    cat build/logs/$$name.log; \
	done; \
	wait $$macro || status=1; \
	cat build/logs/pon_trim.log; exit $$status

converter: logic layout $(PACKAGES)
	signoff sim signoff/pon_trim.toml converter --corner tt

# -----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# -----------------------------------------------------------------------------
CROSSING_BENCHES := switch_ron switch_driver preamp latch trim_dac trim_sweep memory
CROSSING_CORNERS := ff_hot,tt_high,tt_low,ss_hot_low,ss_cold_low,ff_cold_high
JOBS             ?= $(shell nproc)

crossings: logic layout $(PACKAGES)
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) \
	    --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --out build/crossings

# device reads by name, so the schematics
replica: logic $(PACKAGES)
	signoff sim signoff/pon_trim.toml replica --corner tt,ss_hot,ss_cold,ff_cold \
	    --schematic --out build/replica

unit_line: logic layout $(PACKAGES)
	signoff sim signoff/pon_trim.toml unit_line --corner ss_hot --out build/unit_line

# equaliser gates after the falling edge before the first comparison, extracted
release: logic layout $(PACKAGES)
	signoff sim signoff/pon_trim.toml release --corner $(ALL_CORNERS) --samples 0 -j 2 \
	    --out build/release

# The tester's trim procedure on the transistor converter and its record, 20 to
# 30 minutes. Mismatch needs DATA9_SAMPLES of 2 or more, because signoff sim
# runs no single sample; DATA9_OFFSETS=0 is the tester's shorted input.
DATA9_SAMPLES ?= 0
DATA9_OFFSETS ?= 8,-8
DATA9_COMMAND := TRIM_DATA9_OFFSETS=$(DATA9_OFFSETS) signoff sim signoff/pon_trim.toml \
                 trim_data9 --corner tt --samples $(DATA9_SAMPLES) -j 2 --out build/trim_data9

trim_data9: logic layout $(PACKAGES)
	@mkdir -p build
	@start=$$(date +%s); \
	$(DATA9_COMMAND) > build/trim_data9.log 2>&1; status=$$?; \
	cat build/trim_data9.log; test $$status -eq 0 || exit $$status; \
	$(PYTHON) tools/record_runs.py build/trim_data9 doc/records/trim_data9.csv \
	    --bench trim_data9 --corners tt --samples $(DATA9_SAMPLES) \
	    --command "make trim_data9 DATA9_SAMPLES=$(DATA9_SAMPLES) DATA9_OFFSETS=$(DATA9_OFFSETS), that is $(strip $(DATA9_COMMAND))" \
	    --wall $$(( $$(date +%s) - start ))

# thresholds after 0, 1 and 2 earlier evaluations: samples 1 and 2 at tt, then
# 18 mV in series with the latch's inp at tt and ss_hot
first_comparison: logic layout $(PACKAGES)
	signoff sim signoff/pon_trim.toml first_comparison --corner tt --samples 2 -j 2 \
	    --out build/first_comparison
	FIRST_LATCH_OFFSET=18 signoff sim signoff/pon_trim.toml first_comparison \
	    --corner tt,ss_hot --samples 0 -j 2 --out build/first_comparison_offset

# The trim sweep's scaled transfer against every code read at the decision,
# tt and ss_cold, a few samples: runs of about 90 s of CPU
CHECK_JOBS    ?= 3
CHECK_SAMPLES ?= 6

trim_sweep_check: logic layout $(PACKAGES)
	@rm -rf build/trim_sweep_check && mkdir -p doc/records
	@start=$$(date +%s); \
	TRIM_SWEEP_CHECK=1 signoff sim signoff/pon_trim.toml trim_sweep --corner tt,ss_cold \
	    --samples $(CHECK_SAMPLES) -j $(CHECK_JOBS) --out build/trim_sweep_check \
	    > build/trim_sweep_check.log \
	    || echo "trim_sweep_check: signoff sim exited non-zero, see build/trim_sweep_check.log"; \
	$(PYTHON) tools/record_runs.py build/trim_sweep_check doc/records/trim_sweep_check.csv \
	    --bench trim_sweep --corners tt,ss_cold --samples $(CHECK_SAMPLES) \
	    --command "make trim_sweep_check (TRIM_SWEEP_CHECK=1 signoff sim signoff/pon_trim.toml trim_sweep --corner tt,ss_cold --samples $(CHECK_SAMPLES) -j $(CHECK_JOBS))" \
	    --wall $$(( $$(date +%s) - start ))

# the trim bench's residual at 45% and 55% duty of the latch clock with the
# code written at 50%, tt and ss_cold, 16 samples: 32 runs of 3 to 5 minutes
DUTY_JOBS ?= 3

trim_duty: logic layout $(PACKAGES)
	@rm -rf build/trim_duty && mkdir -p doc/records
	@start=$$(date +%s); \
	signoff sim signoff/pon_trim.toml trim_duty --corner tt,ss_cold --samples 16 -j $(DUTY_JOBS) \
	    --out build/trim_duty > build/trim_duty.log \
	    || echo "trim_duty: signoff sim exited non-zero, see build/trim_duty.log"; \
	$(PYTHON) tools/record_runs.py build/trim_duty doc/records/trim_duty.csv \
	    --bench trim_duty --corners tt,ss_cold --samples 16 --jobs $(DUTY_JOBS) \
	    --wall $$(( $$(date +%s) - start ))

# -----------------------------------------------------------------------------
# Datasheet records and curves
# -----------------------------------------------------------------------------
.PHONY: records datasheet-plots

ALL_CORNERS   := tt,ss_hot,ss_cold,ff_cold
BLOCK_CORNERS := $(ALL_CORNERS),ff_hot
LATCH_FIGURES := common_mode_v,source_kohm,threshold_up_mv,threshold_down_mv,wrong_decisions,decision_ns
DOC_PACKAGES  := build/packages-doc.stamp

# One signoff sim and its record: name, bench, corners, samples. signoff sim
# exits 1 away from tt, where the tt-only rows of the trim bench are not
# measured, so the record writer checks every run's log in its place.
define record
	@rm -rf build/records/$(1) && mkdir -p build/records
	@start=$$(date +%s); \
	signoff sim signoff/pon_trim.toml $(2) --corner $(3) --samples $(4) -j 2 \
	    --out build/records/$(1) > build/records/$(1).log \
	    || echo "$(1): signoff sim exited non-zero, see build/records/$(1).log"; \
	$(PYTHON) tools/record_runs.py build/records/$(1) doc/records/$(1).csv \
	    --bench $(2) --corners $(3) --samples $(4) --wall $$(( $$(date +%s) - start ))
endef

# one drawn block's configuration, which must pass, and its record: name, figures to keep
define record_block
	@mkdir -p build/records
	@start=$$(date +%s); \
	signoff run signoff/$(1).toml -j 2 > build/records/signoff_$(1).log && \
	$(PYTHON) tools/record_runs.py build/signoff/$(1) doc/records/$(1).csv \
	    --bench $(1) --corners $(BLOCK_CORNERS) --samples 0 $(if $(2),--figures $(2)) \
	    --command "signoff run signoff/$(1).toml -j 2" --wall $$(( $$(date +%s) - start ))
endef

records: logic layout $(PACKAGES)
	$(call record,trim_sweep_corners,trim_sweep,$(ALL_CORNERS),0)
	$(call record,trim_sweep_samples,trim_sweep,$(ALL_CORNERS),16)
	$(call record,trim_tt,trim,tt,16)
	$(call record,trim_ss_hot,trim,ss_hot,16)
	$(call record,trim_ss_cold,trim,ss_cold,16)
	$(call record,trim_ff_cold,trim,ff_cold,16)
	$(call record_block,preamp)
	$(call record_block,latch,$(LATCH_FIGURES))
	$(call record_block,trim_dac)

$(DOC_PACKAGES): requirements-doc.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r $<
	touch $@

datasheet-plots: $(DOC_PACKAGES)
	$(PYTHON) tools/datasheet_plots.py --records doc/records --out doc/datasheet

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Logic: stock OpenROAD flow, reset test and bench
# -----------------------------------------------------------------------------
.PHONY: flow logic_bench

flow:
	rm -rf build/flow
	$(PYTHON) -m pon_trim.flow_bench

logic_bench:
	$(PYTHON) -m pon_trim.logic_bench

# -----------------------------------------------------------------------------
# Model records, outside CI, recorded in doc/model.md
# -----------------------------------------------------------------------------
MODEL_JOBS      ?= 2
MODEL_STRETCH   := ss_hot,ss_cold,ff_cold
MODEL_CELLS     := "booster", "top_switch", "cdac", "preamp", "latch", "trim_dac"
MODEL_SAMPLES   := build/model_typical/spec/model

.PHONY: model_records model_typical model_corners model_crossings

model_records: model_typical model_corners model_crossings

# sine and ramp on the row's 16 samples at tt; the records take the sample
# with the lowest SNDR and the one with the largest INL
model_typical: logic layout $(PACKAGES)
	MODEL_RECORDS=sine,ramp signoff sim signoff/pon_trim.toml model --corner tt \
	    -j $(MODEL_JOBS) --out build/model_typical
	@mkdir -p doc/records
	@sample=$$(grep -H '^sndr_db' $(MODEL_SAMPLES)/*/command.log | sort -t= -k2 -g | head -1 | cut -d/ -f5); \
	sed "1s|^# |# make model_typical, lowest SNDR of 16 samples ($$sample), preamp, latch and trim_dac extracted: |" \
	    $(MODEL_SAMPLES)/$$sample/spectrum.csv > doc/records/model_spectrum.csv
	@sample=$$(grep -H '^inl_max_lsb' $(MODEL_SAMPLES)/*/command.log | sort -t= -k2 -g | tail -1 | cut -d/ -f5); \
	sed "1s|^# |# make model_typical, largest INL of 16 samples ($$sample), preamp, latch and trim_dac extracted: |" \
	    $(MODEL_SAMPLES)/$$sample/linearity.csv > doc/records/model_linearity.csv
	@head -1 doc/records/model_spectrum.csv doc/records/model_linearity.csv

# the stretch rows' corners, with the row's 16 samples
model_corners: logic layout $(PACKAGES)
	signoff sim signoff/pon_trim.toml model --corner $(MODEL_STRETCH) -j $(MODEL_JOBS) \
	    --out build/model_corners

# the crossing corners, without mismatch, from a configuration that adds the
# model bench to crossings/crossings.toml
build/model_crossings.toml: crossings/crossings.toml Makefile
	@mkdir -p $(@D)
	printf '%s\n' '# Generated by make model_crossings; not edited by hand.' \
	    'include = "crossings/crossings.toml"' '' '[[bench]]' 'name    = "model"' \
	    'command = "python3 -m pon_trim.model_bench"' 'cell    = [$(MODEL_CELLS)]' \
	    'minutes = 10' > $@

model_crossings: build/model_crossings.toml logic layout $(PACKAGES)
	signoff sim $< model --corner $(CROSSING_CORNERS) --samples 0 -j $(MODEL_JOBS) \
	    --out build/model_crossings
