# ----------------------------------------------------------------------------
# Makefile: tests, layout, sign-off and datasheet plots of Aarhop
# ----------------------------------------------------------------------------
PYTHON         ?= python3
SIGNOFF        ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CHAIN_GDS      := build/gds/ch_chain.gds
CHAIN_MAGIC    := build/extracted/ch_chain.magic.spice
CHAIN_OWN      := build/extracted/ch_chain.own.spice
TOP_GDS        := build/gds/aarhop.gds
TOP_MAGIC      := build/extracted/aarhop.magic.spice
TOP_OWN        := build/extracted/aarhop.own.spice
TOP_CELLS      := cells/aarhop.spice cells/aarhop_core.spice cells/bias.spice cells/input_stage.spice \
                  cells/ch_chain.spice cells/ch_stage.spice cells/output_stage.spice \
                  cells/offset_loop.spice cells/line_driver.spice cells/rssi.spice cells/rectifier.spice
TOP_LEF        := build/lef/aarhop.lef
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS         := input_stage output_stage bias offset_loop rssi line_driver
# blocks with transistors, whose fingers take their schematic names
RENAMED        := input_stage output_stage bias line_driver
MODEL_VA       := model/aarhop.va
MODEL_OSDI     := build/model/aarhop.osdi
CONFIGS        := $(wildcard signoff/*.toml)
CONFIGS        := $(filter-out %.limits.toml %.blocks.toml,$(CONFIGS))
EYE_RUN        := build/signoff/aarhop.sim.eye/spec/eye
AC_RUN         := build/signoff/aarhop.sim.ac/spec/ac
MODEL_RUN      := build/signoff/aarhop.sim.model/spec/model
SPEED_RUN      := build/signoff/aarhop.sim.speed/spec/speed
RSSI_RUN       := build/signoff/aarhop.sim.rssi/spec/rssi
RSSI_CORNERS   := tt ss_cold ff_cold
PIP_INSTALL    := -m pip install --quiet --disable-pip-version-check
PIP            := $(PYTHON) $(PIP_INSTALL)

.PHONY: test pytest layout lef layout-png extract model signoff pending eye ac-plot model-eye \
        speed-plot rssi-plot stimulus clean test-packages plot-packages layout-packages

test: pytest signoff pending

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
# installed for $(PYTHON) only when an import fails
test-packages:
	@$(PYTHON) -c "import numpy, pytest, klayout.db" 2>/dev/null || $(PIP) numpy pytest klayout

plot-packages:
	@$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || $(PIP) numpy matplotlib

layout-packages:
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || \
	  $(KLAYOUT_PYTHON) $(PIP_INSTALL) klayout

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
pytest: test-packages
	$(PYTHON) -m pytest -q tests

# every drawn block; the Python must import klayout
layout: layout-packages
	$(KLAYOUT_PYTHON) layout/ch_chain.py $(CHAIN_GDS)
	@for block in $(BLOCKS); do \
	  echo "$(KLAYOUT_PYTHON) layout/$$block.py build/gds/$$block.gds"; \
	  $(KLAYOUT_PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; \
	done
	$(KLAYOUT_PYTHON) layout/aarhop.py $(TOP_GDS)

# the top's abstract: every label a pin, all other metal obstruction
lef: layout
	@mkdir -p $(dir $(TOP_LEF))
	@rm -f $(TOP_LEF)
	printf 'gds read %s\nload aarhop\nselect top cell\nport makeall\nlef write %s -hide\nquit -noprompt\n' \
	  $(TOP_GDS) $(TOP_LEF) | magic -dnull -noconsole -rcfile $(MAGICRC) > build/lef/magic.log 2>&1
	@test -s $(TOP_LEF) || { echo "no LEF written, see build/lef/magic.log"; exit 1; }

# Magic's netlists. The chain gets its well junctions and role names ("own"
# left empty makes signoff write Magic's netlist, not the project's); the
# other blocks' fingers take the names of their schematic devices. The top
# gets the chain's junctions and path names for every finger, and prints
# its wiring capacitance against the blocks' own.
extract: layout
	$(SIGNOFF) extract signoff/ch_chain.toml ch_chain -D own=
	cp build/extracted/ch_chain.spice $(CHAIN_MAGIC)
	$(KLAYOUT_PYTHON) layout/extract.py $(CHAIN_GDS) $(CHAIN_MAGIC) $(CHAIN_OWN)
	@for block in $(BLOCKS); do \
	  echo "$(SIGNOFF) extract signoff/$$block.toml $$block"; \
	  $(SIGNOFF) extract signoff/$$block.toml $$block || exit 1; \
	done
	@for block in $(RENAMED); do \
	  $(PYTHON) layout/rename.py cells/$$block.spice build/extracted/$$block.spice \
	    build/extracted/$$block.own.spice || exit 1; \
	done
	$(SIGNOFF) extract signoff/aarhop_top.toml aarhop -D own=
	cp build/extracted/aarhop.spice $(TOP_MAGIC)
	$(KLAYOUT_PYTHON) layout/extract_top.py $(TOP_GDS) $(TOP_MAGIC) $(TOP_OWN) $(TOP_CELLS) \
	  ch_chain=$(CHAIN_MAGIC) $(foreach block,$(BLOCKS),$(block)=build/extracted/$(block).spice)

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot.py $(CHAIN_GDS) doc/ch_chain_layout.png
	$(KLAYOUT_PYTHON) layout/plot.py --row doc/blocks_layout.png build/gds/input_stage.gds \
	  $(CHAIN_GDS) build/gds/output_stage.gds build/gds/bias.gds build/gds/offset_loop.gds
	$(KLAYOUT_PYTHON) layout/plot.py $(TOP_GDS) doc/aarhop_layout.png

# behavioural model for ngspice
model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_VA)
	@mkdir -p $(dir $@)
	openvaf $(MODEL_VA) -o $@

# every configuration, whole; SIGNOFF OPEN (exit 0) leaves only pending rows.
# -k runs every configuration even after one fails, so that all report.
# The configurations run SIGNOFF_JOBS at a time, the whole amplifier's first,
# because the blocks' DRC and LVS run on one core each while its benches
# fill the rest; each one's output is printed when it ends.
SIGNOFF_JOBS   ?= 3
SIGNOFF_ORDER  := signoff/aarhop.toml signoff/crossings.toml $(filter-out signoff/aarhop.toml signoff/crossings.toml,$(CONFIGS))

signoff: extract lef model
	@$(MAKE) --no-print-directory -k -j$(SIGNOFF_JOBS) --output-sync=target \
	  $(patsubst signoff/%.toml,signoff-%,$(SIGNOFF_ORDER))

signoff-%:
	@echo "== $(SIGNOFF) run signoff/$*.toml"
	@$(SIGNOFF) run signoff/$*.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# typical PRBS7 eyes, both modes, every block extracted
eye: plot-packages extract
	$(SIGNOFF) sim signoff/aarhop.toml eye --corner tt --at speed=1
	$(PYTHON) -m aarhop.plot $(EYE_RUN)/tt_speed_1.0/eye.txt doc/eye_tt_fast.png \
	  --title "tt, 1.25 Gb/s, 10 mVppd PRBS7 (extracted)"
	$(PYTHON) -m aarhop.plot $(EYE_RUN)/tt_speed_1.0/eye_dout.txt doc/eye_dout_tt_fast.png \
	  --ylabel "v(far P) - v(far N) (mV)" \
	  --title "tt, 1.25 Gb/s, far end of the lines (extracted)"
	@# the far-end rows of the fast mode miss at speed=0; the eye is all that is read
	$(SIGNOFF) sim signoff/aarhop.toml eye --corner tt --at speed=0 || \
	  test -s $(EYE_RUN)/tt_speed_0.0/eye.txt
	$(PYTHON) -m aarhop.plot $(EYE_RUN)/tt_speed_0.0/eye.txt doc/eye_tt_slow.png \
	  --title "tt, 622 Mb/s, 10 mVppd PRBS7 (extracted)"

# typical AC magnitude, both modes, every block extracted
ac-plot: plot-packages extract
	$(SIGNOFF) sim signoff/aarhop.toml ac --corner tt --at speed=1,0
	$(PYTHON) -m aarhop.plot_ac doc/ac_tt.png \
	  --curve "1.25 Gb/s" $(AC_RUN)/tt_speed_1.0/ac.txt \
	  --curve "622 Mb/s" $(AC_RUN)/tt_speed_0.0/ac.txt \
	  --title "tt, differential gain (extracted)"

# the model's PRBS 2^11-1 eyes at typical, fitted to the extracted blocks
model-eye: plot-packages extract model
	$(SIGNOFF) sim signoff/aarhop.toml model --corner tt --at speed=1
	$(PYTHON) -m aarhop.plot $(MODEL_RUN)/tt_speed_1.0/eye.txt doc/model_eye_tt_fast.png \
	  --pattern prbs11 --title "tt, 1.25 Gb/s, 10 mVppd PRBS 2^11-1 (model)"
	$(SIGNOFF) sim signoff/aarhop.toml model --corner tt --at speed=0
	$(PYTHON) -m aarhop.plot $(MODEL_RUN)/tt_speed_0.0/eye.txt doc/model_eye_tt_slow.png \
	  --pattern prbs11 --title "tt, 622 Mb/s, 10 mVppd PRBS 2^11-1 (model)"

# SPEED changed both ways under data at tt, every block extracted
speed-plot: plot-packages extract
	$(SIGNOFF) sim signoff/aarhop.toml speed --corner tt
	$(PYTHON) -m aarhop.plot --toggle $(SPEED_RUN)/tt_speed_1/speed.txt doc/speed_toggle_tt.png \
	  --title "tt, SPEED changed under 622 Mb/s PRBS7 at 10 mVppd (extracted)"

# indicator reading at three corners, 1.25 Gb/s; each sim empties its run
# folder, so the sweep is copied out between corners
rssi-plot: plot-packages extract
	@mkdir -p build/plots
	@for corner in $(RSSI_CORNERS); do \
	  echo "$(SIGNOFF) sim signoff/aarhop.toml rssi --corner $$corner --at speed=1 --samples 0"; \
	  $(SIGNOFF) sim signoff/aarhop.toml rssi --corner $$corner --at speed=1 --samples 0 || exit 1; \
	  cp $(RSSI_RUN)/$${corner}_speed_1.0/rssi.txt build/plots/rssi_$$corner.txt || exit 1; \
	done
	$(PYTHON) -m aarhop.plot_rssi doc/rssi_fast.png \
	  $(foreach corner,$(RSSI_CORNERS),--curve $(corner) build/plots/rssi_$(corner).txt) \
	  --title "Reading against a 300 MHz sine, 1.25 Gb/s (extracted)"

# the PWL stimulus is generated; this rewrites it
stimulus:
	$(PYTHON) -m aarhop.prbs

clean:
	rm -rf build
