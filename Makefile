# Gulcap build and runs. Everything built lands in build/.

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
RTL := rtl/gulcap_seq.sv
CHALLENGES := function common
COSIM := $(foreach c,$(CHALLENGES),build/cosim/$(c)/gulcap_seq_cosim.so)
GUARD := build/osdi/gulcap_step_guard.osdi
WRAPPER := bench/cosim/gulcap_seq_cosim.v

.PHONY: all cards netlists cosim guard drives layout pins logic-bench flow run drift test crossings noise clean

all: cards netlists cosim guard drives layout

# No XSPICE card of a deck may be longer than ngspice-45's card parser can hold (bench/check_cards.py).
cards:
	@python3 bench/check_cards.py bench/*.sp bench/*.spice tests/cases/agree_control.sp

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME when several runs start together
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath $(dir $@)) --tcl 'set undo_type memory' $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@ has missing symbols"; exit 1; }

guard: $(GUARD)

$(GUARD): bench/gulcap_step_guard.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@ >$(dir $@)openvaf.log 2>&1 || { cat $(dir $@)openvaf.log; exit 1; }
	@test -s $@ || { echo "openvaf built no $@"; exit 1; }

drives: build/bench/sysdv_drive.spice build/bench/core_drive.spice build/bench/drift_drive.spice build/bench/backtoback_drive.spice

build/bench/sysdv_drive.spice: bench/sysdv_drive.py tests/cases/sysdv_challenges.txt layout/twin_placement.txt
	@mkdir -p $(dir $@)
	python3 bench/sysdv_drive.py tests/cases/sysdv_challenges.txt $@

# The same challenges on the drawn core, four a run, timed by the core's own phase generator
build/bench/core_drive.spice: bench/core_drive.py bench/sysdv_drive.py tests/cases/sysdv_challenges.txt
	@mkdir -p $(dir $@)
	python3 bench/core_drive.py tests/cases/sysdv_challenges.txt $@

# The first cut's function challenge, then the same with G and V exchanged
DRIFT_X := 3004000000022c04:01080000e100000a
DRIFT_X_SWAPPED := 01080000e100000a:3004000000022c04
# Its G and V units float in that challenge, which follows it
BACKTOBACK_Y := 8002101004001081:0210210200108040

build/bench/drift_drive.spice: bench/drift_drive.py
	python3 $< $@ $(DRIFT_X) $(DRIFT_X_SWAPPED)

build/bench/backtoback_drive.spice: bench/drift_drive.py
	python3 $< $@ $(DRIFT_X) $(BACKTOBACK_Y) $(DRIFT_X)

# ARRAY LAYOUT
# The layout script and the netlist writer read the same placement file. Magic exits 0 even when the
# script stops, so the GDS is removed first and must come back.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Every other layout/gulcap_*.tcl draws one leaf cell into build/layout/CELL.gds
LEAF_SCRIPTS := $(filter-out layout/gulcap_array.tcl layout/gulcap_core.tcl,$(wildcard layout/gulcap_*.tcl))
LEAF_GDS := $(patsubst layout/%.tcl,build/layout/%.gds,$(LEAF_SCRIPTS))

layout: build/layout/gulcap_array.gds build/layout/gulcap_array_lvs.spice $(LEAF_GDS) \
	build/layout/gulcap_core.gds build/layout/gulcap_core_lvs.spice build/layout/gulcap_core.lef

# The unit is drawn by layout/unit.tcl for the array and for its own GDS, which the leaf rule writes
build/layout/gulcap_unit.gds: layout/unit.tcl

build/layout/gulcap_array.gds: layout/gulcap_array.tcl layout/draw.tcl layout/unit.tcl layout/twin_placement.txt
	@mkdir -p $(dir $@)
	@rm -f $@
	GULCAP_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/gulcap_array.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no GDS; see build/layout/magic.log"; exit 1; }

build/layout/gulcap_%.gds: layout/gulcap_%.tcl layout/draw.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	GULCAP_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/gulcap_$*.log 2>&1
	@test -s $@ || { echo "Magic wrote no GDS; see build/layout/gulcap_$*.log"; exit 1; }

# CORE LAYOUT
# The core places every leaf's GDS and draws the routes between them. Its LVS netlist is written from
# the SPICE levels and the leaves' netlists, and its LEF abstract from its GDS.
CORE_LEAVES := $(addprefix build/layout/,gulcap_array.gds gulcap_tgrst.gds gulcap_pre.gds gulcap_strongarm.gds \
	gulcap_srlatch.gds gulcap_bias.gds gulcap_phase.gds)
CORE_NETLISTS := $(addprefix build/netlist/,gulcap_tgrst.spice gulcap_pre.spice gulcap_strongarm.spice \
	gulcap_srlatch.spice gulcap_bias.spice gulcap_phase.spice)

build/layout/gulcap_core.gds: layout/gulcap_core.tcl layout/draw.tcl layout/twin_placement.txt $(CORE_LEAVES)
	@rm -f $@ build/layout/gulcap_core.lef
	GULCAP_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/gulcap_core.tcl </dev/null >build/layout/gulcap_core.log 2>&1
	@test -s $@ || { echo "Magic wrote no GDS; see build/layout/gulcap_core.log"; exit 1; }

# written by the same Magic run
build/layout/gulcap_core.lef: build/layout/gulcap_core.gds
	@test -s $@ || { echo "Magic wrote no LEF; see build/layout/gulcap_core.log"; exit 1; }

build/layout/gulcap_core_lvs.spice: layout/gulcap_core_lvs.py spice/gulcap_core.spice spice/gulcap_comp.spice \
		build/layout/gulcap_array_lvs.spice $(CORE_NETLISTS)
	python3 layout/gulcap_core_lvs.py

# The datasheet's core pin table, written from the LEF into its marked block
pins: build/layout/gulcap_core.lef layout/lef_table.py
	python3 layout/lef_table.py $< doc/datasheet.md

build/layout/gulcap_array_lvs.spice: layout/gulcap_array.py layout/twin_placement.txt build/netlist/gulcap_unit.spice
	python3 layout/gulcap_array.py

cosim: $(COSIM)

# ngspice's vlnggen script verilates the sequencer into a d_cosim library that runs in ngspice's own
# thread, one library for each bench challenge (bench/cosim/challenge_*.vh), which the wrapper holds
# as a constant. It exits 0 even when a step fails, so the library is removed first and checked
# afterwards. The port list of the built shim must match the order that the deck's node lists assume,
# and the compile log must show no -march=native.
build/cosim/%/gulcap_seq_cosim.so: $(RTL) $(WRAPPER) bench/cosim/challenge_%.vh bench/cosim/gulcap_seq_cosim.ports
	@rm -rf $(dir $@)
	@mkdir -p $(dir $@)
	@cp bench/cosim/challenge_$*.vh $(dir $@)gulcap_seq_challenge.vh
	cd $(dir $@) && ngspice -- vlnggen -I$(abspath $(dir $@)) $(abspath $(RTL)) $(abspath $(WRAPPER)) >vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat $(dir $@)vlnggen.log; echo "vlnggen built no $@"; exit 1; }
	@! grep -q -e '-march=native' $(dir $@)vlnggen.log || { echo "the cosim library was compiled with -march=native"; exit 1; }
	@cat $(dir $@)gulcap_seq_cosim_obj_dir/inputs.h $(dir $@)gulcap_seq_cosim_obj_dir/outputs.h \
	  | grep '^VL_DATA' | diff - bench/cosim/gulcap_seq_cosim.ports \
	  || { echo "the built shim's ports differ from bench/cosim/gulcap_seq_cosim.ports"; rm -f $@; exit 1; }

# The sequencer's self-checking testbench, as the logic bench of signoff runs it. It fails only when
# the testbench did not run to its summary line, so that failures are printed as a figure.
logic-bench:
	@mkdir -p build/logic
	@iverilog -g2012 -o build/logic/gulcap_seq_tb.vvp rtl/gulcap_seq.sv tests/logic/gulcap_seq_tb.sv
	@cd build/logic && vvp -N gulcap_seq_tb.vvp | tee bench.log
	@grep -q '^[0-9]* passed, [0-9]* failed$$' build/logic/bench.log

# SEQUENCER FLOW
# The kit's OpenROAD flow on the sequencer, built in build/flow/, with its violations and worst slacks.
flow:
	flow/run.sh

# LEAKAGE DRIFT
# Outside CI. Both hot corners with fixed-seed mismatch, tabulated per sample into build/drift/.
DRIFT_SAMPLES := 20

drift: all
	@for corner in ff_hot ff_hot_low; do \
	  signoff sim bench/drift.toml drift --corner $$corner --samples $(DRIFT_SAMPLES) -j 3 --out build/drift/$$corner || exit 1; \
	  python3 bench/drift_table.py build/drift/$$corner > build/drift/$$corner.md || exit 1; \
	  cat build/drift/$$corner.md; \
	done

# MAIN JOB
# The whole macro enrols one challenge at tt and prints COUNT, BIT and STABLE.
run: all
	signoff sim signoff/gulcap.toml function --corner tt --samples 0

# Every configuration is signed off in one of two streams that run side by side, and each log is
# printed when both have ended, headed by the wall and CPU time of its run (user and system time of
# signoff and its tools). The streams' ngspice runs add up to the machine's 8 cores, so that a long
# simulation does not share its core: when every configuration started at once, about 27 ngspice
# runs shared the 8 cores in the first minutes and 15 simulations took over 5 minutes of wall time
# (CI time attempts, attempt 8).
# - The macro with 5 jobs. Its first jobs are the model's four corners, each with 2 ngspice runs
#   (GULCAP_MODEL_JOBS) instead of 3, and the agreement bench with its 2 runs.
# - The other configurations one after another with 3 jobs: the leaves, then the core, then the array.
MACRO_JOBS := 5
MACRO_MODEL_JOBS := 2
OTHER_JOBS := 3

test: all
	python3 -m pytest -q tests
	@mkdir -p build/test
	@one() { \
	  echo "signoff run -j $$2 $$1 > build/test/$$(basename $$1 .toml).log"; \
	  bash -c 'TIMEFORMAT="%R s of wall time, %U s of user and %S s of system CPU time"; \
	    time signoff run -j "$$3" "$$1" > "$$2.log" 2>&1' run $$1 build/test/$$(basename $$1 .toml) $$2 \
	    2> build/test/$$(basename $$1 .toml).time; \
	}; \
	others=""; core=""; array=""; \
	for config in signoff/*.toml; do \
	  case $$config in \
	    *.limits.toml|signoff/gulcap.toml) ;; \
	    signoff/gulcap_core.toml) core=$$config ;; \
	    signoff/gulcap_array.toml) array=$$config ;; \
	    *) others="$$others $$config" ;; \
	  esac; \
	done; \
	others="$$others $$core $$array"; \
	( export GULCAP_MODEL_JOBS=$(MACRO_MODEL_JOBS); one signoff/gulcap.toml $(MACRO_JOBS) ) & macro=$$!; \
	( status=0; for config in $$others; do one $$config $(OTHER_JOBS) || status=1; done; exit $$status ) & rest=$$!; \
	status=0; \
	wait $$macro || status=1; \
	wait $$rest || status=1; \
	for config in signoff/gulcap.toml $$others; do \
	  name=$$(basename $$config .toml); \
	  echo; echo "signoff run $$config ($$(tail -n 1 build/test/$$name.time)):"; \
	  cat build/test/$$name.log; \
	done; \
	exit $$status

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, once and outside CI.
# The results are recorded in doc/crossings.md.
CROSSINGS := ss_cold,ss_cold_high,ff_hot_low,sf,fs,ss_cold_bcs,ff_hot_wcs
# the whole macro already runs at ss_cold and ff_hot_low in CI
FUNCTION_CROSSINGS := ss_cold_high,sf,fs,ss_cold_bcs,ff_hot_wcs

crossings: all
	signoff sim bench/outside_ci.toml bias sysdv tgrst --corner $(CROSSINGS) -j 2 --out build/crossings/blocks
	signoff sim bench/outside_ci.toml offset --corner $(CROSSINGS) --samples 10 -j 2 --out build/crossings/offset
	signoff sim bench/outside_ci.toml function --corner $(FUNCTION_CROSSINGS) --samples 2 -j 5 --out build/crossings/function

# NOISE ESTIMATE
# .noise of the preamplifier chain at the specification's corners, recorded in doc/noise.md.
noise: all
	signoff sim bench/outside_ci.toml noise --corner tt,ss_cold,ff_hot,ff_hot_low -j 2 --out build/noise

clean:
	rm -rf build
