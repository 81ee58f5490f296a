# ==============================================================================
# Makefile  Benches at the typical, slow and fast corners
# ==============================================================================
CONFIG  := signoff/pamsac.toml
BENCHES := adc cal trim resolve sequence noise track settle logic flow

.PHONY: typical slow fast

typical:
	cd .. && for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

slow:
	cd .. && for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner ss || exit 1; done

fast:
	cd .. && for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner ff || exit 1; done
