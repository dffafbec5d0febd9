PYTHON ?= python3
comma := ,
space := $(empty) $(empty)
CONFIG := signoff/overquadclock.toml
LOOP_RUN := build/signoff/overquadclock.sim.loop/spec/loop/tt

RTL := rtl/overquadclock_registers.sv rtl/overquadclock_window.sv rtl/overquadclock_sequencer.sv \
	rtl/overquadclock_lock_detector.sv rtl/overquadclock_ctrl.sv

.PHONY: setup layout layout-picture loop test unit signoff pending pump-check vwin-check ripple-check release-run rtl logic crossings tail-noise cold-start-search long-loop settle-check drift clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# closed loop at tt, and plots of its runs
loop: setup
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m plots.lock $(LOOP_RUN) doc/lock_transient.png \
		--label "loop bench at tt, settling run (signoff sim loop --corner tt)"
	$(PYTHON) -m plots.phase_error $(LOOP_RUN) doc/phase_error.png \
		--label "loop bench at tt, both runs (signoff sim loop --corner tt)"

test: setup unit signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# Every bench and corner starts at once, and the decks of all of them share one core slot a core
# (benches/cores.py), so the machine is never oversubscribed; with one bench a core, signoff would
# hold two loop corners back until other benches end.
JOBS ?= 24

# div2q's own configuration (its layout checks and the divide_range row) runs beside the whole IP's
signoff: layout
	mkdir -p build
	signoff run signoff/div2q.toml -j 3 > build/signoff_div2q.log 2>&1 & drawn=$$!; \
		signoff run $(CONFIG) -j $(JOBS); whole=$$?; \
		wait $$drawn; block=$$?; cat build/signoff_div2q.log; test $$whole -eq 0 && test $$block -eq 0

pending:
	@echo "pending (signoff/pending):"
	@cat signoff/pending

# controller: Icarus with every warning, and Yosys synthesis through read_slang
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/overquadclock_ctrl.vvp $(RTL) 2> build/rtl/iverilog.log; \
		status=$$?; cat build/rtl/iverilog.log; test $$status -eq 0 && ! test -s build/rtl/iverilog.log
	yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL); synth -top overquadclock_ctrl; check -assert; stat"

# self-checking bench of the controller with the loop model, and the reset test
logic: setup
	signoff sim $(CONFIG) logic --corner tt

# the vco bench's range and overlap at the corner crossings, two runs at a time, outside CI
crossings: setup
	signoff sim crossings/overquadclock.toml vco --corner slow_cold,fast_hot,slow_bcs,fast_wcs -j 2 --out build/crossings

# the ripple counter alone against mark pulses at every phase of ck90, outside CI, and the
# count offsets the model reads, at the sign-off corners and both temperature crossings
RIPPLE_CORNERS := tt slow fast slow_cold fast_hot
RIPPLE_JOBS ?= 3

ripple-check: setup
	signoff sim checks/ripple.toml ripple_check --corner $(subst $(space),$(comma),$(RIPPLE_CORNERS)) \
		-j $(RIPPLE_JOBS) --out build/ripple_check; \
	status=$$?; \
	$(PYTHON) -m benches.ripple_check model/count_offsets.json \
		$(addprefix build/ripple_check/spec/ripple_check/,$(RIPPLE_CORNERS)) && exit $$status

# a standby release of detector, pump and filter on transistors, and the pump's start, outside CI
release-run: setup
	signoff sim checks/release.toml release_run --corner tt,slow,fast --out build/release_run

# the vctrl window comparator's trip points, hysteresis, leakage and kickback, outside CI
vwin-check: setup
	for corner in tt slow fast; do signoff sim $(CONFIG) vwin --corner $$corner --out build/vwin_check || exit 1; done

pump-check:
	bash benches/pump_check.sh build/pump_check
	for corner in tt slow fast; do signoff sim $(CONFIG) pump --corner $$corner || exit 1; done

# cold start from band 31 through the whole search on transistors at tt, about an hour of CPU, outside CI.
# The band pins follow the search over the model bench's tables at tt, which are made first if missing.
MODEL_TABLES := build/signoff/overquadclock.sim.model/spec/model/tt/parameters.json

cold-start-search: setup
	test -f $(MODEL_TABLES) || signoff sim $(CONFIG) model --corner tt
	signoff sim checks/cold_search.toml cold_search --corner tt --out build/cold_search

# the core's frequency drift from the loop bench's start state, vctrl held at the lock voltage, outside CI
settle-check: setup
	signoff sim checks/settle.toml settle_check --corner tt,slow,fast --out build/settle_check

# frequency noise and jitter from the tail path, amplitude loop closed, at tt and slow, through the
# loop of the model bench's parameters at each corner, which are made first if missing. Each corner's
# model run has its own folder, because signoff empties a run's folder before it starts.
TAIL_CORNERS := tt slow
TAIL_MODEL := build/tail_model

tail-noise: setup
	for corner in $(TAIL_CORNERS); do \
		test -f $(TAIL_MODEL)/$$corner/spec/model/$$corner/parameters.json || \
			signoff sim $(CONFIG) model --corner $$corner --out $(TAIL_MODEL)/$$corner || exit 1; \
	done
	$(PYTHON) -m benches.tail_noise --corner $(TAIL_CORNERS) \
		--parameters "$(TAIL_MODEL)/{corner}/spec/model/{corner}/parameters.json"

# the whole PLL on transistors for 100 reference cycles after a 100 ps step at each corner and a
# 250 ps step at tt, against the model, outside CI. Four transistor runs of about 100 CPU minutes
# each share the cores (tt's two side by side), after each corner's lock state; then the plot.
LONG_LOOP_RUN := build/long_loop/spec/long_loop

long-loop: setup
	signoff sim checks/long_loop.toml long_loop --corner tt,slow,fast -j 3 --out build/long_loop; \
	status=$$?; \
	$(PYTHON) -m plots.long_loop $(addprefix $(LONG_LOOP_RUN)/,tt slow fast) --output doc/long_loop.png \
		--label "long_loop at tt, slow and fast, schematic (make long-loop, commit $$(git rev-parse --short HEAD))" \
		&& exit $$status

# band tables at both temperature ends of each process, then lock against drift in the model, outside CI
DRIFT_CORNERS := tt_cold tt_hot slow_cold slow_hot fast_cold fast_hot
DRIFT_JOBS ?= 1

drift: setup
	signoff sim checks/drift.toml drift --corner $(subst $(space),$(comma),$(DRIFT_CORNERS)) -j $(DRIFT_JOBS) \
		--out build/drift
	$(PYTHON) -m model.drift checks/drift.toml doc/drift.rst $(addprefix build/drift/spec/drift/,$(DRIFT_CORNERS))

# div2q drawn by layout/div2q.tcl from the kit's generators in batch Magic; Magic leaves the rppd's
# EXTBlock out, which extblock.py adds, and the picture is drawn from the finished GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/div2q.tcl > magic.log 2>&1; \
		status=$$?; grep -i "error" magic.log; test $$status -eq 0 && ! grep -qi "error" magic.log && test -f div2q.gds
	$(PYTHON_EXE) layout/extblock.py build/layout/div2q.gds

layout-picture: layout
	$(PYTHON_EXE) -m plots.layout build/layout/div2q.gds doc/div2q_layout.png

clean:
	rm -rf build
