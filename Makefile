CELLS := txdiv ser4 ser2 txdrv pad rxfe slicer sepd deser4 ckrx pi pibias ckbuf
NETLIST := build/netlist
CHANNEL := build/channel/trace3.sp
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps netlists channel lane interp signoff test plots eye clean

all: netlists channel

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

$(CHANNEL): scripts/channel.tcl
	tclsh scripts/channel.tcl $@

# BENCHES
lane: all
	signoff sim signoff/lane.toml lane --corner $(CORNER)

interp: all
	signoff sim signoff/lane.toml interp --corner $(CORNER)

signoff: all
	signoff run signoff/lane.toml

# TESTS
test: all deps
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q tests

plots: all deps
	$(PYTHON) scripts/plot_channel.py doc/channel.png

clean:
	rm -rf build

# Redraws doc/eye_tt.png from the typical lane run that `make lane` leaves.
eye: deps
	$(PYTHON) scripts/plot_eye.py build/signoff/lane.sim.lane/spec/lane/tt/lane.txt doc/eye_tt.png --start 2.6e-9 \
		--title "slicer input at tt, transistor lane, PRBS7 with PRBS9/11 neighbours"
