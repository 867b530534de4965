# Gulcap build and runs. Everything built lands in build/.

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
RTL := rtl/gulcap_seq.sv
COSIM := build/cosim/gulcap_seq_cosim.so
GUARD := build/osdi/gulcap_step_guard.osdi
WRAPPER := bench/cosim/gulcap_seq_cosim.v

.PHONY: all netlists cosim guard drives logic-bench run test clean

all: netlists cosim guard drives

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

drives: build/bench/sysdv_drive.spice

build/bench/sysdv_drive.spice: bench/sysdv_drive.py tests/cases/sysdv_challenges.txt
	@mkdir -p $(dir $@)
	python3 bench/sysdv_drive.py tests/cases/sysdv_challenges.txt $@

cosim: $(COSIM)

# ngspice's vlnggen script verilates the sequencer into a d_cosim library that runs in ngspice's own
# thread. It exits 0 even when a step fails, so the library is removed first and checked afterwards.
# The port list of the built shim must match the order that the deck's node lists assume, and the
# compile log must show no -march=native.
$(COSIM): $(RTL) $(WRAPPER) bench/cosim/gulcap_seq_cosim.ports
	@rm -rf $@ build/cosim/gulcap_seq_cosim_obj_dir
	@mkdir -p $(dir $@)
	cd $(dir $@) && ngspice -- vlnggen $(abspath $(RTL)) $(abspath $(WRAPPER)) >vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/cosim/vlnggen.log; echo "vlnggen built no $@"; exit 1; }
	@! grep -q -e '-march=native' build/cosim/vlnggen.log || { echo "the cosim library was compiled with -march=native"; exit 1; }
	@cat build/cosim/gulcap_seq_cosim_obj_dir/inputs.h build/cosim/gulcap_seq_cosim_obj_dir/outputs.h \
	  | grep '^VL_DATA' | diff - bench/cosim/gulcap_seq_cosim.ports \
	  || { echo "the built shim's ports differ from bench/cosim/gulcap_seq_cosim.ports"; rm -f $@; exit 1; }

# The sequencer's self-checking testbench, as the logic bench of signoff runs it. It fails only when
# the testbench did not run to its summary line, so that failures are printed as a figure.
logic-bench:
	@mkdir -p build/logic
	@iverilog -g2012 -o build/logic/gulcap_seq_tb.vvp rtl/gulcap_seq.sv tests/logic/gulcap_seq_tb.sv
	@cd build/logic && vvp -N gulcap_seq_tb.vvp | tee bench.log
	@grep -q '^[0-9]* passed, [0-9]* failed$$' build/logic/bench.log

# MAIN JOB
# The whole macro enrols one challenge at tt and prints COUNT, BIT and STABLE.
run: all
	signoff sim signoff/gulcap.toml function --corner tt --samples 0

test: all
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
