# ---------------------------------------------------------------------------
# Makefile    nevis-rail benches, sign-off and tests
# ---------------------------------------------------------------------------

CONFIG  := signoff/nevis_rail.toml
CORE    := signoff/ea_core.toml
VARIANT := signoff/nevis_rail_20ma.toml
SIM     := signoff sim $(CONFIG)
SIM20   := signoff sim $(VARIANT)
PYTHON  ?= python3
KPYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: typ typ-20ma test pytest layout picture curves signoff crossings loop-crossings abnormal yield trim clean

# typical corner, DC sweeps, loop gain, supply rejection, wake-up
typ:
	$(SIM) load --corner tt
	$(SIM) line --corner tt
	$(SIM) loop --corner tt --at iload=100u,2m
	$(SIM) psrr --corner tt --at vdd=1.62
	$(SIM) wakeup --corner tt

# the 20 mA variant at tt, with the loop at five loads
typ-20ma: trim
	$(SIM20) load --corner tt -j 2
	$(SIM20) loop --corner tt --at iload=100u,1m,2m,5m,20m -j 2
	$(SIM20) psrr --corner tt
	$(SIM20) wakeup --corner tt
	$(SIM20) quiescent --corner tt
	$(SIM20) trim_span --corner tt

# project test command
test: pytest layout signoff

# drawn core, build/ea_core.gds
layout: build/ea_core.gds

build/ea_core.gds: layout/ea_core.tcl
	@mkdir -p build
	@rm -f $@
	$(MAGIC) layout/ea_core.tcl > build/magic.log 2>&1 || { cat build/magic.log; exit 1; }
	@test -s $@ || { cat build/magic.log; echo "layout: $@ was not written"; exit 1; }

# trim logic, synthesised by the stock flow and typed out as kit cells
TRIM_SYNTH := build/trim/orfs/results/sky130hd/trim_ctrl/base/1_2_yosys.v
trim: build/trim/trim_ctrl.spice

$(TRIM_SYNTH): rtl/trim_ctrl.sv flow/trim_ctrl/config.mk flow/trim_ctrl/constraint.sdc scripts/trim_flow.sh
	rm -rf build/trim/orfs
	@mkdir -p build/trim
	scripts/trim_flow.sh synth > build/trim/synth.log 2>&1 || { tail -40 build/trim/synth.log; exit 1; }

build/trim/trim_ctrl.spice: $(TRIM_SYNTH) scripts/trim_netlist.py
	$(PYTHON) scripts/trim_netlist.py $(TRIM_SYNTH) $@

# picture of the drawn core for the README
picture: build/ea_core.gds
	$(KPYTHON) scripts/plot_layout.py build/ea_core.gds doc/img/ea_core_layout.png

# datasheet curves under doc/img, from bench runs under build/curves
curves: build/ea_core.gds
	$(PYTHON) scripts/plot_curves.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout trim
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CORE)
	signoff run $(CONFIG)
	signoff run $(VARIANT)

# runs outside CI, each process at the other end of the temperature and
# supply ranges from its own corner; results recorded under doc/notes
CROSS_BENCHES := load loop wakeup loadstep vin_ramp en_pulse uvlo
# every run goes ahead, so a missed row does not hide the rows after it
crossings:
	status=0; \
	for bench in $(CROSS_BENCHES); do \
	  $(SIM) $$bench --corner ss_cold --at temp=85 --at vdd=1.98 || status=1; \
	  $(SIM) $$bench --corner ff_hot --at temp=-20 --at vdd=1.62 || status=1; \
	  $(SIM) $$bench --corner ss_rclow --at temp=85 --at vdd=1.98 || status=1; \
	  $(SIM) $$bench --corner ff_rchigh --at temp=-20 --at vdd=1.62 || status=1; \
	done; \
	exit $$status

# loop at every crossing of tt, ss and ff with low, typical and high
# passives, both ends of supply and temperature, 0.1 and 2 mA, outside CI
LOOP_DIR     := build/loop-crossings
LOOP_CORNERS := tt_rclow,tt,tt_rchigh,ss_rclow,ss_rctyp,ss_cold,ff_hot,ff_rctyp,ff_rchigh
loop-crossings: layout
	rm -rf $(LOOP_DIR)
	mkdir -p $(LOOP_DIR)
	cat $(CONFIG) bench/crossing_corners.toml > $(LOOP_DIR)/nevis_rail_crossings.toml
	signoff sim $(LOOP_DIR)/nevis_rail_crossings.toml loop --corner $(LOOP_CORNERS) \
	  --at temp=-20,85 --at vdd=1.62,1.98 --at iload=100u,2m --samples 0 -j 4 --out $(LOOP_DIR)/run

# abnormal surroundings, outside CI: IBIAS open, VREF at 0 V, EN at half of
# VIN, VOUT shorted for 20 us, VIN at 1.45 V from below and from above
ABNORMAL_CASES := 1,2,3,4,5,6
abnormal:
	status=0; \
	for corner in tt ss_cold ff_hot; do \
	  $(SIM) abnormal --corner $$corner --at case=$(ABNORMAL_CASES) || status=1; \
	done; \
	exit $$status

# untrimmed output yield from the model, outside CI: the model bench at each
# corner, then 30 fixed-seed mismatch samples at tt for the joint spread of
# offset and ratio; the load bench samples of make sigma, where present, are
# counted for the yield bound
YIELD_DIR     := build/yield
YIELD_CORNERS := tt ss_cold ff_hot ss_rclow ff_rchigh
yield: layout
	rm -rf $(YIELD_DIR)
	for corner in $(YIELD_CORNERS); do \
	  $(SIM) model --corner $$corner --samples 0 -j 1 --out $(YIELD_DIR)/$$corner || exit 1; \
	done
	$(SIM) model --corner tt --samples 30 -j 2 --out $(YIELD_DIR)/mismatch
	$(PYTHON) -m model.montecarlo --corners $(YIELD_DIR) --mismatch $(YIELD_DIR)/mismatch \
	  $(foreach run,$(wildcard $(SIGMA_DIR)/seed*),--load $(run)) \
	  --summary $(YIELD_DIR)/summary.json --command "make yield"

# output sigma at tt over 100 load bench samples of each seed, outside CI
.PHONY: sigma
SIGMA_DIR   := build/sigma
SIGMA_SEEDS := 7 11
sigma: layout
	rm -rf $(SIGMA_DIR)
	for seed in $(SIGMA_SEEDS); do \
	  $(SIM) load --corner tt --samples 100 --seed $$seed -j 3 --out $(SIGMA_DIR)/seed$$seed || exit 1; \
	done
	$(PYTHON) -m model.statistics $(addprefix $(SIGMA_DIR)/seed,$(SIGMA_SEEDS))

# load bench on the core extracted with wire resistance, outside CI: a copy
# of the configuration with parasitics "rc", tt and ff_hot side by side, then
# the capacitance-only extraction at the same points
.PHONY: wire-resistance
WIRE_DIR := build/wire
wire-resistance: layout
	rm -rf $(WIRE_DIR)
	mkdir -p $(WIRE_DIR)
	sed 's/^parasitics = "c"$$/parasitics = "rc"/' $(CONFIG) > $(WIRE_DIR)/nevis_rail_rc.toml
	grep -q '^parasitics = "rc"$$' $(WIRE_DIR)/nevis_rail_rc.toml
	status=0; \
	signoff sim $(WIRE_DIR)/nevis_rail_rc.toml load --corner tt --at vdd=1.8 --samples 0 -j 1 \
	  --out $(WIRE_DIR)/tt > $(WIRE_DIR)/tt.log 2>&1 & tt=$$!; \
	signoff sim $(WIRE_DIR)/nevis_rail_rc.toml load --corner ff_hot --at vdd=1.98 --samples 0 -j 1 \
	  --out $(WIRE_DIR)/ff_hot > $(WIRE_DIR)/ff_hot.log 2>&1 & ff=$$!; \
	wait $$tt || status=1; \
	wait $$ff || status=1; \
	$(SIM) load --corner tt --at vdd=1.8 --samples 0 -j 1 --out $(WIRE_DIR)/tt_c > $(WIRE_DIR)/tt_c.log 2>&1 || status=1; \
	$(SIM) load --corner ff_hot --at vdd=1.98 --samples 0 -j 1 --out $(WIRE_DIR)/ff_hot_c > $(WIRE_DIR)/ff_hot_c.log 2>&1 || status=1; \
	grep -h '^load' $(WIRE_DIR)/tt.log $(WIRE_DIR)/ff_hot.log $(WIRE_DIR)/tt_c.log $(WIRE_DIR)/ff_hot_c.log; \
	exit $$status

clean:
	rm -rf build
