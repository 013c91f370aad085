# Receiver lane build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := cells/xschemrc

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))

.PHONY: all setup netlist gds channel test lane flow scan bringup heating noisy crossed check signoff pending clean \
	sweeps ppm_sweep jtol_curve training_trace sweeps_doc

all: netlist

# tools the project installs
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# leaf netlists
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/symbols/npn13G2.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(dir $@)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# drawn interpolator: its GDS from the kit's PCells, the netlist that lvs compares it with, and its picture
PYTHON_EXE ?= python3

gds: build/gds/pi.gds build/lvs/pi.spice

build/gds/pi.gds: layout/pi.py
	$(PYTHON_EXE) layout/pi.py

build/lvs/pi.spice: build/netlist/pi.spice layout/lvs_netlist.py
	$(PYTHON) layout/lvs_netlist.py $< $@

doc/pi_layout.png: build/gds/pi.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# channel model, regenerated from its fit
channel:
	$(PYTHON) -m channel.fit_channel --out spice/channel.spice --plot doc/channel_loss.png

test: setup netlist
	$(PYTHON) -m pytest -q tests

# typical lane run, the main job
# signoff sim prints the bench's output at its end, so a watcher reports the transients' progress meanwhile.
lane: setup netlist gds
	@signoff sim signoff/lane.toml lane --corner tt --out build/lane & bench=$$!; \
	$(PYTHON) -m rxlane.progress build/lane $$bench; \
	wait $$bench

# logic through the stock flow, timed at its slow and fast library corners
flow: setup
	signoff sim signoff/lane.toml logic_flow --corner tt

# sweeps too long for CI, at the typical corner unless CORNER names another
CORNER ?= tt

scan: setup netlist
	signoff sim benches/sweeps.toml phase_scan --corner $(CORNER)

bringup: setup netlist
	signoff sim benches/sweeps.toml bringup --corner tt

heating: setup netlist
	signoff sim benches/sweeps.toml heating --corner tt

# The model's sweeps record their results in model/sweep_results, one file a sweep and corner, and
# sweeps_doc writes doc/sweeps.md and its plots from those files. make -j2 runs two corners at once.
SWEEP_CORNERS ?= slow slow_cold tt fast

sweeps: ppm_sweep jtol_curve training_trace
	$(MAKE) sweeps_doc

ppm_sweep: $(addprefix build/sweeps/ppm_sweep.,$(SWEEP_CORNERS))

jtol_curve: $(addprefix build/sweeps/jtol.,$(SWEEP_CORNERS))

training_trace: setup
	$(PYTHON) -m model.sweeps trace --corner tt --out build/sweeps/trace/tt

build/sweeps/ppm_sweep.%: setup FORCE
	$(PYTHON) -m model.sweeps ppm_sweep --corner $* --out build/sweeps/ppm_sweep/$*

build/sweeps/jtol.%: setup FORCE
	$(PYTHON) -m model.sweeps jtol --corner $* --out build/sweeps/jtol/$*

sweeps_doc:
	$(PYTHON) -m model.sweeps_doc

FORCE:

# the lane under rail noise at both slow corners, as the sign-off runs it
noisy: setup netlist gds
	signoff sim signoff/lane.toml lane_noisy --corner slow --out build/noisy/slow
	signoff sim signoff/lane.toml lane_noisy --corner slow_cold --out build/noisy/slow_cold

# sampler offset after trim, ten mismatch samples at each slow corner, as the sign-off runs it
offset: setup netlist
	signoff sim signoff/lane.toml offset --corner slow --samples 10 --out build/offset/slow
	signoff sim signoff/lane.toml offset --corner slow_cold --samples 10 --out build/offset/slow_cold

# block benches at the crossings of the supply and temperature ranges
CROSSINGS := ff_hot_low ss_cold_high ss_bcs ff_wcs tt_hot_low
CROSSED_BENCHES := levels dividers demux15 rotator frontend sampler bias model

# A bench that fails at one crossing is reported and the sweep goes on to the rest.
crossed: setup netlist
	@failed=""; for corner in $(CROSSINGS); do for bench in $(CROSSED_BENCHES); do \
	  signoff sim benches/crossed.toml $$bench --corner $$corner --out build/crossed/$$bench.$$corner \
	    || failed="$$failed $$bench.$$corner"; \
	done; done; \
	if [ -n "$$failed" ]; then echo "failed at the crossings:$$failed"; exit 1; fi

# The interpolator's sign-off runs beside the lane's, and its report follows the lane's.
signoff: setup netlist gds
	@signoff run signoff/pi.toml > build/pi.signoff.log 2>&1 & interpolator=$$!; \
	signoff run signoff/lane.toml; lane=$$?; \
	wait $$interpolator; drawn=$$?; \
	cat build/pi.signoff.log; \
	test $$lane -eq 0 -a $$drawn -eq 0

# everything CI runs, ending with the open items
check: test signoff pending

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# the link model's channel as a Touchstone file
include model/channel.mk
