# ==============================================================================
# Makefile  Benches at the typical, slow and fast corners
# ==============================================================================
CONFIG   := signoff/pamsac.toml
BENCHES  := adc cal trim resolve sequence noise track edges settle model logic flow
BLOCKS   := cap_dac:array dac_driver:driver sample_switch:switch cal_switch:calswitch range_switch:rangeswitch
CROSSING := sim/crossings.toml

.PHONY: typical slow fast crossings

typical:
	cd .. && for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done
	cd .. && for block in $(BLOCKS); do signoff sim signoff/$${block%%:*}.toml $${block#*:} --corner tt || exit 1; done

slow:
	cd .. && for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner ss || exit 1; done
	cd .. && for block in $(BLOCKS); do signoff sim signoff/$${block%%:*}.toml $${block#*:} --corner ss || exit 1; done

fast:
	cd .. && for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner ff || exit 1; done
	cd .. && for block in $(BLOCKS); do signoff sim signoff/$${block%%:*}.toml $${block#*:} --corner ff || exit 1; done

# skewed process at 1.62 V, 85 C, and the full scale at the ENOB condition
crossings:
	cd .. && signoff sim $(CROSSING) track --corner sf,fs --out build/crossings/track
	cd .. && signoff sim $(CONFIG) adc --corner ss --at temp=85 --out build/crossings/adc_ss_hot
