# Tobel-Therm: build, benches, tests and sign-off

CONFIG   := signoff/tobel_therm.toml
CORNER   ?= tt
PYTHON   ?= python3
IVERILOG ?= iverilog -g2012
RTL      := rtl/tobel_therm_ctrl.sv

BENCHES := conversion dem bias_loop bias_startup ota_loops bias_op comparator_tran \
           front_end_sweep level_shifter_tran steering_tran ota_ac phase_gen_tran integrator_tran

.PHONY: all build rtl test logic_bench convert signoff $(BENCHES)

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
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the main job: one conversion of the whole circuit at typical
convert: build
	signoff sim $(CONFIG) conversion --corner tt

signoff: build
	signoff run $(CONFIG)
