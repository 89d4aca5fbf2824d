# Tobel-Therm: build, benches, tests and sign-off

CONFIG   := signoff/tobel_therm.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
CYCLES   ?= 8
PYTHON   ?= python3
IVERILOG ?= iverilog -g2012
RTL      := rtl/tobel_therm_ctrl.sv
SIM_RUNS := build/signoff/tobel_therm.sim.conversion/spec/conversion

# the benches of a configuration, by name
bench_names = $(shell $(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('$(1)', 'rb'))['bench']))")
BENCHES := $(call bench_names,$(CONFIG))

.PHONY: all build rtl layout layout_png extract test convert convert_short tolerance_check crossed_corners \
        logic_flow datasheet_plots signoff $(BENCHES)

all: build

build: rtl layout

rtl: build/logic/tobel_therm_cosim.vvp build/logic/tobel_therm_ctrl_tb.vvp

build/logic/tobel_therm_cosim.vvp: $(RTL) benches/logic/tobel_therm_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

build/logic/tobel_therm_ctrl_tb.vvp: $(RTL) benches/logic/tobel_therm_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

# The drawn front end: GDS from the klayout.db script (about a second, so always redrawn), and
# its extracted netlist from signoff's extraction, which every bench that includes it simulates.
GDS := build/gds/front_end.gds

layout:
	$(PYTHON) layout/front_end.py $(GDS)

extract: layout
	signoff extract signoff/front_end.toml

# The committed picture of the layout (doc/plots), made from the GDS.
layout_png: layout
	$(PYTHON) layout/plot_layout.py $(GDS) doc/plots/front_end_layout.png 1200

# self-checking bench of the control logic, in Icarus
logic_bench: build/logic/tobel_therm_ctrl_tb.vvp
	vvp -n $<

# the control logic through the kit's stock OpenROAD flow, timed at slow and fast
logic_flow:
	$(PYTHON) flow/run.py

test:
	$(PYTHON) -m pytest -q tests

# The datasheet's curves (doc/plots), from the model and dem runs of `make signoff`.
datasheet_plots:
	$(PYTHON) -m tobel.datasheet_plots build/signoff/tobel_therm/spec/model build/signoff/front_end/spec/dem doc/plots

# one bench at one corner: make dem CORNER=ss_cold
$(filter-out logic_bench logic_flow,$(BENCHES)): build
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(SIM_FLAGS)

# its device probes need the schematic's names
front_end_sweep: SIM_FLAGS = --schematic

# the main job: one conversion of the whole circuit at typical
convert: build
	signoff sim $(CONFIG) conversion --corner tt

# Cost of the conversion while designing, in time points and CPU seconds a cycle over a few
# cycles. A short run gives no 128-cycle figures, so signoff reports those rows unmeasured and
# exits non-zero, and the run counts when its post printed the cost.
convert_short: build
	signoff sim $(CONFIG) conversion --corner $(CORNER) --at cycles=$(CYCLES) || grep -q '^cpu_s_per_cycle' $(SIM_RUNS)/$(CORNER)_*/command.log

# A looser tolerance counts only where the same deck at reltol 1e-4 gives the same bits and
# w1, w2 within microvolts over at least 16 counted cycles at tt.
LOOSE      ?= 2e-4
TOLERANCE  := build/tolerance

tolerance_check: CYCLES = 20
tolerance_check: build
	rm -rf $(TOLERANCE) && mkdir -p $(TOLERANCE)
	for reltol in 1e-4 $(LOOSE); do \
	  signoff sim $(CONFIG) conversion --corner tt --at cycles=$(CYCLES) --at reltol_tran=$$reltol; \
	  run=$$(ls -d $(SIM_RUNS)/tt_*); \
	  grep -q '^cpu_s_per_cycle' $$run/command.log && cp -r $$run $(TOLERANCE)/$$reltol || exit 1; \
	done
	$(PYTHON) -m tobel.tolerance $(TOLERANCE)/1e-4 $(TOLERANCE)/$(LOOSE)

# The block benches at the corners that the locked ones do not cross, outside CI. Each bench
# runs its corners in turn in a worker of its own, so no two runs share a run folder, and the
# target fails when any run fails or misses a row.
CROSSED         := benches/crossed_corners.toml
CROSSED_CORNERS := sf_hv_cold fs_lv_hot ss_hv_hot ff_lv_cold ss_cold_bcs ff_hot_wcs
CROSSED_LOGS    := build/crossed_corners
JOBS            ?= 4

crossed_corners: build
	@rm -rf $(CROSSED_LOGS) && mkdir -p $(CROSSED_LOGS)
	@echo $(call bench_names,$(CROSSED)) | tr ' ' '\n' | xargs -P $(JOBS) -I{} sh -c \
	  'for corner in $(CROSSED_CORNERS); do \
	     if signoff sim $(CROSSED) {} --corner $$corner > $(CROSSED_LOGS)/{}.$$corner.log 2>&1; \
	     then echo "pass {} $$corner"; else echo "FAIL {} $$corner ($(CROSSED_LOGS)/{}.$$corner.log)"; fi; \
	   done' | sort | tee $(CROSSED_LOGS)/summary.log
	@! grep -q '^FAIL' $(CROSSED_LOGS)/summary.log

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status
