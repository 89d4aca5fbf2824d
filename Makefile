# Tobel-Therm: build, benches, tests and sign-off

CONFIG   := signoff/tobel_therm.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
CYCLES   ?= 8
PYTHON   ?= python3
IVERILOG ?= iverilog -g2012
RTL      := rtl/tobel_therm_ctrl.sv

# the benches of a configuration, by name
bench_names = $(shell $(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('$(1)', 'rb'))['bench']))")
BENCHES := $(call bench_names,$(CONFIG))

.PHONY: all build rtl test convert convert_short tolerance_check crossed_corners signoff $(BENCHES)

all: build

build: rtl

rtl: build/logic/tobel_therm_cosim.vvp build/logic/tobel_therm_ctrl_tb.vvp

build/logic/tobel_therm_cosim.vvp: $(RTL) benches/logic/tobel_therm_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

build/logic/tobel_therm_ctrl_tb.vvp: $(RTL) benches/logic/tobel_therm_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

# self-checking bench of the control logic, in Icarus
logic_bench: build/logic/tobel_therm_ctrl_tb.vvp
	vvp -n $<

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner: make dem CORNER=ss_cold
$(filter-out logic_bench,$(BENCHES)): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the main job: one conversion of the whole circuit at typical
convert: build
	signoff sim $(CONFIG) conversion --corner tt

# cost of the conversion while designing: time points and CPU seconds a cycle over a few cycles
convert_short: build
	signoff sim $(CONFIG) conversion --corner $(CORNER) --at cycles=$(CYCLES)

# A looser tolerance counts only where the same deck at the configuration's reltol gives the
# same bits and w1, w2 within microvolts over at least 16 counted cycles at tt.
LOOSE      ?= 2e-4
TOLERANCE  := build/tolerance
SHORT_RUN   = build/signoff/tobel_therm.sim.conversion/spec/conversion/tt_cycles_$(CYCLES).0

tolerance_check: CYCLES = 20
tolerance_check: build
	signoff sim $(CONFIG) conversion --corner tt --at cycles=$(CYCLES)
	rm -rf $(TOLERANCE) && mkdir -p $(TOLERANCE)
	cp -r $(SHORT_RUN) $(TOLERANCE)/tight && cp -r $(SHORT_RUN) $(TOLERANCE)/loose
	sed -i '/^\.option/s/reltol=[0-9.e+-]*/reltol=$(LOOSE)/' $(TOLERANCE)/loose/run.sp
	grep -q '^\.option.*reltol=$(LOOSE)' $(TOLERANCE)/loose/run.sp
	rm -f $(TOLERANCE)/loose/conversion.dat $(TOLERANCE)/loose/run.log $(TOLERANCE)/loose/post.log
	cd $(TOLERANCE)/loose && ngspice -b run.sp > run.log 2>&1
	$(PYTHON) -m tobel.tolerance $(TOLERANCE)/tight $(TOLERANCE)/loose

# the block benches at the corners that the locked ones do not cross, outside CI
CROSSED := benches/crossed_corners.toml

crossed_corners: build
	@mkdir -p build
	@for corner in sf_hv_cold fs_lv_hot ss_hv_hot ff_lv_cold ss_cold_bcs ff_hot_wcs; do \
	  for bench in $(call bench_names,$(CROSSED)); do \
	    signoff sim $(CROSSED) $$bench --corner $$corner; \
	  done; \
	done 2>&1 | tee build/crossed_corners.log

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status
