CONFIG := signoff/coab.toml
CORNER := tt
VDD := 3.3
TEMP := 27
SEED := 1
SAMPLES := 30
JOBS := 2
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSINGS := bench/crossings.toml
CROSSING :=
CROSSING_BENCHES := main idle startup loop trim sinks linereg dip
startup_at := --at ramp=1u
dip_at := --at depth=0.4 --at rise=1m

# benches of make datasheet and their settings
DATASHEET := bench/datasheet.toml
DATASHEET_RUNS := \
  "tempco --corner tt,ss,ff --samples 0" \
  "trim --corner tt,ss,ff --at temp=27" \
  "startup --corner tt --at vdd=3.3 --at ramp=1u,1m" \
  "supply --corner tt --at temp=0,27,70" \
  "sinks --corner tt,ss,ff --at vdd=2.0" \
  "psrr --corner tt,ss,ff" \
  "noise --corner tt"

# signoff sim prints each run of a bench as "BENCH WHERE: name=value, ...", a long list ending
# in "and N more", or as
# "BENCH WHERE: message" when the deck failed, its post failed or it printed no figure;
# $(call printed,BENCH,LOG) holds when the log has runs of BENCH and each of them printed figures
figure_list := [A-Za-z_][A-Za-z0-9_]*=[^ ,]+(, [A-Za-z_][A-Za-z0-9_]*=[^ ,]+)*( and [0-9]+ more)?
printed = grep -Eq "^$(1) [^:]*: " $(2) && ! grep -E "^$(1) [^:]*: " $(2) | grep -Evq "^$(1) [^:]*: $(figure_list)$$"

# table of the crossing logs, one figure a row and one crossing a column
crossing_table := \
  FNR == 1 { \
    count = split(FILENAME, part, "/"); corner = part[count - 1]; bench = part[count]; sub(/\.log$$/, "", bench) \
  } \
  index($$0, bench " ") == 1 && index($$0, ": ") { \
    body = substr($$0, index($$0, ": ") + 2); \
    if (body !~ /^[A-Za-z_][A-Za-z0-9_]*=/) { \
      failed[bench, corner] = 1; if (!(bench in broken)) { broken[bench] = 1; benches[++dead] = bench }; next \
    } \
    count = split(body, pairs, ", "); \
    for (i = 1; i <= count; i++) { \
      name = bench "." substr(pairs[i], 1, index(pairs[i], "=") - 1); figured[bench] = 1; \
      if (!(name in known)) { known[name] = 1; names[++rows] = name } \
      value[name, corner] = substr(pairs[i], index(pairs[i], "=") + 1) \
    } \
  } \
  END { \
    columns = split(order, corners, " "); \
    printf "%-34s", "figure"; for (c = 1; c <= columns; c++) printf " %15s", corners[c]; printf "\n"; \
    for (r = 1; r <= rows; r++) { \
      printf "%-34s", names[r]; bench = names[r]; sub(/\..*/, "", bench); \
      for (c = 1; c <= columns; c++) { \
        cell = "-"; \
        if ((names[r], corners[c]) in value) cell = value[names[r], corners[c]]; \
        else if ((bench, corners[c]) in failed) cell = "failed"; \
        printf " %15s", cell \
      } \
      printf "\n" \
    } \
    for (b = 1; b <= dead; b++) { \
      if (benches[b] in figured) continue; \
      printf "%-34s", benches[b]; \
      for (c = 1; c <= columns; c++) printf " %15s", ((benches[b], corners[c]) in failed) ? "failed" : "-"; \
      printf "\n" \
    } \
  }

.PHONY: sim pex-sim model layout extract mc contribution unit signoff test crossings datasheet

# signoff sim judges every row of the bench at the corner it is given, rows that hold
# at tt alone too, so its exit status is not used; make sim fails only when the bench
# did not run or printed no figures
sim:
	@mkdir -p build
	@signoff sim $(CONFIG) main --schematic --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) | tee build/sim.log; \
	  if $(call printed,main,build/sim.log); then exit 0; fi; \
	  echo "make sim: the main bench did not run or printed no figures (build/sim.log)"; exit 1

# the same with coab_core extracted from its layout
pex-sim: extract
	@signoff sim $(CONFIG) main --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) | tee build/pex-sim.log; \
	  if $(call printed,main,build/pex-sim.log); then exit 0; fi; \
	  echo "make pex-sim: the main bench did not run or printed no figures (build/pex-sim.log)"; exit 1

# the real-number model against the transistors at one corner, core extracted; the model's
# parameters for that corner are left in build/model/CORNER/spec/model/CORNER/model/parameters.svh
model: extract
	@mkdir -p build/model
	@signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER) | tee build/model/$(CORNER).log; \
	  if ! { $(call printed,model,build/model/$(CORNER).log); }; then \
	    echo "make model: the model bench did not run or printed no figures (build/model/$(CORNER).log)"; exit 1; \
	  fi; \
	  echo "model against transistors at $(CORNER):"; \
	  grep -E '^(vref_error_mv|vref_model_|vref_circuit_)' build/model/$(CORNER)/spec/model/$(CORNER)/command.log

# the kit's pcell library writes its modules under fixed names in the temporary folder, so
# builds that run side by side each get a folder of their own
layout:
	@mkdir -p build/gds build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/coab_core.py build/gds/coab_core.gds
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/picture.py build/gds/coab_core.gds doc/coab_core_layout.png

# magic's netlist of the drawn core, then the netlist that the benches simulate
extract: layout
	signoff extract layout/magic.toml coab_core
	tclsh scripts/extracted.tcl build/extracted/coab_core.spice build/pex/coab_core.spice

mc: extract
	signoff sim $(CONFIG) mismatch --corner tt --samples $(SAMPLES) --seed $(SEED) -j $(JOBS) \
	  --out build/mc/seed$(SEED)_$(SAMPLES)

# the mismatch bench, and the offset bench for the amplifier's groups, with mismatch on in
# every device and then in one device group at a time, on the schematics at tt; the table
# is left in build/contribution/table.txt; not part of make test
contribution:
	tclsh scripts/contribution.tcl -samples $(SAMPLES) -seed $(SEED) -jobs $(JOBS) -out build/contribution

unit:
	tclsh tests/all.tcl

signoff: extract
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

test: unit
	@mkdir -p build
	$(MAKE) signoff

# each bench once at each crossing of bench/crossings.toml (or at CROSSING alone), at the
# crossing's supply and temperature, then a table of the figures; not part of make test
crossings: extract
	@mkdir -p build/crossings
	@status=0; logs=""; \
	corners=$$(awk -F'"' '/^\[\[corner\]\]/ {block = 1} block && /^name *=/ {print $$2; block = 0}' $(CROSSINGS)); \
	for corner in $${CROSSING:-$$corners}; do \
	  supply=$$(awk -v corner=$$corner -F'= *' '/^name *=/ {here = ($$2 == "\"" corner "\"")} here && /^vdd *=/ {print $$2}' $(CROSSINGS)); \
	  temperature=$$(awk -v corner=$$corner -F'= *' '/^name *=/ {here = ($$2 == "\"" corner "\"")} here && /^temp *=/ {print $$2}' $(CROSSINGS)); \
	  if [ -z "$$supply" ] || [ -z "$$temperature" ]; then echo "no crossing $$corner in $(CROSSINGS)"; exit 1; fi; \
	  mkdir -p build/crossings/$$corner; \
	  for bench in $(CROSSING_BENCHES); do \
	    case $$bench in startup) extra="$(startup_at)";; dip) extra="$(dip_at)";; *) extra="";; esac; \
	    log=build/crossings/$$corner/$$bench.log; logs="$$logs $$log"; \
	    echo "$$bench at $$corner, $$supply V, $$temperature C"; \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --at vdd=$$supply --at temp=$$temperature $$extra \
	      -j 2 --out build/crossings/$$corner/$$bench > $$log 2>&1; \
	    if ! { $(call printed,$$bench,$$log); }; then echo "  did not run or printed no figures, see $$log"; status=1; fi; \
	  done; \
	done; \
	awk -v order="$${CROSSING:-$$corners}" '$(crossing_table)' $$logs; \
	exit $$status

# the typical performance curves on the extracted core: runs under build/datasheet/runs,
# curves in build/datasheet, plots in doc/plots; not part of make test
# signoff sim judges the rows of each bench at the corners given here, so its exit status
# is not used, and a bench fails when one of its runs failed or printed no figures; gnuplot
# only warns about a data file that it cannot read and exits 0, so any message of it fails
datasheet: extract
	@command -v gnuplot >/dev/null || { echo "make datasheet: gnuplot is missing (Debian package gnuplot-nox)"; exit 1; }
	@rm -rf build/datasheet
	@mkdir -p build/datasheet
	@status=0; \
	for run in $(DATASHEET_RUNS); do \
	  bench=$${run%% *}; log=build/datasheet/$$bench.log; \
	  echo "$$bench: signoff sim $(DATASHEET) $$run"; \
	  signoff sim $(DATASHEET) $$run -j 2 --out build/datasheet/runs/$$bench > $$log 2>&1; \
	  if ! { $(call printed,$$bench,$$log); }; then echo "  did not run or printed no figures, see $$log"; status=1; fi; \
	done; \
	exit $$status
	tclsh scripts/curves.tcl build/datasheet/runs build/datasheet
	@gnuplot -e "data = 'build/datasheet'; out = 'doc/plots'" doc/plots/curves.gp 2> build/datasheet/gnuplot.log; \
	  status=$$?; cat build/datasheet/gnuplot.log; \
	  if [ $$status -ne 0 ] || [ -s build/datasheet/gnuplot.log ]; then echo "make datasheet: gnuplot did not draw every plot"; exit 1; fi
	@ls -l doc/plots/*.png
