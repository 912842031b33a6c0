# DIPSHA build and runs

CELLS := dipsha_sampler dipsha_amp dipsha_cmfb dipsha_bias dipsha_clkgen
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/dipsha.toml
CORE_CONFIG := signoff/dipsha_core.toml
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CTL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTL_DIR ?= build/ctl
FIN ?= 29.0625MHz
FIN_HZ = $(shell echo '$(FIN)' | sed -e 's/GHz$$/e9/' -e 's/MHz$$/e6/' -e 's/kHz$$/e3/' -e 's/Hz$$//')
CORNERS := tt ss_cold ss_hot ff_cold
BENCHES := sine settle loop startup
STAMP = $(shell date -u +%Y-%m-%dT%H:%MZ)

.PHONY: all netlist layout picture typ corners mc pex step step-table settlepoint crossings model test pytest signoff clean settlewave record-signoff datasheet sndr ctl-synth

all: netlist

netlist: $(NETLISTS) build/stress_sine.sp build/bench/dipsha_bias.spice build/dipsha_ctl.spice

# control logic at transistor level, the kit's cells mapped by pin name
build/dipsha_ctl.spice: build/ctl/dipsha_ctl.v dipsha/ctlnet.py
	python3 -m dipsha.ctlnet $< $@

# synthesise the control logic to the kit's cells with the typical Liberty; CTL_DIR=folder puts
# the gate netlist elsewhere (the ctl bench uses its own folder)
ctl-synth: $(CTL_DIR)/dipsha_ctl.v

CTL_YOSYS = read_liberty -lib $(CTL_LIBERTY); read_verilog -sv rtl/dipsha_ctl.sv; \
  synth -flatten -top dipsha_ctl; dfflibmap -dont_use *lpflow* -liberty $(CTL_LIBERTY); \
  abc -dont_use *lpflow* -liberty $(CTL_LIBERTY); opt_clean -purge; stat -liberty $(CTL_LIBERTY); \
  check -assert; write_verilog -noattr $(CTL_DIR)/dipsha_ctl.v.tmp

$(CTL_DIR)/dipsha_ctl.v: rtl/dipsha_ctl.sv
	@mkdir -p $(CTL_DIR)
	yosys -q -l $(CTL_DIR)/yosys.log -p '$(CTL_YOSYS)'
	@mv $@.tmp $@

# bias generator as a plain subcircuit for the core's own bench
build/bench/dipsha_bias.spice: build/dipsha_bias.spice
	@mkdir -p build/bench
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@

# sampler device-voltage monitor for the sine bench
build/stress_sine.sp: build/dipsha_sampler.spice spice/dipsha.sp spice/dipsha_sha.sp dipsha/stress.py
	python3 -m dipsha.stress $@

# netlist each leaf cell with the kit's xschemrc
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build --netlist_filename $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -q '^\*\*\.subckt' $@ || grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: top subckt is not $*"; exit 1; }

# the clock generator is drawn from sub-cells of its own
build/dipsha_clkgen.spice: $(wildcard xschem/dipsha_clkgen_*.sch xschem/dipsha_clkgen_*.sym)

# draw the core cells in Magic and print their areas
layout: build/layout/magic.log build/layout/extract.log
	@grep '^layout:' $<

build/layout/magic.log: layout/dipsha_core.tcl
	@rm -rf build/layout
	@mkdir -p build/layout
	@echo "layout: drawing dipsha_amp and dipsha_cmfb"
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.tmp 2>&1
	@test -s build/layout/dipsha_amp.gds && test -s build/layout/dipsha_cmfb.gds || \
	  { echo "layout: Magic wrote no GDS, see build/layout/magic.tmp"; exit 1; }
	@mv build/layout/magic.tmp $@

# merged extraction of the drawn cells for the whole-circuit benches
build/layout/extract.log: layout/extract.tcl layout/fingers.py build/layout/magic.log
	@echo "layout: extracting dipsha_amp and dipsha_cmfb with merged fingers"
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/extract.tmp 2>&1
	@grep '^extract:' build/layout/extract.tmp
	@for cell in dipsha_amp dipsha_cmfb; do \
	  python3 layout/fingers.py build/layout/$${cell}_flat.spice build/layout/$$cell.merged.spice $$cell || exit 1; \
	done
	@mv build/layout/extract.tmp $@

# picture of the drawn core for the documentation
picture: layout
	$(PYTHON_EXE) layout/snapshot.py doc/dipsha_core.png

# settle bench on the extracted core at every corner, two runs at a time, failures recorded too
pex: netlist layout
	@mkdir -p runs build/pex
	@echo "# make pex $(STAMP), commit $$(git rev-parse --short HEAD), extracted dipsha_amp and dipsha_cmfb, other blocks schematic" > runs/pex.txt
	@for corner in $(CORNERS); do echo $$corner; done | \
	  xargs -P 2 -I CORNER bash -c 'echo "pex: settle at CORNER"; \
	    /usr/bin/time -f "cpu_s=%U" -o build/pex/CORNER.time \
	      signoff sim $(CONFIG) settle --corner CORNER --samples 0 -j 1 --out build/pex/CORNER > build/pex/CORNER.log 2>&1 || true'
	@for corner in $(CORNERS); do \
	  line=$$(grep -E "^settle $$corner: " build/pex/$$corner.log || echo "settle $$corner: no figures, see build/pex/$$corner.log"); \
	  echo "$$line $$(grep -o 'cpu_s=.*' build/pex/$$corner.time 2>/dev/null)" >> runs/pex.txt; \
	done
	@cat runs/pex.txt

# whole SHA at typical on the 64-sample sine
typ: netlist layout
	@mkdir -p runs
	@echo "typ: sine at tt, input $(FIN) ($(FIN_HZ) Hz)"
	signoff sim $(CONFIG) sine --corner tt --at fin=$(FIN_HZ) | tee runs/typ.log
	@{ echo "# make typ $(STAMP), schematic, tt, fin=$(FIN_HZ)"; grep -E '^sine tt' runs/typ.log; } > runs/typ.txt
	@grep -q 'sndr_db=' runs/typ.txt || { echo "typ: no SNDR figure"; exit 1; }

# every bench at every corner, failures recorded too
corners: netlist layout
	@mkdir -p runs
	@echo "# make corners $(STAMP), schematic" > runs/corners.txt
	@for bench in $(BENCHES); do for corner in $(CORNERS); do \
	  echo "corners: $$bench at $$corner"; \
	  signoff sim $(CONFIG) $$bench --corner $$corner > runs/corners.$$bench.$$corner.log 2>&1; \
	  grep -E "^$$bench $$corner|not measured|gave no value" runs/corners.$$bench.$$corner.log >> runs/corners.txt \
	    || echo "$$bench $$corner: no figure, see runs/corners.$$bench.$$corner.log" >> runs/corners.txt; \
	done; done
	@cat runs/corners.txt

# fixed-seed mismatch set at 1.62 V, slow, -40 C, with the trimmed record run where the trim applies
mc: netlist layout
	@mkdir -p runs
	DIPSHA_TRIMMED_RECORD=1 signoff sim $(CONFIG) match --corner ss_cold --samples 30 | tee runs/mc.log
	python3 -m dipsha.mcrecord build/signoff/dipsha.sim.match/spec/match runs/mc.csv
	@echo "# make mc $(STAMP), commit $$(git rev-parse --short HEAD), extracted dipsha_amp and dipsha_cmfb, other blocks schematic, 30 mismatch samples at ss_cold with the trimmed records" > runs/mc.txt
	@cat runs/mc.txt

# every bench at 20 ps and 50 ps maximum step, at tt and ss_cold, with each run's CPU time;
# STEP_RUNS=match.ss_cold reruns one bench and tables it with the earlier runs
STEP_RUNS ?= $(ALL_STEP_RUNS)
ALL_STEP_RUNS := $(foreach bench,sine settle loop startup,$(foreach corner,tt ss_cold,$(bench).$(corner))) match.ss_cold
step: netlist layout
	@mkdir -p build/step
	@for run in $(STEP_RUNS); do for tmax in 20p 50p; do echo "$$run $$tmax"; done; done | \
	  xargs -P $$(nproc) -L 1 bash -c 'run=$$0 tmax=$$1; bench=$${run%%.*} corner=$${run#*.}; \
	    echo "step: $$bench at $$corner, $$tmax"; \
	    /usr/bin/time -f "cpu_s=%U" -o build/step/$$run.$$tmax.time \
	      signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --at tmax=$$tmax -j 1 \
	      --out build/step/$$run.$$tmax > build/step/$$run.$$tmax.log 2>&1 || true'
	@$(MAKE) --no-print-directory step-table

# table of the step runs, failures too
step-table:
	@mkdir -p runs
	@{ echo "# make step, table of $(STAMP): figures at 20 ps and 50 ps maximum step, CPU seconds, end of each run and the cells it simulated from their schematic (the others extracted)"; \
	  for run in $(ALL_STEP_RUNS); do for tmax in 20p 50p; do \
	    line=$$(grep -E "^$${run%%.*} $${run#*.}( tmax=$$tmax)?: " build/step/$$run.$$tmax.log || echo "$${run%%.*} $${run#*.}: no figures, see build/step/$$run.$$tmax.log"); \
	    cells=$$(sed -n 's/^Not a sign-off. Schematic of \([^;]*\);.*/\1/p' build/step/$$run.$$tmax.log | tr -d ' '); \
	    echo "$$tmax $$line $$(grep -o 'cpu_s=.*' build/step/$$run.$$tmax.time 2>/dev/null) run_at=$$(date -u -r build/step/$$run.$$tmax.log +%Y-%m-%dT%H:%MZ) schematic=$${cells:-unknown}" | \
	      sed -E 's/ (h[a-z0-9]+|ugf|phugf)=[^,]*,//g'; \
	  done; done; } > runs/step.txt
	@cat runs/step.txt

# where a DC record of the benches' own timing settles within 0.05 LSB, at every corner
settlepoint: netlist layout
	@mkdir -p build/settlepoint runs
	@for corner in $(CORNERS); do echo $$corner; done | \
	  xargs -P $$(nproc) -I{} sh -c 'echo "settlepoint: DC record at {}"; \
	    signoff sim $(CONFIG) startup --corner {} --samples 0 --at rampon=0 --at nwarm=2 --at count=48 \
	      -j 1 --out build/settlepoint/{} > build/settlepoint/{}.log 2>&1 || true'
	@{ echo "# make settlepoint $(STAMP), extracted dipsha_amp and dipsha_cmfb, other blocks schematic: first sample after release from which a DC record stays within 0.05 LSB"; \
	  for corner in $(CORNERS); do \
	    folder=$$(dirname $$(find build/settlepoint/$$corner -name held.txt | head -1) 2>/dev/null); \
	    echo "$$corner $$(python3 -m dipsha.post settlepoint $$folder 2>&1 | tr '\n' ' ')"; \
	  done; } > runs/settlepoint.txt
	@cat runs/settlepoint.txt

# each bench once at the crossings of the ranges, and the sine with a 1.5 Vpp input at ff_cold
CROSSINGS_CONFIG := bench/crossings/dipsha_crossings.toml
CROSSINGS := ss_cold_hv ff_hot_lv ff_cold_rc_high ss_hot_rc_low
CROSSING_BENCHES := sine settle loop startup match
crossings: netlist layout
	@mkdir -p build/crossings runs
	@{ for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done; \
	  echo "sine ff_cold ain=0.75"; echo "settle ff_cold asq=0.75"; } | \
	  xargs -P $$(nproc) -L 1 sh -c 'bench=$$0 corner=$$1 at=$${2:-}; run=$$bench.$$corner$${at:+.overdrive}; \
	    echo "crossings: $$bench at $$corner $$at"; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 $${at:+--at $$at} -j 1 \
	      --out build/crossings/$$run > build/crossings/$$run.log 2>&1 || true'
	@{ echo "# make crossings $(STAMP), extracted dipsha_amp and dipsha_cmfb, other blocks schematic: every bench once at each crossing, failures too"; \
	  for log in build/crossings/*.log; do \
	    echo "## $$(basename $$log .log)"; \
	    grep -E "^[a-z]+ [a-z_]+( [a-z]+=[^:]*)?: |^row |not measured|gave no value|rror" $$log || echo "no figures, see $$log"; \
	  done; } > runs/crossings.txt
	@cat runs/crossings.txt

# real-number model under Verilator and Icarus, which must agree byte for byte on the typical set
MODEL_SOURCES := rtl/dipsha_model.sv rtl/dipsha_model_run.sv
MODEL_CASE := tests/cases/model/typ.par
MODEL_COUNT = $(shell awk '$$1 == "count" {print $$2}' $(MODEL_CASE))
model: build/model/verilator/dipsha_model_run build/model/icarus/dipsha_model_run.vvp
	@rm -f build/model/typ.verilator.txt build/model/typ.icarus.txt
	@echo "model: $(MODEL_CASE) under Verilator"
	@build/model/verilator/dipsha_model_run +dipsha_params=$(MODEL_CASE) +dipsha_out=build/model/typ.verilator.txt \
	  > build/model/typ.verilator.log 2>&1 || { cat build/model/typ.verilator.log; exit 1; }
	@echo "model: $(MODEL_CASE) under Icarus"
	@vvp -n build/model/icarus/dipsha_model_run.vvp +dipsha_params=$(MODEL_CASE) +dipsha_out=build/model/typ.icarus.txt \
	  > build/model/typ.icarus.log 2>&1 || { cat build/model/typ.icarus.log; exit 1; }
	@test "$$(wc -l < build/model/typ.icarus.txt)" = "$(MODEL_COUNT)" || \
	  { echo "model: expected $(MODEL_COUNT) samples in build/model/typ.icarus.txt"; exit 1; }
	@cmp build/model/typ.verilator.txt build/model/typ.icarus.txt || \
	  { echo "model: Verilator and Icarus differ on $(MODEL_CASE)"; exit 1; }
	@echo "model: $(MODEL_COUNT) samples, identical under Verilator and Icarus"

# keep every real operation rounded on its own, as Icarus does, so the two agree to the bit
build/model/verilator/dipsha_model_run: $(MODEL_SOURCES)
	@echo "model: building with Verilator"
	@rm -rf build/model/verilator
	@mkdir -p build/model/verilator
	@verilator --binary -j 2 -O3 --no-sched-zero-delay -CFLAGS -ffp-contract=off --top-module dipsha_model_run \
	  -Mdir build/model/verilator/obj -o dipsha_model_run $(MODEL_SOURCES) > build/model/verilator/build.log 2>&1 || \
	  { cat build/model/verilator/build.log; exit 1; }
	@cp build/model/verilator/obj/dipsha_model_run $@

build/model/icarus/dipsha_model_run.vvp: $(MODEL_SOURCES)
	@echo "model: building with Icarus"
	@mkdir -p build/model/icarus
	iverilog -g2012 -s dipsha_model_run -o $@ $(MODEL_SOURCES)

# one hold of the settle bench at tt and its paused reference, drawn for the datasheet
settlewave: netlist layout
	@rm -rf build/settlewave
	@echo "settlewave: settle bench at tt"
	signoff sim $(CONFIG) settle --corner tt --samples 0 -j 1 --out build/settlewave
	@folder=$$(dirname "$$(find build/settlewave -name out_slow.txt | head -1)"); \
	  test -f "$$folder/out_fast.txt" || { echo "settlewave: the run left no output records"; exit 1; }; \
	  python3 -m dipsha.plots settle $$folder doc/settle_wave.png

# copy a sign-off's table and figures into runs/signoff, with the commit and how it was run
SIGNOFF_OUT ?= build/signoff/dipsha
RUN ?=
record-signoff:
	@test -n "$(RUN)" || { echo 'record-signoff: say how the sign-off was run, as in RUN="fresh-clone .ci/run, 3459 s"'; exit 1; }
	@for file in table.md values.csv; do \
	  test -s $(SIGNOFF_OUT)/spec/$$file || { echo "record-signoff: $(SIGNOFF_OUT)/spec/$$file is missing"; exit 1; }; \
	done
	@mkdir -p runs/signoff
	cp $(SIGNOFF_OUT)/spec/table.md $(SIGNOFF_OUT)/spec/values.csv runs/signoff/
	@{ echo "commit: $$(git rev-parse --short HEAD)"; echo "date: $(STAMP)"; echo "run: $(RUN)"; } > runs/signoff/run.txt
	@cat runs/signoff/run.txt

# the datasheet from the recorded runs
datasheet:
	python3 -m dipsha.datasheet

# long model spectra at every corner, from the model bench's block simulations alone
sndr: netlist layout model
	@mkdir -p runs
	@rm -rf build/sndr
	@echo "sndr: model parameters and long records at every corner"
	DIPSHA_MODEL_SPECTRA=1 signoff sim $(CONFIG) model --corner $(shell echo $(CORNERS) | tr ' ' ',') --samples 0 -j 4 \
	  --out build/sndr > build/sndr.log 2>&1 || true
	python3 -m dipsha.sndr build/sndr/spec/model runs/sndr.csv doc/model_spectrum_ss_hot.png \
	  "make sndr $(STAMP), commit $$(git rev-parse --short HEAD)"
	@cat runs/sndr.csv

pytest:
	python3 -m pytest -q tests

# what CI runs
test: model pytest netlist signoff

# both configurations, the core first; each runs even when the other fails
signoff: netlist layout model
	@status=0; for config in $(CORE_CONFIG) $(CONFIG); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
