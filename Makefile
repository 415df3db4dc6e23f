CELLS := detector tia lowpass converter trim_dac comparator bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := build/stimulus/eye.inc build/stimulus/function.inc build/stimulus/settling.inc
PYTHON ?= python3

.PHONY: all netlists stimulus layout model pictures test signoff eye clean records logic-tools datasheet plots
all: netlists cosim stimulus layout model logic-tools

# NETLISTS
netlists: $(NETLISTS)

# xschem needs ~/.xschem, and runs started together need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/detector.gds build/layout/tia.gds
PYTHON_EXE ?= python3

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@

# Magic writes rppd without EXTBlock.
build/layout/tia.gds: layout/tia.tcl layout/extblock.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/tia.log 2>&1 || { tail -20 build/layout/tia.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

pictures: $(LAYOUTS)
	$(PYTHON_EXE) layout/picture.py build/layout/detector.gds layout/detector.png
	$(PYTHON_EXE) layout/picture.py build/layout/tia.gds layout/tia.png

# PYTHON PACKAGES
PACKAGES := build/requirements.stamp

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p $(@D) && touch $@

# STIMULUS
stimulus: $(STIMULI)

build/stimulus/eye.inc: pam4/prbs.py Makefile $(PACKAGES)
	@mkdir -p $(@D)
	$(PYTHON) -m pam4.prbs --symbols 72 --seed 1 --period 200p --edge 20p --out $@

build/stimulus/function.inc: pam4/prbs.py Makefile $(PACKAGES)
	@mkdir -p $(@D)
	$(PYTHON) -m pam4.prbs --symbols 64 --seed 2 --preamble 60 --period 200p --edge 20p --start 3u --out $@

# The settling run starts with the eye's pattern and runs on for 750 symbols.
build/stimulus/settling.inc: pam4/prbs.py Makefile $(PACKAGES)
	@mkdir -p $(@D)
	$(PYTHON) -m pam4.prbs --symbols 750 --seed 1 --period 200p --edge 20p --out $@

include rtl/cosim.mk

# MODEL
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > build/model/$*.log 2>&1 || { cat build/model/$*.log; exit 1; }

# LOGIC
# The logic and flow benches build their own work in the run folder, so only
# their tools and the stock flow are checked here.
FLOW_HOME ?= /opt/orfs/flow

logic-tools:
	@for tool in iverilog vvp yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -f $(FLOW_HOME)/Makefile -a -d $(FLOW_HOME)/platforms/ihp-sg13g2 || \
	  { echo "missing the stock flow with ihp-sg13g2 under $(FLOW_HOME)"; exit 1; }

# CHECKS
test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/vilrect.toml

eye: all
	signoff sim signoff/vilrect.toml eye --corner tt

# RECORDS
# Runs too long for CI, kept as targets whose results the README records.
JOBS ?= 8
RECORD = signoff sim -j $(JOBS) --out build/records/$@
CROSSED := ss_cold_high,ff_hot_low,tt_passives_slow,tt_passives_fast,ss_passives_fast,ff_passives_slow
RECORDS := crossed crossed-eye mismatch settling trim-second-draw startup-second-draw dac-settling comparator-offset \
	operating-point schematic schematic-trim schematic-function

.PHONY: $(RECORDS)
records: $(RECORDS)

crossed: all
	$(RECORD) benches/design.toml ac stability startup trim --corner $(CROSSED) --samples 2
	$(RECORD)/psrr benches/design.toml psrr --corner $(CROSSED),sf,fs

# The eye runs only at the two crossings where the ratio and the step are at risk.
crossed-eye: all
	$(RECORD) benches/design.toml eye --corner ff_hot_low,ss_cold_high

mismatch: all
	$(RECORD) benches/design.toml staircase --corner ss_hot --samples 20

settling: all
	$(RECORD) benches/design.toml settling --corner ss_hot

trim-second-draw: all
	$(RECORD) signoff/vilrect.toml trim --corner ss_cold --seed 2

startup-second-draw: all
	$(RECORD) benches/design.toml startup_mismatch --corner ss_cold --samples 40 --seed 2

dac-settling: all
	$(RECORD) benches/design.toml dac_settling --corner tt,ss_hot,ss_cold,ff_cold,ff_hot

comparator-offset: all
	$(RECORD) benches/design.toml comparator_offset --corner ss_cold --samples 40

# Draws 4 and 5 of 40 seeds, which no other bench uses.
CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
operating-point: all
	$(RECORD)/seed4 benches/design.toml operating_point --corner $(CORNERS) --samples 40 --seed 4
	$(RECORD)/seed5 benches/design.toml operating_point --corner $(CORNERS) --samples 40 --seed 5

# The same rows with every block on its schematic, for the README's comparison.
schematic: all
	$(RECORD) signoff/vilrect.toml eye ac stability startup model --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot

schematic-trim: all
	$(RECORD) signoff/vilrect.toml trim --schematic

schematic-function: all
	$(RECORD) signoff/vilrect.toml function --schematic --corner tt

# DATASHEET
# Eye, ac, psrr, acquire, trim and model runs on the extracted core for the datasheet's plots, then the plots.
DATASHEET_RUNS := build/records/datasheet
DATASHEET_JOBS ?= 2

datasheet: all
	signoff sim signoff/vilrect.toml eye --corner tt,ss_hot -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/eye
	signoff sim signoff/vilrect.toml ac --corner tt,ss_hot -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/ac
	signoff sim signoff/vilrect.toml psrr --corner tt,ss_hot -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/psrr
	signoff sim signoff/vilrect.toml acquire --corner tt,ss_cold -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/acquire
	signoff sim signoff/vilrect.toml trim --corner ss_cold --samples 40 -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/trim
	signoff sim signoff/vilrect.toml model -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/model
	$(MAKE) plots

plots: $(PACKAGES) build/stimulus/eye.inc
	env PYTHONPATH=. $(PYTHON) doc/plots.py $(DATASHEET_RUNS)

clean:
	rm -rf build/xschem build/stimulus build/cosim build/signoff build/layout build/model $(PACKAGES)
