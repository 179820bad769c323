# Illoc: the loop at typical (default), the sizing tables, the tests and the sign-off.
PY := .venv/bin/python
SIGNOFF := signoff

.PHONY: all loop loop-full quick tables test venv lint reset-test cases crossings tuning layout grid lock-plot flow cost
all: loop

venv: .venv/bin/python
.venv/bin/python:
	python3 -m venv .venv
	$(PY) -m pip install -q -r requirements.txt

# The loop bench at tt, its progress shown as it runs and its figures at the end
LOOP_RUN := build/signoff/illoc.sim.loop/spec/loop/tt
loop: venv layout
	@rm -f $(LOOP_RUN)/progress.log
	@$(SIGNOFF) sim signoff/illoc.toml loop --corner tt > build/loop.log 2>&1 & run=$$!; \
	tail -F -s 2 --pid=$$run -n +1 $(LOOP_RUN)/progress.log 2>/dev/null; \
	wait $$run; status=$$?; cat build/loop.log; exit $$status

# The loop in one transistor run at tt, ss and ff, outside CI: build/loop-full/spec/loop
loop-full: venv layout
	$(SIGNOFF) sim sweeps/loop_full.toml loop --corner tt,ss,ff -j 3 --out build/loop-full

tables: venv
	$(PY) tools/gmid.py

.PHONY: trim bands
trim: venv
	$(PY) -m model.trim rtl/illoc_trim_table.svh

# The band search's weights, from the committed parameter sets; again after make cases
bands: venv
	$(PY) -m model.bands rtl/illoc_band_table.svh

# Each corner's parameter set for the logic bench, from the model bench's block fits
cases: venv layout
	$(SIGNOFF) sim signoff/illoc.toml model --corner tt,ss,ff -j 3 --out build/cases
	for corner in tt ss ff; do \
	    cp build/cases/spec/model/$$corner/params.json tests/cases/params_$$corner.json || exit 1; \
	done

# The parameter sets at each temperature end of ss, tt and ff for the drift bench, from the model
# bench's block fits; each set's run field names this target
.PHONY: drift-params
drift-params: venv layout
	$(SIGNOFF) sim sweeps/drift.toml model --corner ss_cold,ss_hot,tt_cold,tt_hot,ff_cold,ff_hot -j 2 \
	    --out build/drift-params
	for corner in ss_cold ss_hot tt_cold tt_hot ff_cold ff_hot; do \
	    $(PY) tools/stamp_params.py build/drift-params/spec/model/$$corner/params.json \
	        "make drift-params (sweeps/drift.toml)" tests/cases/params_$$corner.json || exit 1; \
	done

# Each block's shortest bench at the corner crossings, outside CI; logs in build/crossings
CROSSINGS := ss_cold,ff_hot_low,ss_bcs,ff_wcs
crossings: venv layout
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in bias pump osc div monitor; do \
	    $(SIGNOFF) sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) -j 4 --out build/crossings/$$bench \
	        > build/crossings/$$bench.log 2>&1 || echo "$$bench failed" >> build/crossings/failed.txt; \
	done

# The model bench over thirteen crossings of process, supply and temperature, outside CI:
# build/grid/table.md. The table fails on a run that failed or left a figure out, and exits 3
# when a figure misses its row.
GRID := tt,ss_cold,ss_hot,ff_cold,ff_hot_low,tt_cold_low,tt_hot_low,tt_cold_high,tt_hot_high,ss_cold_high,ss_hot_high,ff_hot,ff_cold_low
grid: venv layout
	-$(SIGNOFF) sim sweeps/grid.toml model --corner $(GRID) -j 2 --out build/grid
	$(PY) tools/grid_table.py build/grid sweeps/grid.toml signoff/illoc.limits.toml > build/grid/table.md; \
	    status=$$?; cat build/grid/table.md; exit $$status

# The logic from reset around the model at tt, N = 12: doc/lock.png
lock-plot: venv
	$(PY) tools/plot_lock.py tests/cases/params_tt.json 12 build/lock-plot doc/lock.png

# A first result at tt: the osc bench and the model bench at once, then the tuning curves and lock
# from reset around the model's fresh parameter set (build/quick/tuning.png, build/quick/lock.png)
quick: export OSC_POINTS := 0.25 0.35 0.45 0.55 0.65 0.75
quick: venv layout
	rm -rf build/quick && mkdir -p build/quick
	@$(SIGNOFF) sim signoff/illoc.toml osc --corner tt --out build/quick/osc > build/quick/osc.log 2>&1 & osc=$$!; \
	$(SIGNOFF) sim signoff/illoc.toml model --corner tt --out build/quick/model > build/quick/model.log 2>&1; \
	model=$$?; wait $$osc; osc=$$?; cat build/quick/osc.log build/quick/model.log; \
	test $$osc -eq 0 -a $$model -eq 0
	$(PY) tools/plot_tuning.py --corners tt none build/quick/osc build/quick/tuning.png \
	    "illoc_vco tuning at tt, osc bench on the extracted ring; make quick"
	$(PY) tools/plot_lock.py build/quick/model/spec/model/tt/params.json 12 build/quick/lock build/quick/lock.png

# The osc bench on the bare schematic and on the extracted ring at each corner; doc/tuning.png
# and build/tuning/table.md. The bare schematic, with no wiring, runs above range_low at ff, so its
# rows are not used; the plot fails when a run left no curves. OSC_POINTS gives the bench the two
# points that only the plot uses (0.35 and 0.65 vdd), on top of its own four.
tuning: export OSC_POINTS := 0.25 0.35 0.45 0.55 0.65 0.75
tuning: venv layout
	rm -rf build/tuning
	-$(SIGNOFF) sim signoff/illoc.toml osc --corner tt,ss,ff -j 2 --schematic --out build/tuning/schematic
	$(SIGNOFF) sim signoff/illoc.toml osc --corner tt,ss,ff -j 2 --out build/tuning/extracted
	$(PY) tools/plot_tuning.py build/tuning/schematic build/tuning/extracted doc/tuning.png \
	    "illoc_vco tuning, osc bench: extracted ring (solid), bare schematic (dashed); make tuning" \
	    > build/tuning/table.md
	cat build/tuning/table.md

# The ring core's GDS and its picture for the design document
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/illoc_ring.py \
	    -rd gds=build/layout/illoc_ring.gds -rd png=doc/layout.png

# The logic through ORFS on ihp-sg13g2, into build/flow (the flow bench runs it too), and
# doc/flow.png from the flow's routing image
FLOW_REPORTS := build/flow/reports/ihp-sg13g2/illoc_ctrl/base
flow: venv
	flow/run.sh
	$(PY) tools/plot_flow.py $(FLOW_REPORTS)/final_routing.webp.png doc/flow.png \
	    "illoc_ctrl routed by ORFS on ihp-sg13g2 (make flow: flow/run.sh, then tools/plot_flow.py)"

# Every configuration in signoff/ at once, with pytest beside them; each log printed whole when
# its run ends
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: venv layout
	@mkdir -p build/ci
	@status=0; runs=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config > build/ci/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	$(PY) -m pytest -q tests || status=1; \
	for run in $$runs; do \
	    wait $${run%%:*} || status=1; \
	    echo "== signoff run signoff/$${run#*:}.toml =="; cat build/ci/$${run#*:}.log; \
	done; \
	exit $$status

# Each bench's wall and CPU time at each corner, and the faults' reruns, from the last sign-off
# runs under build/signoff (each bench prints bench_wall_min and bench_cpu_min)
cost: venv
	$(PY) tools/cost.py build/signoff

# Logic lint, synthesis and reset test
RTL := rtl/illoc_ctrl.sv rtl/illoc_fb_counter.sv rtl/illoc_count_window.sv \
       rtl/illoc_lock_detect.sv rtl/illoc_trim.sv rtl/illoc_window_trip.sv \
       rtl/illoc_frac.sv rtl/illoc_mash.sv
RTL_INCLUDE := -Irtl -Ibuild/rtl
LATCHES := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$sr t:$$_SR_*

# The model's generator writes rtl/illoc_trim_table.svh. Until it has, a stand-in under build/rtl
# serves local builds. The one in rtl/ is always taken first.
TRIM_TABLE_CHECK = @if [ -f rtl/illoc_trim_table.svh ]; then :; \
	elif [ -f build/rtl/illoc_trim_table.svh ]; then \
	    echo "note: rtl/illoc_trim_table.svh is missing, using the stand-in build/rtl/illoc_trim_table.svh"; \
	else echo "error: rtl/illoc_trim_table.svh is missing (the model's generator writes it)"; exit 1; fi
BAND_TABLE_CHECK = @test -f rtl/illoc_band_table.svh || \
	{ echo "error: rtl/illoc_band_table.svh is missing (make bands writes it)"; exit 1; }

lint:
	$(TRIM_TABLE_CHECK)
	$(BAND_TABLE_CHECK)
	verilator --lint-only -Wall $(RTL_INCLUDE) --top-module illoc_ctrl $(RTL)
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -e '.' -l build/rtl/synth.log \
	    -p 'read_slang $(RTL_INCLUDE) --top illoc_ctrl $(RTL); synth -top illoc_ctrl; check -assert; select -assert-none $(LATCHES)'
	@echo "lint: clean, no latches"

reset-test:
	$(TRIM_TABLE_CHECK)
	$(BAND_TABLE_CHECK)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale $(RTL_INCLUDE) -s illoc_reset_tb \
	    -o build/rtl/illoc_reset_tb.vvp tests/rtl/illoc_reset_tb.sv $(RTL)
	vvp -n build/rtl/illoc_reset_tb.vvp
