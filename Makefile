# emeref build and verification

CELLS := sampler ladder slice bias clockgen steer
NETLISTS := $(CELLS:%=build/netlists/%.spice)
SUBCIRCUITS := build/netlists/ladder_subckt.spice build/netlists/bias_subckt.spice
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym xschem/mos/*.sym)
VENV := build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
STAIRCASE_RUNS := build/signoff/staircase

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem
export TMPDIR ?= /tmp
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists test staircase signoff layout plots clean

all: netlists

venv: $(PYTHON)

$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy scipy matplotlib pytest

netlists: $(NETLISTS) $(SUBCIRCUITS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlists/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o $(CURDIR)/$(@D) $< > $(@D)/$*.log 2>&1
	@test -s $@ || (echo "$@: xschem wrote no netlist"; exit 1)
	@! grep -n "IS MISSING" $@ || (echo "$@: missing symbol"; exit 1)

# the slice's sign-off simulates the ladder and the bias cell as plain subcircuits
build/netlists/%_subckt.spice: build/netlists/%.spice
	@sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# slice layout; the GDS gets the EXTBlock layer that Magic leaves out
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout: build/layout/slice.gds

build/layout/slice.gds: layout/slice.tcl layout/extblock.py
	@mkdir -p $(@D)
	@echo "layout slice"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl > $(@D)/magic.log 2>&1 || (tail -20 $(@D)/magic.log; exit 1)
	@grep -q "^wrote " $(@D)/magic.log || (tail -20 $(@D)/magic.log; exit 1)
	@grep "^slice:\|^placed\|^32 slices" $(@D)/magic.log
	@$(KLAYOUT_PYTHON) layout/extblock.py $@

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# Report each segment as it ends, print the centre table even when a segment fails, then return the failure
staircase: netlists layout $(PYTHON)
	@rm -rf $(STAIRCASE_RUNS) $(STAIRCASE_RUNS).done && mkdir -p $(dir $(STAIRCASE_RUNS))
	$(PYTHON) -m emeref.centres --watch $(STAIRCASE_RUNS).done $(STAIRCASE_RUNS)/spec/staircase tt & watcher=$$!; \
	signoff sim signoff/emeref.toml staircase --corner tt --at segment=0,1,2,3,4,5,6,7 --samples 0 -j $(JOBS) --out $(STAIRCASE_RUNS) > $(STAIRCASE_RUNS).log 2>&1; \
	status=$$?; \
	touch $(STAIRCASE_RUNS).done; \
	wait $$watcher; \
	cat $(STAIRCASE_RUNS).log; \
	$(PYTHON) -m emeref.centres $(STAIRCASE_RUNS)/spec/staircase tt || exit 1; \
	exit $$status

CONFIGS := signoff/slice.toml signoff/emeref.toml

# Run the configurations side by side, because the slice's checks are short and mostly serial
signoff: netlists layout $(PYTHON)
	@mkdir -p build/logs
	@rm -f build/logs/signoff_*.status
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/logs/signoff_$$name.log"; \
	  ( signoff run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.status ) & \
	done; \
	count=0; \
	while [ $$(ls build/logs/signoff_*.status 2>/dev/null | wc -l) -lt $(words $(CONFIGS)) ]; do \
	  sleep 20; \
	  count=$$((count + 1)); \
	  if [ $$((count % 15)) = 0 ]; then \
	    for log in build/logs/signoff_*.log; do echo "$$(date +%H:%M) $$log: $$(tail -n 1 $$log | cut -c 1-150)"; done; \
	  fi; \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/logs/signoff_$$name.log; \
	  test "$$(cat build/logs/signoff_$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

# Datasheet plots from a sign-off run
SIGNOFF_RUN ?= build/signoff/emeref
PLOT_DIR ?= doc
STAIRCASE_CORNER ?= tt
WORST_CORNER ?= ff_hot

# The segment glob leaves out the mismatch samples (tt_segment_N_sample_M)
plots: layout $(PYTHON)
	@mkdir -p $(PLOT_DIR)
	$(PYTHON) tools/plot_staircase.py $(PLOT_DIR)/staircase_$(STAIRCASE_CORNER).png $(SIGNOFF_RUN)/spec/staircase/$(STAIRCASE_CORNER)_segment_[0-7]/staircase.txt
	$(PYTHON) tools/plot_linearity.py $(SIGNOFF_RUN)/spec/model/$(WORST_CORNER)/model_parameters.json $(PLOT_DIR)/linearity_$(WORST_CORNER).png
	$(PYTHON) tools/plot_offset.py $(SIGNOFF_RUN) $(PLOT_DIR)/offset_$(WORST_CORNER).png --corner $(WORST_CORNER)
	$(KLAYOUT_PYTHON) tools/plot_layout.py --gds build/layout/slice.gds --out $(PLOT_DIR)/slice_layout.png --height 500

clean:
	rm -rf build
