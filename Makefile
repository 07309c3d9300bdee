# ---------------------------------------------------------------------------
# Makefile    nevis-rail benches, sign-off and tests
# ---------------------------------------------------------------------------

CONFIG  := signoff/nevis_rail.toml
CORE    := signoff/ea_core.toml
SIM     := signoff sim $(CONFIG)
PYTHON  ?= python3
KPYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: typ test pytest layout picture signoff crossings clean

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

clean:
	rm -rf build
