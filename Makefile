PYTHON ?= python3
CONFIG := signoff/gayle.toml

.PHONY: all build python-packages lane lane20 review crossed plots test pytest signoff clean \
	dac-mismatch ring-mismatch cal-prbs cal-lane code-change sampler-sensitivity sampler-duty margins \
	margin-edges flow flow-plot adapt-check lane18 offset-codes noise-codes

all: build

-include rtl/rtl.mk

build: python-packages cosim

# Python packages of requirements.txt, installed once for this interpreter. The stamp keeps
# the interpreter's prefix, so another Python installs them again.
PYTHON_STAMP := build/python-packages.stamp
PYTHON_PREFIX := $(shell $(PYTHON) -c 'import sys; print(sys.prefix)' 2>/dev/null)

python-packages:
	@if [ -z "$(PYTHON_PREFIX)" ]; then echo "make: $(PYTHON) does not run"; exit 1; fi
	@if [ ! -f $(PYTHON_STAMP) ] || [ requirements.txt -nt $(PYTHON_STAMP) ] \
		|| [ "$$(cat $(PYTHON_STAMP))" != "$(PYTHON_PREFIX)" ]; then \
		$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt || exit 1; \
		mkdir -p build && echo "$(PYTHON_PREFIX)" > $(PYTHON_STAMP); \
	fi

lane: build
	signoff sim $(CONFIG) lane --corner tt --at wire_scale=1.0

lane20: build
	signoff sim $(CONFIG) lane20 --corner tt --at wire_scale=1.0

# design-review decks too long for CI, at the slow and fast corners
review: python-packages
	for corner in ss ff; do \
		signoff sim $(CONFIG) demux_order --corner $$corner --at wire_scale=1.0 || exit 1; \
		signoff sim $(CONFIG) ring_tuning --corner $$corner --at wire_scale=1.0 || exit 1; \
	done

# crossed corners of supply, temperature and R/C, outside CI
# signoff sets resistor_scale only on a deck that names it, so the deck benches run their
# R/C crossings through benches/crossed_decks.py, which prints figures and judges no row.
# Peaking runs at the slow crossings only, because its row holds at ss. Every run is made,
# and the target fails at the end if any of them exited non-zero.
CROSSED_POINTS = "ss_cold ss temp=0" \
	"ff_hot_low ff temp=100 vdd=0.665" \
	"ss_rc_low ss resistor_scale=0.85 capacitor_scale=0.85" \
	"ff_rc_high ff resistor_scale=1.15 capacitor_scale=1.15"
CROSSED_BENCHES = return_loss cal_leak peaking ring_tuning ring_startup demux_order
CROSSED_OUT = build/crossed

crossed: python-packages
	@failed=""; runs=0; \
	for point in $(CROSSED_POINTS); do \
		set -- $$point; name=$$1; corner=$$2; shift 2; \
		mkdir -p $(CROSSED_OUT)/$$name; \
		for bench in $(CROSSED_BENCHES); do \
			if [ $$bench = peaking ] && [ $$corner != ss ]; then continue; fi; \
			case "$$bench $$*" in \
				demux_order*) tool=signoff ;; \
				*resistor_scale=*) tool=decks ;; \
				*) tool=signoff ;; \
			esac; \
			out=$(CROSSED_OUT)/$$name/$$bench; runs=$$((runs + 1)); \
			echo "== $$name $$bench $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; \
			if [ $$tool = decks ]; then \
				sets=""; for setting; do sets="$$sets --set $$setting"; done; \
				$(PYTHON) benches/crossed_decks.py $$bench --corner $$corner $$sets \
					--workdir $$out > $$out.txt 2>&1; \
			else \
				ats=""; for setting; do ats="$$ats --at $$setting"; done; \
				signoff sim $(CONFIG) $$bench --corner $$corner $$ats -j 1 --out $$out \
					> $$out.txt 2>&1; \
			fi || failed="$$failed $$name/$$bench"; \
			cat $$out.txt; \
		done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossed: $$runs runs, failed:$$failed"; exit 1; fi; \
	echo "crossed: $$runs runs, none failed"

# mismatch runs outside CI, every corner; each keeps its figures, and a miss fails the target
MISMATCH_CORNERS := tt ss ff

dac-mismatch: python-packages
	mkdir -p build/mismatch
	status=0; for corner in $(MISMATCH_CORNERS); do \
		$(PYTHON) benches/dac_mismatch.py --corner $$corner > build/mismatch/dac_$$corner.txt 2>&1 || status=1; \
		cat build/mismatch/dac_$$corner.txt; \
	done; exit $$status

ring-mismatch: python-packages
	mkdir -p build/mismatch
	status=0; for corner in $(MISMATCH_CORNERS); do \
		$(PYTHON) benches/ring_mismatch.py --corner $$corner > build/mismatch/ring_$$corner.txt 2>&1 || status=1; \
		cat build/mismatch/ring_$$corner.txt; \
	done; exit $$status

# offset trim with cal high on one mismatch draw (seed ash): PRBS7 on the pads against quiet
# pads, and the ones fraction at the trimmed codes in the chain's own noise
cal-prbs: python-packages
	mkdir -p build/cal
	status=0; for corner in $(MISMATCH_CORNERS); do \
		$(PYTHON) benches/cal_prbs.py --corner $$corner --workdir build/cal/prbs_$$corner > build/cal/prbs_$$corner.txt 2>&1 || status=1; \
		cat build/cal/prbs_$$corner.txt; \
	done; exit $$status

cal-lane: python-packages
	mkdir -p build/cal
	status=0; for corner in $(MISMATCH_CORNERS); do \
		$(PYTHON) benches/cal_lane.py --corner $$corner --workdir build/cal/lane_$$corner > build/cal/lane_$$corner.txt 2>&1 || status=1; \
		cat build/cal/lane_$$corner.txt; \
	done; exit $$status

code-change: python-packages ; $(PYTHON) benches/code_change.py

sampler-sensitivity: python-packages ; $(PYTHON) benches/sampler_sensitivity.py

# sampling clock duty at the sampler pins of the running slice, the sampler's precharge
# before each evaluation and its threshold after either decision, at tt, ss and ff
sampler-duty: python-packages
	mkdir -p build/sampler_duty
	status=0; for corner in $(MISMATCH_CORNERS); do \
		$(PYTHON) benches/sampler_duty.py --corner $$corner --workdir build/sampler_duty \
			> build/sampler_duty/$$corner.txt 2>&1 || status=1; \
		cat build/sampler_duty/$$corner.txt; \
	done; exit $$status

# margin scan of the tt lane over sampling phase and transmitter swing, outside CI, three
# runs at once; a run with errors is a result, and the target fails only if a run failed.
# The scan's table is kept beside its plot, and the tt eye plot is folded from the saved
# waveform of the run at the preset.
margins: build
	$(PYTHON) benches/margins.py --workdir build/margins --jobs 3; status=$$?; \
	cp build/margins/margins.csv doc/plots/margins_tt.csv || status=1; \
	$(PYTHON) benches/plot_margins.py --table build/margins/margins.csv \
		--workdir build/margins/model --plot doc/plots/bathtub_tt.png || status=1; \
	$(PYTHON) benches/plot_eye.py --run build/margins/shift_0 --log build/margins/shift_0.txt \
		--plot doc/plots/eye_tt.png || status=1; \
	exit $$status

# two more tt lanes at 0.45 UI either side of the preset, after make margins, drawn with
# its nine on the same plot
margin-edges: build
	$(PYTHON) benches/margins.py --workdir build/margins --points edges --jobs 2; status=$$?; \
	cp build/margins/margins_edges.csv doc/plots/margin_edges_tt.csv || status=1; \
	$(PYTHON) benches/plot_margins.py --table build/margins/margins.csv \
		--table build/margins/margins_edges.csv --workdir build/margins/model \
		--plot doc/plots/bathtub_tt.png || status=1; \
	exit $$status

# CTLE adaptation on transistors, outside CI: the tt lane on the 18 dB channel with codes 5
# and 13 held, one after the other, and its vote sums beside the model's. A sign that misses
# is a result, and the target fails only if a run failed.
adapt-check: build
	$(PYTHON) benches/adapt_check.py --workdir build/adapt_check

# the tt lane on the 18 dB channel at the code that training leaves
lane18: build
	$(PYTHON) benches/lane18.py --workdir build/lane18

# chain offset with cal high at CTLE codes 0, 8 and 15 on the offset bench's chain draws
OFFSET_CODES_CORNERS := tt ss ff

offset-codes: python-packages
	mkdir -p build/offset_codes
	status=0; for corner in $(OFFSET_CODES_CORNERS); do \
		$(PYTHON) benches/offset_codes.py --corner $$corner > build/offset_codes/$$corner.txt 2>&1 || status=1; \
		cat build/offset_codes/$$corner.txt; \
	done; exit $$status

# chain noise referred to the pads at CTLE codes 0 to 15, one corner (make noise-codes NOISE_CORNER=ff)
NOISE_CORNER ?= tt

noise-codes: python-packages
	mkdir -p build/noise_codes
	$(PYTHON) benches/noise_codes.py --corner $(NOISE_CORNER) > build/noise_codes/$(NOISE_CORNER).txt 2>&1; \
		status=$$?; cat build/noise_codes/$(NOISE_CORNER).txt; exit $$status

# Logic layout through the kit's ORFS flow. The flow runs only when the routed database is
# missing or older than the RTL and the flow's setup, and the checks always run on it. The
# flow ends last in CI's main batch, so it and its checks take a thread for every core.
# signoff runs every bench with OMP_NUM_THREADS=1, which nproc obeys, so the count ignores it.
FLOW_HOME ?= /opt/orfs/flow
FLOW_THREADS := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/asap7/gayle_logic/base
FLOW_ODB := $(FLOW_RESULTS)/6_final.odb
FLOW_SDC := flow/gayle_logic.sdc
FLOW_MAKE = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$(FLOW_THREADS)
flow_variable = $$($(FLOW_MAKE) -s print-$(1) | sed -n 's/^$(1): //p')
FLOW_ROUTE_LOG := $(FLOW_WORK)/logs/asap7/gayle_logic/base/5_2_route.log
FLOW_CHECK = FLOW_ODB=$(FLOW_ODB) FLOW_ROUTE_LOG=$(FLOW_ROUTE_LOG) FLOW_SDC=$(FLOW_SDC) \
	FLOW_CHECK_DIR=$(FLOW_WORK)/checks \
	openroad -no_init -no_splash -threads $(FLOW_THREADS) -exit flow/checks.tcl

$(FLOW_ODB): $(filter-out rtl/lane_logic.sv,$(RTL_SOURCES)) rtl/rtl.mk flow/config.mk $(FLOW_SDC)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(FLOW_MAKE) > $(FLOW_WORK)/flow.log 2>&1 || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }
	test -f $@

flow: $(FLOW_ODB)
	@mkdir -p $(FLOW_WORK)/checks
	@for check in layout slow fast; do \
		case $$check in \
			slow) libs="$(call flow_variable,SLOW_LIB_FILES)" ;; \
			fast) libs="$(call flow_variable,FAST_LIB_FILES)" ;; \
			*) libs="" ;; \
		esac; \
		log=$(FLOW_WORK)/checks/$$check.log; \
		FLOW_CHECK=$$check FLOW_LIB_FILES="$$libs" FLOW_RCX_RULES="$(call flow_variable,RCX_RULES)" \
			$(FLOW_CHECK) > $$log 2>&1 || { tail -20 $$log; echo "flow: $$check check failed"; exit 1; }; \
		grep -E '^[a-z_0-9]+ = -?[0-9.]+$$' $$log || { echo "flow: no figures in $$log"; exit 1; }; \
	done

# routed logic as a PNG, from the GDS of the last flow run
flow-plot: $(FLOW_ODB)
	QT_QPA_PLATFORM=offscreen klayout -zz -rd gds=$(FLOW_RESULTS)/6_final.gds \
		-rd png=doc/plots/logic_layout.png -r flow/plot_layout.py

# committed plots, each from its generator; the bathtub and the tt eye come from make margins
plots: build
	$(PYTHON) -m channel.plot_loss
	$(PYTHON) benches/plot_training.py

# spread over the cores; each test keeps its own run folder
pytest: build
	$(PYTHON) -m pytest -q -n auto tests

signoff: build
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
