# Ennix receive front end

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/ennix.toml
CELLS := trsw_core trsw_bias band_cap lnta lnta_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout extract osdi typical test check crossings power_up unsafe tank_tolerance datasheet model_records linearity_records clean

all: typical

netlists: $(NETLISTS)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := trsw_core lnta band_cap

layout: $(DRAWN:%=build/layout/%.gds)

.PRECIOUS: build/layout/%.gds build/layout/%_merged.spice

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

# Merged extractions that the receive-path benches simulate
extract: $(DRAWN:%=build/layout/%_merged.spice)

build/layout/%_merged.spice: build/layout/%.gds layout/extract.tcl
	cd build/layout && rm -f $*_flat.ext $*_merged.spice && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl > extract_$*.log 2>&1 || { tail -20 extract_$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "extraction of $* is incomplete"; exit 1; }

# Behavioural model of the receive path
osdi: build/ennix_rxpath.osdi

build/ennix_rxpath.osdi: model/ennix_rxpath.va
	@mkdir -p build
	openvaf $< -o $@

# Each run gets its own undo store, because xschem runs started together can
# cut a netlist short otherwise.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -qi '^\.subckt $* ' $@ && grep -qi '^\.ends' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

# Typical-corner receive path
typical: netlists extract osdi
	signoff sim $(CONFIG) sp --corner tt
	signoff sim $(CONFIG) rx_ac --corner tt --at band=0,1
	signoff sim $(CONFIG) rx_noise --corner tt --at band=0,1

test:
	tclsh tests/all.tcl

check: netlists layout extract osdi test extract_match
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; code=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$code -eq 0 ] || status=1 ;; \
	    *) status=1 ;; \
	  esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Crossings of the specified ranges and the power-up orders, outside CI
crossings: netlists extract
	@mkdir -p build
	@status=0; \
	signoff sim crossings/ennix_crossings.toml sp rx_ac rx_noise tx_tone frontend tx_start \
	  -j 2 --out build/crossings > build/crossings.log 2>&1 || status=$$?; \
	cat build/crossings.log; \
	if grep -q "missed\|not measured\|exited with" build/crossings.log; then status=1; fi; \
	exit $$status

power_up: netlists extract
	@mkdir -p build
	@status=0; \
	signoff sim crossings/ennix_power_up.toml power_up --corner ff_cold,ss_hot \
	  --at order=0,1 --at rxen_drive=0,1 -j 2 --out build/power_up > build/power_up.log 2>&1 || status=$$?; \
	cat build/power_up.log; \
	for log in build/power_up/spec/power_up/*/post.log; do echo "== $$log"; grep -v "^first_\|^final_" $$log; done; \
	if grep -q "exited with" build/power_up.log; then status=1; fi; \
	exit $$status

# The two forbidden sequences, recorded outside CI: a 23 dBm tone held while
# RXEN rises, and a tone with VDD18 up and VDD33 absent
unsafe: netlists extract
	@mkdir -p build
	@status=0; \
	signoff sim crossings/ennix_unsafe.toml unsafe --corner ff_cold,ss_hot \
	  --at sequence=0,1 -j 2 --out build/unsafe > build/unsafe.log 2>&1 || status=$$?; \
	for log in build/unsafe/spec/unsafe/*/post.log; do echo "== $$log"; cat $$log; done; \
	if grep -q "exited with" build/unsafe.log; then cat build/unsafe.log; status=1; fi; \
	exit $$status

# Tank inductor at 5 percent either side of 1.79 nH and at Q = 8 and 10,
# recorded outside CI. A missed row is a result here, so only a run that
# crashed or gave no value fails the target.
TANK_SWEEP := --corner tt,ss_hot --at lhalf=1.700n,1.79n,1.880n --at q=8,10 -j 2

tank_tolerance: netlists extract
	@mkdir -p build
	@status=0; \
	signoff sim $(CONFIG) sp $(TANK_SWEEP) --out build/tank/sp > build/tank_sp.log 2>&1; \
	signoff sim $(CONFIG) rx_ac --at band=0,1 $(TANK_SWEEP) --out build/tank/rx_ac > build/tank_rx_ac.log 2>&1; \
	grep -h "^sp \|^rx_ac " build/tank_sp.log build/tank_rx_ac.log; \
	if grep -q "exited with\|not measured" build/tank_sp.log build/tank_rx_ac.log; then status=1; fi; \
	exit $$status

# Datasheet plots from fresh runs
# Each bench gets its own folder under build/datasheet, and a run that fails,
# or a row that it misses, stops the target before any picture is replaced.
PYTHON_EXE ?= $(shell command -v python3)
DATASHEET := build/datasheet
DATASHEET_RUNS := \
	"rx_ac --corner tt,ss_hot --at band=0,1" \
	"rx_noise --corner tt,ss_hot,ss_cold,ff_cold --at band=0,1" \
	"tx_tone --corner ff_cold --samples 0" \
	"frontend --corner tt,ss_hot"

datasheet: netlists layout extract
	@command -v gnuplot > /dev/null || { echo "gnuplot is not installed (Debian package gnuplot-nox)"; exit 1; }
	@rm -rf $(DATASHEET) && mkdir -p $(DATASHEET) doc/plots
	@for run in $(DATASHEET_RUNS); do \
	  bench=$${run%% *}; \
	  echo "== signoff sim $(CONFIG) $$run"; \
	  signoff sim $(CONFIG) $$run -j 2 --out $(DATASHEET)/$$bench > $(DATASHEET)/$$bench.log 2>&1; code=$$?; \
	  cat $(DATASHEET)/$$bench.log; \
	  if [ $$code -ne 0 ] || grep -q "missed\|not measured\|exited with" $(DATASHEET)/$$bench.log; then \
	    echo "datasheet: run $$bench failed, see $(DATASHEET)/$$bench.log"; exit 1; \
	  fi; \
	done
	tclsh tools/plots.tcl $(DATASHEET) doc/plots
	@for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/plot_layout.py build/layout/$$cell.gds doc/plots/$$cell.png || exit 1; \
	done

clean:
	rm -rf build

# Long model records at tt and ss_hot, from the model bench's fitted
# parameters, or from MODEL_PARAMS at every corner when it is given
MODEL_CORNERS := tt,ss_hot
MODEL_PARAMS ?=

model_records: osdi
ifeq ($(MODEL_PARAMS),)
	$(MAKE) netlists extract
	@rm -rf build/model_fit
	@status=0; \
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --out build/model_fit > build/model_fit.log 2>&1 || status=$$?; \
	cat build/model_fit.log; \
	if grep -q "exited with\|not measured" build/model_fit.log; then status=1; fi; \
	exit $$status
	tclsh tools/model_records.tcl --fit build/model_fit --corners $(MODEL_CORNERS) --out build/model_records
else
	tclsh tools/model_records.tcl --params $(MODEL_PARAMS) --corners $(MODEL_CORNERS) --out build/model_records
endif

# Two tones and compression of the whole path on transistors beside the
# model fitted at the same corner, each transistor run also at half the step
LINEARITY := build/linearity
LINEARITY_CORNERS := tt,ss_cold

linearity_records: netlists extract osdi
	@rm -rf $(LINEARITY) && mkdir -p $(LINEARITY)
	@status=0; \
	signoff sim $(CONFIG) model --corner $(LINEARITY_CORNERS) -j 2 --out $(LINEARITY)/fit > $(LINEARITY)/fit.log 2>&1 || status=$$?; \
	cat $(LINEARITY)/fit.log; \
	if [ $$status -ne 0 ] || grep -q "exited with\|not measured" $(LINEARITY)/fit.log; then exit 1; fi; \
	signoff sim model/linearity.toml path_two_tone path_compression --corner $(LINEARITY_CORNERS) \
	  --at band=0,1 --at tstep=10p,5p -j 2 --out $(LINEARITY)/path > $(LINEARITY)/path.log 2>&1 || status=$$?; \
	cat $(LINEARITY)/path.log; \
	if [ $$status -ne 0 ] || grep -q "exited with\|ngspice: Error" $(LINEARITY)/path.log; then exit 1; fi
	tclsh tools/model_linearity.tcl --fit $(LINEARITY)/fit --path $(LINEARITY)/path --out $(LINEARITY)/records

# VDS minus VDSAT of the LNTA and its bias reference at the locked corners,
# outside CI. The deck probes devices, so it runs on the schematics.
.PHONY: bias_margins

bias_margins: netlists
	@mkdir -p build
	@status=0; \
	signoff sim crossings/ennix_bias.toml bias_margins --schematic \
	  -j 2 --out build/bias_margins > build/bias_margins.log 2>&1 || status=$$?; \
	cat build/bias_margins.log; \
	if grep -q "missed\|not measured\|exited with\|ngspice: Error" build/bias_margins.log; then status=1; fi; \
	exit $$status

# Merged extraction of each drawn cell with its own configuration against
# signoff's extraction of the same GDS, net by net
.PHONY: extract_match

extract_match: netlists $(DRAWN:%=build/layout/%_merged.spice)
	@status=0; \
	for cell in $(DRAWN); do \
	  echo "== $$cell"; \
	  test -f signoff/$$cell.toml || { echo "extract_match: $$cell is drawn but has no signoff/$$cell.toml"; status=1; continue; }; \
	  signoff extract signoff/$$cell.toml $$cell || { echo "extract_match: signoff extract of $$cell failed"; status=1; continue; }; \
	  tclsh tools/extmatch.tcl build/layout/$${cell}_merged.spice build/extracted/$$cell.spice || status=1; \
	done; \
	exit $$status
