SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_RUN := benches/blocks/run
JOBS ?= 4
SAMPLES ?= 32
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/sensor_core.mag
PYTHON_EXE ?= python3
TOLERANCE := build/tolerance
TOLERANCE_JOBS ?= 2
TOLERANCE_BENCHES := linearity power ripple channel
TOLERANCE_AT_linearity := --corner tt
TOLERANCE_AT_power := --corner tt
TOLERANCE_AT_ripple := --corner ff_hot --at vdd=1.62
TOLERANCE_AT_channel := --corner tt --at temp=27,125

PLOTS := build/plots
PLOT_CORNERS := tt,ss_cold,ff_hot
PLOT_LINEARITY := $(addprefix $(PLOTS)/linearity/spec/linearity/,tt ss_cold ff_hot)
CORE_COMPARE := build/core-compare
MONITOR := build/monitor
MONITOR_CORNERS := tt,ss_high,ff_low,sf_low,fs_high
MONITOR_TEMPS := -40,-20,0,27,50,75,100,125

# a3 runs opamp_p at sizes of its own
A3_SIZES := $(shell sed -n 's/^xa3 .* opamp_p //p' circuits/ina.spice)

.PHONY: all test pytest signoff pending channel monitor-constants monitor-plot monitor-crossings model-sweep logic-parameters flow plots core-compare ramp blocks opamps clocks filter codes crossings mismatch agreement offset headroom core-headroom tolerance tolerance-decks $(addprefix tolerance-,$(TOLERANCE_BENCHES)) lock clean layout layout-png

all: test

test: layout pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

layout: $(LAYOUT)

$(LAYOUT): layout/sensor_core.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sensor_core.tcl </dev/null

layout-png: doc/sensor_core_layout.png

doc/sensor_core_layout.png: $(LAYOUT) doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py build/layout/sensor_core.gds $@

core-headroom: layout
	$(SIGNOFF) sim signoff/crossings/core_headroom.toml core_headroom --schematic -j 2 --out build/signoff/core-headroom \
	  --corner tt,ss_cold,ff_hot,ss_cold_low_passives,ff_hot_low_vdd_high_passives,ff_hot_low_vdd_low_passives,ss_hot_low_vdd_high_passives

pending:
	@echo "== signoff/pending"; cat signoff/pending

lock:
	$(SIGNOFF) lock

channel: layout
	$(SIGNOFF) sim signoff/pitmon.toml channel --corner tt

# outside ci: the model's sweep at every code, with the parameters of the model bench at tt
model-sweep: layout
	$(SIGNOFF) sim signoff/pitmon.toml model --corner tt --out build/signoff/model-sweep
	$(PYTHON) benches/blocks/model_sweep.py build/signoff/model-sweep/spec/model/tt --out build/model-sweep > build/model-sweep.txt
	mv build/model-sweep.txt doc/model_sweep_tt.txt

# the logic bench's channel, from the model bench at tt (make model-sweep first)
logic-parameters:
	{ echo "# parameters of the model bench at tt (signoff sim signoff/pitmon.toml model --corner tt), copied by make logic-parameters"; \
	  cat build/signoff/model-sweep/spec/model/tt/model.params; } > benches/logic/channel_tt.params

# outside ci: the datasheet's plots, each from its own run
plots: layout
	$(SIGNOFF) sim signoff/pitmon.toml linearity --corner $(PLOT_CORNERS) --samples 0 -j 2 --out $(PLOTS)/linearity
	$(SIGNOFF) sim signoff/pitmon.toml noise --corner tt --samples 0 -j 2 --out $(PLOTS)/noise
	$(BLOCK_RUN) benches/blocks/filter_response.sp tt 27 1.8 $(PLOTS)/filter
	$(PYTHON) doc/plot_corners.py $(PLOT_LINEARITY) doc/transfer_corners.png
	$(PYTHON) doc/plot_nonlinearity.py $(PLOT_LINEARITY) doc/nonlinearity.png
	$(PYTHON) doc/plot_filter.py $(PLOTS)/filter doc/filter_response.png
	$(PYTHON) doc/plot_noise.py $(PLOTS)/noise/spec/noise/tt doc/noise_spectrum.png

# outside ci: the linearity and core benches on the schematic and on the extracted sensor core
core-compare: layout
	$(SIGNOFF) sim signoff/pitmon.toml linearity --corner $(PLOT_CORNERS) --samples 0 -j 2 --out $(CORE_COMPARE)/linearity_extracted
	$(SIGNOFF) sim signoff/pitmon.toml linearity --schematic --corner $(PLOT_CORNERS) --samples 0 -j 2 --out $(CORE_COMPARE)/linearity_schematic
	$(SIGNOFF) sim signoff/sensor_core.toml core --corner $(PLOT_CORNERS) --samples 0 -j 2 --out $(CORE_COMPARE)/core_extracted
	$(SIGNOFF) sim signoff/sensor_core.toml core --schematic --corner $(PLOT_CORNERS) --samples 0 -j 2 --out $(CORE_COMPARE)/core_schematic
	$(PYTHON) doc/core_compare.py --linearity $(CORE_COMPARE)/linearity_schematic $(CORE_COMPARE)/linearity_extracted \
	  --core $(CORE_COMPARE)/core_schematic $(CORE_COMPARE)/core_extracted $(CORE_COMPARE)/table.rst

# outside ci: steps to the slow corner from the sense devices alone, and the typical lines of the
# monitor at tt, into the monitor benches' parameters. The monitor run judges its row against the
# old lines, so its verdict is ignored; the script fails on any missing figure.
monitor-constants: layout
	$(SIGNOFF) sim signoff/corner_monitor.toml devices --corner $(MONITOR_CORNERS) -j 5 --out $(MONITOR)/devices
	-$(SIGNOFF) sim signoff/corner_monitor.toml monitor --corner tt --at temp=$(MONITOR_TEMPS) --at vdd=1.8 --at iref_scale=1 --samples 0 -j 8 --out $(MONITOR)/lines
	$(PYTHON) benches/blocks/monitor_constants.py $(MONITOR)/devices/spec $(MONITOR)/lines/spec > $(MONITOR)/lines.inc
	mv $(MONITOR)/lines.inc benches/monitor/lines.inc

# outside ci: the index at the five corners over temperature, at 1.8 v and the nominal iref. The
# sign-off verdict of this partial sweep is ignored; the plot fails on any missing figure.
monitor-plot: layout
	-$(SIGNOFF) sim signoff/corner_monitor.toml monitor --corner $(MONITOR_CORNERS) --at temp=$(MONITOR_TEMPS) --at vdd=1.8 --at iref_scale=1 --samples 0 -j 8 --out $(MONITOR)/plot
	$(PYTHON) doc/plot_monitor.py $(MONITOR)/plot/spec doc/corner_monitor_index.png

# outside ci: the monitor's benches at each process with the other passives. Every row is held
# to the limits of its own corner, so the verdict is ignored and the figures are printed.
monitor-crossings: layout
	mkdir -p $(MONITOR)
	for bench in monitor monitor_follower monitor_switching; do \
	  $(SIGNOFF) sim signoff/crossings/corner_monitor.toml $$bench --corner ss_low,ff_high,sf_high,fs_low --at temp=-40,27,125 \
	    --samples 0 -j 8 --out $(MONITOR)/crossings/$$bench > $(MONITOR)/crossings_$$bench.txt 2>&1; \
	  grep -h "^$$bench " $(MONITOR)/crossings_$$bench.txt || exit 1; \
	done

# outside ci: the control logic through the stock OpenROAD flow on sky130hd, into build/flow
flow:
	flow/run.sh build/flow

ramp:
	mkdir -p build/blocks
	iverilog -g2012 -o build/blocks/pitmon_ctrl rtl/pitmon_ctrl.sv
	$(BLOCK_RUN) benches/blocks/supply_ramp.sp tt 27 1.8

blocks: opamps clocks filter codes

opamps:
	$(BLOCK_RUN) benches/blocks/opamp_n_range.sp ss -40 1.62
	$(BLOCK_RUN) benches/blocks/opamp_n_range.sp ff 125 1.62
	$(BLOCK_RUN) benches/blocks/opamp_p_range.sp ss -40 1.62
	$(BLOCK_RUN) benches/blocks/opamp_p_range.sp ff 125 1.62
	$(BLOCK_RUN) benches/blocks/opamp_p_range.sp ss 125 1.62
	$(BLOCK_RUN) benches/blocks/opamp_p_range.sp ss -40 1.62 build/blocks/a3 $(A3_SIZES)
	$(BLOCK_RUN) benches/blocks/opamp_p_range.sp ff 125 1.62 build/blocks/a3 $(A3_SIZES)
	$(BLOCK_RUN) benches/blocks/opamp_p_range.sp ss 125 1.62 build/blocks/a3 $(A3_SIZES)
	$(BLOCK_RUN) benches/blocks/opamp_p_psrr.sp tt 27 1.8
	$(BLOCK_RUN) benches/blocks/opamp_p_psrr.sp ss -40 1.62
	$(BLOCK_RUN) benches/blocks/opamp_p_psrr.sp ff 125 1.62
	$(BLOCK_RUN) benches/blocks/opamp_p_psrr.sp ff 125 1.98

clocks:
	$(BLOCK_RUN) benches/blocks/clock_phases.sp tt 27 1.8
	$(BLOCK_RUN) benches/blocks/clock_phases.sp ss -40 1.62
	$(BLOCK_RUN) benches/blocks/clock_phases.sp ff 125 1.98

filter:
	$(BLOCK_RUN) benches/blocks/filter_response.sp tt 27 1.8
	$(BLOCK_RUN) benches/blocks/filter_response.sp ss -40 1.62
	$(BLOCK_RUN) benches/blocks/filter_response.sp ff 125 1.98

codes:
	@for crossing in "tt 27 1.8" "ss -40 1.62" "ff 125 1.98"; do \
	  $(BLOCK_RUN) benches/blocks/ina_codes.sp $$crossing build/blocks || exit 1; \
	  for code in 0 8 15; do \
	    echo "code $$code at $$crossing:"; $(PYTHON) model/fit.py build/blocks/codes_$$code.dat || exit 1; \
	  done; \
	done

crossings: layout
	benches/crossings.sh $(JOBS)

# outside ci: mismatch samples of the linearity bench at tt, seeds 1 to SAMPLES
mismatch: layout
	$(SIGNOFF) sim signoff/pitmon.toml linearity --corner tt --samples $(SAMPLES) --out build/signoff/mismatch -j $(JOBS); \
	status=$$?; $(PYTHON) benches/blocks/mismatch_table.py build/signoff/mismatch/spec/values.csv || exit 1; exit $$status

# after make signoff: each channel run's reading beside the linearity transfer at its point
agreement:
	$(PYTHON) benches/blocks/agreement.py build/signoff/pitmon/spec

offset:
	$(PYTHON) benches/blocks/offset.py --samples 200 --jobs $(JOBS) --out build/blocks/offset

headroom: layout core-headroom
	$(PYTHON) benches/blocks/headroom.py --jobs $(JOBS) --out build/blocks/headroom

# outside ci: the clocked benches at tt (ripple at ff_hot, 1.62 V) as they stand, with every step
# halved and with a tenth of the reltol; make -k tolerance runs them all even if one fails
tolerance: $(addprefix tolerance-,$(TOLERANCE_BENCHES))

tolerance-decks:
	@mkdir -p $(TOLERANCE)
	@for deck in channel channel_settled ripple power linearity_filter; do \
	  for change in half_step tenth_reltol; do \
	    $(PYTHON) benches/tolerance_variant.py $$change benches/$$deck.sp $(TOLERANCE)/$${deck}_$$change.sp || exit 1; \
	  done; \
	done

$(addprefix tolerance-,$(TOLERANCE_BENCHES)): tolerance-%: layout tolerance-decks
	@status=0; for variant in "" _half_step _tenth_reltol; do \
	  echo "== $*$$variant $(TOLERANCE_AT_$*)"; \
	  /usr/bin/time -f "cpu time of the runs, s: %U user, %S system" \
	    $(SIGNOFF) sim signoff/tolerance/pitmon.toml $*$$variant $(TOLERANCE_AT_$*) --samples 0 \
	    -j $(TOLERANCE_JOBS) --out $(TOLERANCE)/$*$$variant > $(TOLERANCE)/$*$$variant.txt 2>&1 || status=1; \
	  grep -v "^row \|^Not a sign-off" $(TOLERANCE)/$*$$variant.txt; \
	done; exit $$status

clean:
	rm -rf build
