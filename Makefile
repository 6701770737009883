# ----------------------------------------------------------------
# Makefile  build, benches and tests of the channel
# ----------------------------------------------------------------

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CYCLE_TT := build/signoff/duira.sim.cycle/spec/cycle/tt

.PHONY: all rtl dac pytest signoff test cycle-plot blocks spread crossing layout logic flow margins

all: rtl

# ----------------------------------------------------------------
# Build
# ----------------------------------------------------------------

rtl: build/rtl/duira_sequencer.vvp

build/rtl/duira_sequencer.vvp: rtl/duira_sequencer.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

dac:
	$(PYTHON) cells/gen_dac.py

# every drawn block's GDS, and its LEF abstract from Magic
BLOCKS  := duira_ccii duira_dac duira_bias duira_short duira_rx
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@for block in $(BLOCKS); do \
	  $(or $(PYTHON_EXE),$(PYTHON)) layout/$$block.py build/layout/$$block.gds || exit 1; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl $$block > build/layout/$$block.lef.log 2>&1 \
	    || { cat build/layout/$$block.lef.log; exit 1; }; \
	  test -s build/layout/$$block.lef || { echo "no LEF of $$block"; exit 1; }; \
	done

# behavioural view from a model bench run at tt
.PHONY: view
view: layout
	$(SIGNOFF) sim signoff/duira.toml model --corner tt --out build/view
	$(PYTHON) -m duira.behavioural build/view/spec/model/tt/channel.json --source "make view"

# layout plots of the drawn blocks, outside CI
.PHONY: layout-plots
layout-plots: layout
	@for block in $(BLOCKS); do \
	  klayout -zz -rd cell=$$block -r layout/plot_layout.py || exit 1; \
	done

# ----------------------------------------------------------------
# Tests
# ----------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

# Three jobs, not eight. Eight ngspice runs side by side each took about
# a third more CPU time than four (a cycle run 83 s against 62 s). The
# whole run cost 116.2 CPU-minutes with eight jobs, 100.8 with four and
# 112.6 with three, a spread that the machine's own speed sets as much as
# the job count.
SIGNOFF_JOBS ?= 3

signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

test: pytest signoff

# ----------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------

cycle-plot: rtl layout
	$(SIGNOFF) sim signoff/duira.toml cycle --corner tt --samples 0
	$(PYTHON) -m duira.plot $(CYCLE_TT) doc/plots/cycle_tt.png

blocks: rtl
	@for bench in bias dac_step dac_mid sequencer_drive; do \
	  for corner in tt slow fast; do \
	    $(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# 30 fixed-seed mismatch samples of the cycle at tt, schematic, outside CI
SPREAD := build/spread
spread: rtl
	$(SIGNOFF) sim signoff/duira.toml cycle --corner tt --samples 30 -j 2 --schematic --out $(SPREAD)
	$(PYTHON) -m duira.spread $(SPREAD)/spec/cycle --corner tt

# the cycle bench against the default solver with a 20 ns bound on the
# step, nominal and ten samples at slow, outside CI
.PHONY: solver-check
solver-check: rtl layout
	bash benches/solver_check.sh slow

# whole-channel mismatch draws at tt and slow beside the model's, outside CI
.PHONY: draws
draws: layout
	@for corner in tt slow; do \
	  $(SIGNOFF) sim benches/draws/draws.toml draws --corner $$corner --out build/draws/$$corner || exit 1; \
	done

# crossing runs, outside CI: each bench of benches/crossing.toml at each
# crossing, on the extractions of the five drawn blocks
CROSSINGS := ss_hot ff_cold_low ss_rlow ff_rhigh sf fs
CROSS_BENCHES := follower classab dac_rout short startup loop inl compliance cycle standby wake leak
crossing: rtl layout
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSS_BENCHES); do \
	    $(SIGNOFF) sim benches/crossing.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossing/$$bench-$$corner > build/crossing-$$bench-$$corner.log 2>&1; \
	    echo "$$bench $$corner: exit $$?"; \
	    grep -h '^row ' build/crossing-$$bench-$$corner.log || echo "$$bench $$corner: no row judged"; \
	  done; \
	done

# pulse range runs, outside CI: the cycle bench with the programmable
# sequencer at amp 63. The tied timing runs at tt as a cross-check, then
# gap 0 in both orders: the width search at tt, the widths around the
# shortest, 300 (near the electrode's window) and 511 at every corner, two
# runs at a time, ten mismatch samples at slow of 25 and 100 cycles, and
# ten at every corner of the shortest accepted width. Widths under the
# shortest run a build of the RTL that accepts every width from 1
# (build/pulse_range/search).
PULSE_SEARCH  := w1_g0 w2_g0 w5_g0 w10_g0
PULSE_CORNERS := w20_g0 w25_g0 w300_g0 w511_g0
PULSE_SAMPLES := w25_g0 w100_g0
PULSE_SHORTEST := w92_g0
.PHONY: pulse-range
pulse-range: rtl layout
	$(PYTHON) benches/gen_pulse_range.py
	$(IVERILOG) -g2012 -o build/pulse_range/search/duira_sequencer.vvp build/pulse_range/search/duira_sequencer.sv
	@mkdir -p build/pulse_range/logs
	@{ echo "w100_g20_cathodic tt"; \
	   for width in $(PULSE_SEARCH); do for order in cathodic anodic; do \
	     echo "$${width}_$$order tt"; done; done; \
	   for width in $(PULSE_CORNERS); do for order in cathodic anodic; do for corner in tt slow fast; do \
	     echo "$${width}_$$order $$corner"; done; done; done; } | \
	  xargs -P 2 -L 1 sh -c '$(SIGNOFF) sim benches/pulse_range.toml pulse -D variant=$$0 --corner $$1 \
	    --samples 0 --out build/pulse_range/$$0-$$1 > build/pulse_range/logs/$$0-$$1.log 2>&1; \
	    echo "$$0 $$1: exit $$?"; grep -h "^row " build/pulse_range/logs/$$0-$$1.log'
	@for width in $(PULSE_SAMPLES); do for order in cathodic anodic; do \
	  $(SIGNOFF) sim benches/pulse_range.toml pulse -D variant=$${width}_$$order --corner slow --samples 10 -j 2 \
	    --out build/pulse_range/samples-$${width}_$$order-slow > build/pulse_range/logs/samples-$${width}_$$order-slow.log 2>&1; \
	  echo "$${width}_$$order slow, 10 samples: exit $$?"; grep -h "^row " build/pulse_range/logs/samples-$${width}_$$order-slow.log; \
	done; done
	@for corner in slow tt fast; do for order in cathodic anodic; do \
	  $(SIGNOFF) sim benches/pulse_range.toml pulse -D variant=$(PULSE_SHORTEST)_$$order --corner $$corner --samples 10 -j 2 \
	    --out build/pulse_range/samples-$(PULSE_SHORTEST)_$$order-$$corner > build/pulse_range/logs/samples-$(PULSE_SHORTEST)_$$order-$$corner.log 2>&1; \
	  echo "$(PULSE_SHORTEST)_$$order $$corner, 10 samples: exit $$?"; grep -h "^row " build/pulse_range/logs/samples-$(PULSE_SHORTEST)_$$order-$$corner.log; \
	done; done
	$(PYTHON) -m duira.pulse_range build/pulse_range

# ----------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------

logic:
	bash benches/logic/run.sh

# stock OpenROAD flow of the sequencer, into build/flow
flow:
	bash flow/run.sh

# Z copy with wire resistance, outside CI: rerun after a change to the
# core's rows or rails
.PHONY: zcopy-rc
zcopy-rc: layout
	$(SIGNOFF) run benches/ccii_rc.toml -j 2 --out build/zcopy_rc

# ----------------------------------------------------------------
# Operating-point margins, outside CI
# ----------------------------------------------------------------
# Vds - Vdsat of the output devices and cascodes at the compliance ends.
# Device parameters need the schematic, since the extraction renumbers
# and splits devices.

margins:
	@for corner in tt slow fast; do \
	  $(SIGNOFF) sim benches/blocks/blocks.toml margins --corner $$corner --schematic \
	    --out build/margins/$$corner || exit 1; \
	done

# model bench at tt, its histograms and electrode drift into doc/plots
MODEL_TT := build/model-plots/spec/model/tt
.PHONY: model-plots
model-plots: layout
	$(SIGNOFF) sim signoff/duira.toml model --corner tt --out build/model-plots
	cp $(MODEL_TT)/model_inl.png $(MODEL_TT)/model_charge.png $(MODEL_TT)/model_drift.png doc/plots/

# wake after a 20 ms sleep at a 10 us step bound, extracted core, outside CI
.PHONY: wake-sleep
wake-sleep: layout
	$(SIGNOFF) sim benches/sleep.toml wake_sleep --corner tt --out build/wake-sleep

# ----------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------
# doc/datasheet.rst, its curves and the README's generated blocks, from
# the whole sign-off run (make test) and make margins. Either run is made
# first if its results are missing; the open items are read from
# signoff/pending as it stands, so generate after the last change to it.

RUN_VALUES  := build/signoff/duira/spec/values.csv
MARGINS_LOG := build/margins/fast/spec/margins/fast/run.log

$(RUN_VALUES):
	$(MAKE) test

$(MARGINS_LOG):
	$(MAKE) margins

.PHONY: datasheet
datasheet: $(RUN_VALUES) $(MARGINS_LOG)
	$(PYTHON) -m duira.datasheet --run build/signoff/duira --margins build/margins
