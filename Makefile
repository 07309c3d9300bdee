# ---------------------------------------------------------------------------
# Makefile    nevis-rail benches, sign-off and tests
# ---------------------------------------------------------------------------

CONFIG  := signoff/nevis_rail.toml
CORE    := signoff/ea_core.toml
SIM     := signoff sim $(CONFIG)
PYTHON  ?= python3
KPYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: typ test pytest layout picture curves signoff crossings abnormal yield clean

# typical corner, DC sweeps, loop gain, supply rejection, wake-up
typ:
	$(SIM) load --corner tt
	$(SIM) line --corner tt
	$(SIM) loop --corner tt --at iload=100u,2m
	$(SIM) psrr --corner tt --at vdd=1.62
	$(SIM) wakeup --corner tt

# project test command
test: pytest layout signoff

# drawn core, build/ea_core.gds
layout: build/ea_core.gds

build/ea_core.gds: layout/ea_core.tcl
	@mkdir -p build
	@rm -f $@
	$(MAGIC) layout/ea_core.tcl > build/magic.log 2>&1 || { cat build/magic.log; exit 1; }
	@test -s $@ || { cat build/magic.log; echo "layout: $@ was not written"; exit 1; }

# picture of the drawn core for the README
picture: build/ea_core.gds
	$(KPYTHON) scripts/plot_layout.py build/ea_core.gds doc/img/ea_core_layout.png

# datasheet curves under doc/img, from bench runs under build/curves
curves: build/ea_core.gds
	$(PYTHON) scripts/plot_curves.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CORE)
	signoff run $(CONFIG)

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
# corner, then 30 fixed-seed mismatch samples at tt for the spreads
YIELD_DIR     := build/yield
YIELD_CORNERS := tt ss_cold ff_hot ss_rclow ff_rchigh
yield: layout
	rm -rf $(YIELD_DIR)
	for corner in $(YIELD_CORNERS); do \
	  $(SIM) model --corner $$corner -j 1 --out $(YIELD_DIR)/$$corner || exit 1; \
	done
	$(SIM) model --corner tt --samples 30 -j 2 --out $(YIELD_DIR)/mismatch
	$(PYTHON) -m model.montecarlo --corners $(YIELD_DIR) --mismatch $(YIELD_DIR)/mismatch \
	  --summary $(YIELD_DIR)/summary.json --command "make yield"

clean:
	rm -rf build
