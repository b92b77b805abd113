CELLS := txdiv ser4 ser2 txdrv pad rxfe slicer ckrx pi pibias ckbuf dff dlat nand3 nor2 ck2drv ckdist piin ck2port
NETLIST := build/netlist
CHANNEL := build/channel/trace3.sp build/channel/trace4.sp
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps netlists channel lane interp signoff test plots eye clean model-params

all: netlists channel ami ibis

deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# NETLISTS
netlists: $(CELLS:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST) --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q ' net[0-9]' $@ || { echo "unconnected pin in $@"; rm -f $@; exit 1; }

channel: $(CHANNEL)

build/channel/trace%.sp: scripts/channel.tcl
	tclsh scripts/channel.tcl $@ $*

# IBIS VIEW
# Writes build/ibis/norvane.ibs from the driver's sweeps. The committed copy
# is ibis/norvane.ibs, and a rebuild must give the same bytes.
.PHONY: ibis
ibis: $(NETLIST)/txdrv.spice $(NETLIST)/pad.spice
	tclsh scripts/ibis.tcl build/ibis/norvane.ibs

# BENCHES
lane: all
	signoff sim signoff/lane.toml lane --corner $(CORNER)

interp: all
	signoff sim signoff/lane.toml interp --corner $(CORNER)

signoff: all
	signoff run signoff/lane.toml

# AMI RECEIVER MODEL
AMI_SOURCE ?= ami
AMI_BUILD ?= build/ami
AMI_CXXFLAGS := -O2 -fPIC -shared -std=c++17 -Wall -Wextra -Werror

.PHONY: ami
ami: $(AMI_BUILD)/norvane_rx.so $(AMI_BUILD)/norvane_rx.ami

$(AMI_BUILD)/norvane_rx.so: $(AMI_SOURCE)/norvane_rx.cpp
	@mkdir -p $(AMI_BUILD)
	g++ $(AMI_CXXFLAGS) -o $@ $<

$(AMI_BUILD)/norvane_rx.ami: $(AMI_SOURCE)/norvane_rx.ami
	@mkdir -p $(AMI_BUILD)
	cp $< $@

# MODEL PARAMETERS
# The build runs in a copy of the characterisation, so the bench's run folder is left as it was.
# MODEL_PARAMS names the set, for example
# make model-params MODEL_PARAMS=slow MODEL_CHARACTERISATION=build/signoff/lane.sim.model/spec/model/ss
MODEL_CHARACTERISATION ?= build/signoff/lane.sim.model/spec/model/tt
MODEL_PARAMS ?= typical
# MODEL_RUN names the run behind a characterisation outside the project.
MODEL_RUN ?=

model-params: channel deps
	rm -rf build/model/$(MODEL_PARAMS)
	mkdir -p build/model/$(MODEL_PARAMS)
	cp $(MODEL_CHARACTERISATION)/characterisation.json $(MODEL_CHARACTERISATION)/clock_delays.csv build/model/$(MODEL_PARAMS)/
	$(PYTHON) -m model.build build/model/$(MODEL_PARAMS) --publish model/params/$(MODEL_PARAMS).json --source $(MODEL_CHARACTERISATION) $(if $(MODEL_RUN),--run "$(MODEL_RUN)")

# The slow set behind a 48 ps first-order channel, for the logic bench's mirror
# case. It fails when the set leaves no neutral band wider than the loop's dither.
.PHONY: rc-params
rc-params:
	$(PYTHON) -m model.rc_params model/params/slow.json model/params/rc48.json --tau-ps 48

# LOGIC
.PHONY: rtl-lint rtl-synth logic reset

RTL := $(sort $(wildcard rtl/*.sv))
RTL_TOP := norvane_top

rtl-lint:
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL)

rtl-synth: build/rtl/synth.log

# Yosys must see TMPDIR=/tmp, because abc hangs on a long one. ABC's note
# that the network it was given is combinational is waived: synth hands it
# the logic between the flops only, so it always says so.
build/rtl/synth.log: $(RTL)
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l $@.part -p "read_slang $(RTL) --top $(RTL_TOP); synth -top $(RTL_TOP); check -assert" \
		>/dev/null || { tail -20 $@.part; exit 1; }
	@! grep -Ei '^warning|warning:' $@.part | grep -v '^ABC: Warning: The network is combinational' \
		|| { echo "yosys warnings in $@.part"; exit 1; }
	@mv $@.part $@

logic: deps
	signoff sim signoff/lane.toml logic

reset:
	signoff sim signoff/lane.toml reset

# FLOW
# The logic through the platform's stock OpenROAD flow, run by the sign-off
# bench script (benches/flow.tcl) in FLOW_DIR: the lane hardened by
# flow/lane/config.mk, then the top with sixteen lanes by flow/config.mk.
# flow-plot draws the routed top from a run folder of it (FLOW_RUN).
FLOW_DIR ?= build/flow
FLOW_RUN ?= $(FLOW_DIR)/orfs
PYTHON_EXE ?= $(PYTHON)

.PHONY: flow flow-plot
flow:
	rm -rf $(FLOW_DIR)
	mkdir -p $(FLOW_DIR)
	SIGNOFF_DIR=$(abspath $(FLOW_DIR)) FLOW_HOME=$(FLOW_HOME) tclsh benches/flow.tcl

flow-plot:
	$(PYTHON_EXE) scripts/plot_layout.py $(FLOW_RUN) doc/flow_routed.png

# TESTS
test: all deps rtl-lint rtl-synth
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q tests

plots: all deps
	$(PYTHON) scripts/plot_channel.py doc/channel.png

clean:
	rm -rf build

# Redraws doc/eye_tt.png from the typical lane run that `make lane` leaves.
eye: deps
	$(PYTHON) scripts/plot_eye.py build/signoff/lane.sim.lane/spec/lane/tt doc/eye_tt.png \
		--title "slicer input at tt, 136 compared bits (schematic)"

# WIRE-LOAD STUDY
# Every corner bench once more with cwire doubled, which also doubles the wire R
# and C of ckdist. The normal column is read from a whole sign-off run of the
# same circuits, named in the table by WIRE_NORMAL_RUN. Benches that fail are
# kept in the table as failed.
WIRE_BENCHES := interp lane model slicer rxdig
WIRE_NORMAL ?= build/signoff/lane
WIRE_NORMAL_RUN ?= signoff run in $(WIRE_NORMAL)
WIRE_COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)

.PHONY: wire-study
wire-study: all deps
	signoff sim signoff/lane.toml $(WIRE_BENCHES) --at cwire=3e-16 --out build/wire-study -j $(shell nproc) \
		|| echo "wire study: signoff sim reported failures, which the table keeps"
	$(PYTHON) scripts/wire_study.py $(WIRE_NORMAL) build/wire-study \
		--normal-run "$(WIRE_NORMAL_RUN)" --doubled-run "make wire-study at commit $(WIRE_COMMIT)" \
		--table doc/datasheet.md --plot doc/wire_study.png

# Redraws doc/slicer_offsets.png from the typical run of the slicer bench that
# `signoff sim signoff/lane.toml slicer --corner tt` leaves. SLICER_RUN names
# another run folder.
SLICER_RUN ?= build/signoff/lane.sim.slicer/spec/slicer/tt

.PHONY: slicer-plot
slicer-plot: deps
	$(PYTHON) scripts/slicer_plot.py $(SLICER_RUN)/slicer_offsets.csv doc/slicer_offsets.png

# DATASHEET
# Tables and plots of doc/datasheet.md from one whole sign-off run. The
# training plot takes the logic bench of the same run unless DATASHEET_LOGIC
# names another run folder.
DATASHEET_RUN ?= build/signoff/lane
DATASHEET_RUN_NAME ?= signoff run in $(DATASHEET_RUN)
DATASHEET_LOGIC ?= $(DATASHEET_RUN)/spec/logic/tt
DATASHEET_LOGIC_NAME ?= $(DATASHEET_RUN_NAME)

.PHONY: datasheet
datasheet: deps
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUN) --run-name "$(DATASHEET_RUN_NAME)"
	$(PYTHON) scripts/plot_eye.py $(DATASHEET_RUN)/spec/lane/ss doc/datasheet_eye_ss.png \
		--title "$$(printf 'slicer input at ss, compared bits (schematic)\n%s' '$(DATASHEET_RUN_NAME)')"
	$(PYTHON) scripts/plot_bathtub.py $(DATASHEET_RUN)/spec/model doc/datasheet_bathtub.png \
		--run-name "$(DATASHEET_RUN_NAME)"
	$(PYTHON) scripts/plot_training.py $(DATASHEET_LOGIC)/sixteen_lanes.json doc/datasheet_training.png \
		--run-name "$(DATASHEET_LOGIC_NAME)"

# SLICER CLOCK SPACING
# The mismatch bench at one corner; the committed worst per corner is in
# model/params/interp_spacing.json. CORNER names another corner.
.PHONY: spacing
spacing: all
	signoff sim signoff/lane.toml spacing --corner $(CORNER)
