CELLS := detector tia lowpass converter trim_dac comparator bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := build/stimulus/eye.inc build/stimulus/function.inc
PYTHON ?= python3

.PHONY: all netlists stimulus layout pictures test signoff eye clean
all: netlists cosim stimulus layout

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
	$(PYTHON) -m pam4.prbs --symbols 320 --seed 2 --period 200p --edge 20p --start 3u --out $@

include rtl/cosim.mk

# CHECKS
test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/vilrect.toml

eye: all
	signoff sim signoff/vilrect.toml eye --corner tt

clean:
	rm -rf build/xschem build/stimulus build/cosim build/signoff build/layout $(PACKAGES)
