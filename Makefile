# Laoring build

RTL := rtl/laoring_testmode.sv
COSIM := build/cosim/laoring_testmode_cosim.so
VLNGGEN := $(shell ngspice_root=$$(dirname $$(dirname $$(readlink -f $$(command -v ngspice)))); echo $$ngspice_root/share/ngspice/scripts/vlnggen)

.PHONY: all cosim model lint logic-bench test layout extraction picture signoff budget ring-wiring clean ring-slow-hot testmode-slow-hot

all: lint cosim model extraction

# Build the logic for d_cosim
# vlnggen names its library after a .v source, and the sources here are .sv, so it is renamed.
cosim: $(COSIM)

$(COSIM): $(RTL) rtl/laoring_testmode_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b $(VLNGGEN) -- ../../rtl/laoring_testmode_cosim.sv ../../$(RTL) --top-module laoring_testmode_cosim > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/cosim/.so || (cat build/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1)
	mv build/cosim/.so $@

# Build the loop model
MODEL := build/model/laoring_model.vvp

model: $(MODEL)

$(MODEL): model/laoring_model.sv model/laoring_model_tb.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ model/laoring_model.sv model/laoring_model_tb.sv

# Check the logic's source
lint:
	verilator --lint-only -Wall $(RTL) rtl/laoring_testmode_cosim.sv --top-module laoring_testmode_cosim

# Run the logic's testbench
logic-bench:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/testbench.vvp $(RTL) tests/laoring_testmode_tb.sv
	vvp -n build/logic/testbench.vvp

# Draw the resonator core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/resonator.gds

build/layout/resonator.gds: layout/resonator.tcl cells/resonator.spice cells/ota.spice cells/cmfb.spice
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/resonator.tcl > build/layout/magic.log 2>&1 || (cat build/layout/magic.log; exit 1)
	grep '^layout:' build/layout/magic.log
	grep -q '^layout: Magic DRC errors: 0$$' build/layout/magic.log

# Extract the drawn core and merge its transistor fingers for the benches
extraction: build/extracted/resonator_merged.spice

build/extracted/resonator_merged.spice: build/layout/resonator.gds scripts/merge_fingers.tcl scripts/netlist.tcl
	signoff extract signoff/resonator.toml resonator
	tclsh scripts/merge_fingers.tcl build/extracted/resonator.spice $@

# Run the ring at tt with M's wiring raised and lowered by 20 %
# The extracted wiring is one value at every corner, so its spread is run
# by hand. WIRING_OUT takes each run's folder, one for each factor. signoff
# judges the rows at this one corner too, so a row's miss does not stop it.
WIRING_OUT := build/ring_wiring

ring-wiring: build/extracted/resonator_merged.spice scripts/node_wiring.tcl scripts/netlist.tcl
	mkdir -p $(WIRING_OUT)
	tclsh scripts/node_wiring.tcl build/extracted/resonator_merged.spice
	@status=0; pids=""; \
	for factor in 0.8 1.2; do \
	    tclsh scripts/node_wiring.tcl build/extracted/resonator_merged.spice $$factor build/extracted/resonator_m$$factor.spice || exit 1; \
	    signoff sim signoff/laoring.toml ring --corner tt --at temp=27 --samples 0 -D resonator_netlist=build/extracted/resonator_m$$factor.spice \
	        --out $(WIRING_OUT)/m$$factor > $(WIRING_OUT)/m$$factor.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	for factor in 0.8 1.2; do \
	    echo "M's wiring times $$factor:"; \
	    grep '^ring ' $(WIRING_OUT)/m$$factor.log || status=1; \
	done; \
	exit $$status

# Draw the core's picture for the datasheet
picture: doc/resonator_layout.png

doc/resonator_layout.png: build/layout/resonator.gds scripts/layout_png.py
	klayout -zz -rd gds=build/layout/resonator.gds -rd png=$@ -r scripts/layout_png.py

# Run the project's tests
# Each file prints its own count, and the last line adds them up. A file that
# stops before its count is counted as one failure.
test: $(MODEL)
	mkdir -p build/tests
	@status=0; \
	for suite in measure model; do \
	    { tclsh tests/test_$$suite.tcl; echo $$? > build/tests/$$suite.status; } | tee build/tests/$$suite.log; \
	    test "$$(cat build/tests/$$suite.status)" = 0 || status=1; \
	done; \
	for suite in measure model; do tail -n 1 build/tests/$$suite.log; done | \
	    awk '/^[0-9]+ passed, [0-9]+ failed$$/ {p += $$1; f += $$3; next} {f += 1} END {print p " passed, " f " failed"}'; \
	exit $$status

# Run the sign-off on every configuration
signoff: all
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# Run the model's noise budget on one model run's parameters
# PARAMS is a model bench run's record/model.params, QUANTIZER a quantizer
# bench run's run.log, MIM the factor on the DAC's unit errors.
budget:
	tclsh scripts/noise_budget.tcl $(PARAMS) build/budget $(QUANTIZER) $(MIM)

# Run the slow and hot records outside CI
# CI runs the ring there nominal only. These take the f_ring row's 20
# mismatch samples and the whole circuit's test-mode code at ss, 1.71 V and
# 125 C, each printing every sample's figure.
ring-slow-hot: extraction
	signoff sim signoff/laoring.toml ring --corner ss_cold --at temp=125 --samples 20 -j 8 --out build/slow_hot/ring

testmode-slow-hot: all
	signoff sim signoff/laoring.toml testmode --corner ss_cold --at temp=125 -j 8 --out build/slow_hot/testmode
