PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: help netlists gds clean codes crossings dac-settling datasheet flow
help:
	@echo "make netlists   leaf netlists from the xschem drawings"
	@echo "make gds        ESED front end layout from layout/esed_front.tcl, into build/gds"
	@echo "make run        closed loop at typ, lock transient in doc/img/lock_typ.png"
	@echo "make check      unit tests, logic benches, synthesis check and signoff run"
	@echo "make codes      BAND and FINE for N = 6 and 12 at every corner, written to benches/lib/codes.tcl"
	@echo "make crossings  DCO and ESED benches at the crossings of process, supply, temperature and passives"
	@echo "make dac-settling  starve DAC settling at typ, slow and fast (CORE=1 adds the whole-core runs)"
	@echo "make datasheet RUN='...'  doc/results.md and the datasheet's stored codes from build/signoff/reatick/spec"
	@echo "make flow       logic through the stock OpenROAD flow, slack at slow and fast, picture in doc/img/routed_logic.png"

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@test -s $@

# LAYOUT
# Magic exits 0 after a script error, so every GDS is removed first and
# tested for after the run.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := esed_xor esed_dff esed_sa esed_front
GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)

gds: $(GDS)

# A drawn cell is compared without its wire estimates (the Cw capacitors),
# which the schematic keeps for the models configuration.
build/lvs/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	sed '/^Cw/d' $< > $@

$(GDS) &: layout/esed_front.tcl
	@mkdir -p build/layout build/gds
	rm -f $(GDS) build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/esed_front.tcl ../gds < /dev/null > magic.log 2>&1
	@for file in $(GDS); do test -s $$file || { echo "no $$file: see build/layout/magic.log"; exit 1; }; done

clean:
	rm -rf build

codes: netlists
	signoff sim benches/codes.toml codes --corner typ,slow,fast
	python3 scripts/code_table.py build/signoff/codes.sim.codes > benches/lib/codes.tcl

# The ESED design figures run on the plain models; the path mismatch takes
# no fewer than two samples in signoff.
CROSSINGS = slow_cold,fast_hot,slow_rc_fast,fast_rc_slow
crossings: netlists
	status=0; \
	signoff sim benches/crossings.toml dco --corner $(CROSSINGS) --samples 0 || status=1; \
	signoff sim benches/crossings.toml esed_design --corner $(CROSSINGS) --samples 0 || status=1; \
	signoff sim benches/crossings.toml esed --corner $(CROSSINGS) --samples 2 || status=1; \
	exit $$status

# One corner at a time, because each run is one ngspice process
dac-settling: netlists
	for corner in typ slow fast; do \
	  DAC_SETTLING_CORE=$(CORE) signoff sim benches/dac_settling.toml dac_settling --corner $$corner || exit 1; \
	done

# The bench leaves the flow's folders under build/flow/orfs.
PYTHON_EXE ?= python3
FLOW_RESULTS := build/flow/orfs/results/ihp-sg13g2/reatick_loop/base
flow:
	tclsh benches/flow.tcl
	$(PYTHON_EXE) flow/image.py $(FLOW_RESULTS)/6_final.gds $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/img/routed_logic.png

# The tables name the run they come from, which the build folder does not record
SPEC ?= build/signoff/reatick/spec
datasheet:
	@test -n "$(RUN)" || { echo "give the run, e.g. make datasheet RUN='whole CI run of commit 2ff5774'"; exit 1; }
	python3 scripts/datasheet_table.py $(SPEC) --run "$(RUN)" --results doc/results.md --datasheet doc/datasheet.md

# TESTS
.PHONY: check unit logic signoff run
check: netlists unit logic signoff

unit:
	python3 -m pytest -q tests

logic:
	bash tests/logic_smoke/run.sh
	bash tests/logic_smoke/run_cosim.sh
	yosys -q -c scripts/synth_check.tcl

# The front end's configuration runs beside the main one on a quarter of the
# cores. Its 30 whole-core samples would otherwise share the machine with the
# main configuration's DCO and ESED runs, which all start before its loop runs.
FRONT_JOBS := $(shell n=$$(nproc); echo $$(( n >= 8 ? n / 4 : 1 )))

signoff: netlists gds build/lvs/esed_xor.spice build/lvs/esed_dff.spice build/lvs/esed_sa.spice
	status=0; \
	signoff run signoff/esed_front.toml -j $(FRONT_JOBS) > build/esed_front.log 2>&1 & front=$$!; \
	signoff run signoff/reatick.toml || status=1; \
	wait $$front || status=1; \
	cat build/esed_front.log; \
	exit $$status

# MAIN JOB
run: netlists
	signoff sim signoff/reatick.toml loop --corner typ
	cp build/signoff/reatick.sim.loop/spec/loop/typ/lock.png doc/img/lock_typ.png
