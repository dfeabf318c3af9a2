CONFIG := signoff/coab.toml
CORNER := tt
VDD := 3.3
TEMP := 27
SEED := 1
SAMPLES := 30
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim mc unit signoff test

sim:
	signoff sim $(CONFIG) main --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

mc:
	signoff sim $(CONFIG) mismatch --corner tt --samples $(SAMPLES) --seed $(SEED)

unit:
	tclsh tests/all.tcl

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

test: unit
	@mkdir -p build
	$(MAKE) signoff
