# ---------------------------------------------------------------------------
# Makefile    nevis-rail benches, sign-off and tests
# ---------------------------------------------------------------------------

CONFIG  := signoff/nevis_rail.toml
SIM     := signoff sim $(CONFIG)
PYTHON  ?= python3

.PHONY: typ test pytest signoff crossings clean

# typical corner, DC sweeps, loop gain, supply rejection, wake-up
typ:
	$(SIM) load --corner tt
	$(SIM) line --corner tt
	$(SIM) loop --corner tt --at iload=100u,2m
	$(SIM) psrr --corner tt --at vdd=1.62
	$(SIM) wakeup --corner tt

# project test command
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# runs outside CI, each process at the other end of the temperature and
# supply ranges from its own corner; results recorded under doc/notes
CROSS_BENCHES := load loop wakeup loadstep vin_ramp en_pulse uvlo
crossings:
	for bench in $(CROSS_BENCHES); do \
	  $(SIM) $$bench --corner ss_cold --at temp=85 --at vdd=1.98 || exit 1; \
	  $(SIM) $$bench --corner ff_hot --at temp=-20 --at vdd=1.62 || exit 1; \
	  $(SIM) $$bench --corner ss_rclow --at temp=85 --at vdd=1.98 || exit 1; \
	  $(SIM) $$bench --corner ff_rchigh --at temp=-20 --at vdd=1.62 || exit 1; \
	done

clean:
	rm -rf build
