# ============================================================================
# Makefile    Set-up, tests and lane runs of crest-delay
# ============================================================================
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/crest_delay.toml
CORNER  ?= tt
LAYOUT  := build/layout/delay_line.gds
LINE    := build/layout/delay_line.spice
MAGIC   := build/extracted/delay_line.spice
LINE_SP := spice/delay_line.sp spice/delay_cell.sp spice/line_common.sp
NODE_GDS := build/layout/summing_node.gds
NODE     := build/layout/summing_node.spice
NODE_MAG := build/extracted/summing_node.spice
NODE_SP  := spice/summing_node.sp spice/tap_gm.sp spice/summer.sp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test lane eye model training bathtub bench channel sizing crossed signoff clean

all: test

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.installed

# ----------------------------------------------------------------------------
# Tests and benches
# ----------------------------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q tests

# The configuration simulates the drawn delay line and summing node, so each
# bench needs them
lane: venv layout
	signoff sim $(CONFIG) lane --corner $(CORNER)

eye: lane
	cp build/signoff/crest_delay.sim.lane/spec/lane/$(CORNER)/eye.png doc/eye_$(CORNER).png

model: venv layout
	signoff sim $(CONFIG) model --corner $(CORNER)

training: model
	cp build/signoff/crest_delay.sim.model/spec/model/$(CORNER)/training.png doc/training_$(CORNER).png

bathtub: model
	cp build/signoff/crest_delay.sim.model/spec/model/$(CORNER)/bathtub.png doc/bathtub_$(CORNER).png

# make bench BENCH=delay CORNER=ss
bench: venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

channel: venv
	$(PYTHON) model/channel.py

sizing: venv
	$(PYTHON) model/sizing.py --corner $(CORNER)

# Outside CI: block benches and the lane at crossed corners into
# doc/crossed_corners.rst, JOBS benches at once (make crossed JOBS=4)
crossed: venv layout
	$(PYTHON) model/crossed.py $(if $(JOBS),--jobs $(JOBS))

signoff: venv layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done

# ----------------------------------------------------------------------------
# Layout of the delay line and the summing node
# ----------------------------------------------------------------------------
.PHONY: layout layout-png

layout: $(LAYOUT) $(LINE) $(NODE_GDS) $(NODE)

$(LAYOUT): layout/delay_line.py $(VENV)/.installed
	$(PYTHON) layout/delay_line.py $@

# The benches simulate $(LINE), Magic's extraction of the GDS with parallel
# fingers merged by m. Empty line_netlist for Magic's own netlist: with the
# cell's extracted key set, signoff extract gives back the project's.
$(LINE): $(LAYOUT) $(LINE_SP) layout/merge_fingers.py
	rm -f $@
	signoff extract signoff/delay_line.toml delay_line -D line_netlist=
	$(PYTHON) layout/merge_fingers.py $(MAGIC) $@

$(NODE_GDS): layout/summing_node.py $(VENV)/.installed
	$(PYTHON) layout/summing_node.py $@

# The same for the summing node, with node_netlist
$(NODE): $(NODE_GDS) $(NODE_SP) layout/merge_fingers.py
	rm -f $@
	signoff extract signoff/summing_node.toml summing_node -D node_netlist=
	$(PYTHON) layout/merge_fingers.py $(NODE_MAG) $@

layout-png: layout
	klayout -b -r layout/plot.py -rd gds=$(LAYOUT) \
	    -rd png=doc/layout.png -rd width=600
	klayout -b -r layout/plot.py -rd gds=$(NODE_GDS) \
	    -rd png=doc/summing_node.png -rd width=600

clean:
	rm -rf build
