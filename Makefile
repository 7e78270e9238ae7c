# Split-SL compute array

ROW_CELLS := bitcell_sl bitcell_plain edge_dummy replica_sl replica_sl_zero replica_plain replica_plain_zero
TILES := array_sl_16x16 array_plain_16x16 array_sl_8x8 array_plain_8x8 array_sl_16x4
CELLS := $(ROW_CELLS) bitcell_sl_4x3 bitcell_plain_4x3 precharge sl_driver rwl_driver sense_pair detector rbl_load $(TILES)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl layout/cells/*.tcl)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(ROW_CELLS:%=build/gds/%.lef) $(TILES:%=build/gds/%.lef) build/gds/sites.lef

.PHONY: all gds netlists lef-views tools test unit tile-rules rtl-test controller trace cosim signoff sizing bench-check sizing-mc sizing-first area-read500 plots crossings clean

all: gds

gds: $(GDS) $(LEF)

# Write the committed tile netlists again
netlists:
	tclsh netlist/tile.tcl sl 16 16 netlist/array_sl_16x16.spice
	tclsh netlist/tile.tcl plain 16 16 netlist/array_plain_16x16.spice
	tclsh netlist/tile.tcl sl 8 8 netlist/array_sl_8x8.spice
	tclsh netlist/tile.tcl plain 8 8 netlist/array_plain_8x8.spice
	tclsh netlist/tile.tcl sl 16 4 netlist/array_sl_16x4.spice

# Copy the row cells' and tiles' LEF views into lef/, where signoff holds them to the build
lef-views: $(LEF)
	@mkdir -p lef
	cp $(LEF) lef/

# Stop early, naming the tool or kit file that is missing
tools:
	@for tool in magic klayout netgen ngspice tclsh signoff; do \
	    command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "make: the kit's Magic startup file $(MAGICRC) is missing" >&2; exit 1; }

# Magic writes a row cell's LEF beside its GDS
build/gds/%.lef: build/gds/%.gds
	@test -f $@ || { echo "make: Magic wrote no $@" >&2; exit 1; }

build/gds/sites.lef: layout/sites.tcl layout/bitcell.tcl layout/rules.tcl | tools
	@mkdir -p build/gds
	tclsh layout/sites.tcl $@

build/gds/%.gds: $(LAYOUT_SOURCES) | tools
	@mkdir -p build/gds build/log
	@echo "make: drawing $*"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl $* build/gds \
	    > build/log/$*.log 2>&1 </dev/null || { cat build/log/$*.log >&2; echo "make: Magic failed on $*" >&2; exit 1; }
	@grep "^build.tcl:" build/log/$*.log
	@test -f $@ || { echo "make: Magic wrote no $@" >&2; exit 1; }

# Magic draws a tile without fill, and the fill procedure adds it
build/gds/raw/%.gds: $(LAYOUT_SOURCES) | tools
	@mkdir -p build/gds/raw build/log
	@echo "make: drawing $*"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl $* build/gds/raw \
	    > build/log/$*.log 2>&1 </dev/null || { cat build/log/$*.log >&2; echo "make: Magic failed on $*" >&2; exit 1; }
	@grep "^build.tcl:" build/log/$*.log
	@test -f $@ || { echo "make: Magic wrote no $@" >&2; exit 1; }

# Remove a filled layout whose density misses the kit's range, so that make does not take it as built
$(TILES:%=build/gds/%.gds): build/gds/%.gds: build/gds/raw/%.gds layout/fill.py
	@test -n "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE is not set, and the fill procedure needs KLayout's Python" >&2; exit 1; }
	@echo "make: filling $*"
	@$(PYTHON_EXE) layout/fill.py $< $@ || { rm -f $@; echo "make: fill failed on $*" >&2; exit 1; }
	@cp build/gds/raw/$*.lef build/gds/$*.lef

# The unit tests, the controller's tests and the tile rules run beside
# signoff, whose runs leave cores free for most of its time. Make prints
# the output of each command when the command ends.
test:
	$(MAKE) -j6 --output-sync=line unit rtl-test trace cosim tile-rules signoff

unit: gds
	@test -n "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE is not set, and the box test needs KLayout's Python" >&2; exit 1; }
	tclsh tests/run.tcl

# The project's own geometry rules of the filled tiles
tile-rules: $(TILES:%=build/gds/%.gds)
	@test -n "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE is not set, and the tile rules need KLayout's Python" >&2; exit 1; }
	$(PYTHON_EXE) checks/tile_rules.py $(TILES:%=build/gds/%.gds)

# Icarus testbench of the row controller, on rtl/ or on the folder named by RTL_DIR
# The RTL has no delays and no timescale of its own, so iverilog's timescale warning is turned off.
RTL_DIR := rtl
RTL_BUILD := build/rtl
rtl-test:
	@for tool in iverilog vvp; do \
	    command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH, and make rtl-test needs it" >&2; exit 1; }; \
	done
	@for file in row_controller.v row_controller_tb.v; do \
	    test -f $(RTL_DIR)/$$file || { echo "make: $(RTL_DIR)/$$file is missing" >&2; exit 1; }; \
	done
	@rm -rf $(RTL_BUILD) && mkdir -p $(RTL_BUILD)
	@echo "make: compiling the row controller testbench into $(RTL_BUILD)"
	@iverilog -g2012 -Wall -Wno-timescale -s row_controller_tb -o $(RTL_BUILD)/row_controller_tb.vvp \
	    $(RTL_DIR)/row_controller.v $(RTL_DIR)/row_controller_tb.v \
	    || { echo "make: iverilog failed on the row controller testbench" >&2; exit 1; }
	@echo "make: running the row controller testbench"
	@vvp -n $(RTL_BUILD)/row_controller_tb.vvp > $(RTL_BUILD)/row_controller_tb.log 2>&1; \
	status=$$?; \
	cat $(RTL_BUILD)/row_controller_tb.log; \
	test $$status -eq 0 || { echo "make: the row controller testbench ended with status $$status" >&2; exit 1; }; \
	count=$$(sed -n 's/^row_controller_tb: \([0-9][0-9]*\) errors$$/\1/p' $(RTL_BUILD)/row_controller_tb.log | tail -n 1); \
	test -n "$$count" || { echo "make: the row controller testbench printed no error count" >&2; exit 1; }; \
	test "$$count" -eq 0 || { echo "make: the row controller testbench found $$count errors" >&2; exit 1; }

# Row controller for d_cosim, one build per variant with its own idle RWL_IN level
# The "--" passes -G on to Verilator, which ngspice would otherwise take as its own option.
VLNGGEN := $(firstword $(wildcard $(dir $(shell command -v ngspice 2>/dev/null))../share/ngspice/scripts/vlnggen))
CONTROLLER := build/controller/sl/row_controller.so build/controller/plain/row_controller.so
controller: $(CONTROLLER)

build/controller/sl/row_controller.so: SPLIT_SL := 1
build/controller/plain/row_controller.so: SPLIT_SL := 0
$(CONTROLLER): build/controller/%/row_controller.so: rtl/row_controller.v
	@for tool in ngspice verilator c++ make; do \
	    command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH, and make controller needs it" >&2; exit 1; }; \
	done
	@test -n "$(VLNGGEN)" || { echo "make: ngspice's vlnggen script is not installed beside ngspice" >&2; exit 1; }
	@rm -rf build/controller/$* && mkdir -p build/controller/$*
	@echo "make: building the $* controller with vlnggen and Verilator"
	@cp rtl/row_controller.v build/controller/$*/
	@cd build/controller/$* && ngspice -b $(VLNGGEN) -- -GSPLIT_SL=$(SPLIT_SL) row_controller.v > vlnggen.log 2>&1 \
	    || { cat build/controller/$*/vlnggen.log >&2; echo "make: vlnggen failed on the $* controller" >&2; exit 1; }
	@test -f $@ || { cat build/controller/$*/vlnggen.log >&2; echo "make: vlnggen wrote no $@" >&2; exit 1; }

# One stimulus through Icarus and through the d_cosim controller, with the two traces compared
TRACE_STIMULUS := tests/cases/trace/controller.stim
TRACE_RUN := build/trace/controller
trace: controller
	@for tool in iverilog vvp ngspice tclsh; do \
	    command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH, and make trace needs it" >&2; exit 1; }; \
	done
	@rm -rf $(TRACE_RUN) && mkdir -p $(TRACE_RUN)
	tclsh rtl/stimulus.tcl $(TRACE_STIMULUS) build/controller/sl $(TRACE_RUN)
	@echo "make: running the trace testbench in Icarus"
	@iverilog -g2005 -Wall -Wno-timescale -I $(TRACE_RUN) -o $(TRACE_RUN)/trace_tb.vvp \
	    rtl/row_controller_trace_tb.v rtl/row_controller.v
	@cd $(TRACE_RUN) && vvp -n trace_tb.vvp +trace=icarus.trace > icarus.log 2>&1 \
	    || { cat icarus.log >&2; echo "make: vvp failed on the trace testbench" >&2; exit 1; }
	@grep "^row_controller_trace_tb:" $(TRACE_RUN)/icarus.log
	@echo "make: running the d_cosim controller in ngspice"
	@cd $(TRACE_RUN) && OMP_NUM_THREADS=1 ngspice -b controller.cir > controller.log 2>&1 \
	    || { cat controller.log >&2; echo "make: ngspice failed on the trace deck" >&2; exit 1; }
	tclsh rtl/trace_vcd.tcl $(TRACE_STIMULUS) build/controller/sl $(TRACE_RUN)
	tclsh rtl/trace_compare.tcl $(TRACE_RUN)/icarus.trace $(TRACE_RUN)/ngspice.trace

# The split-SL controller in d_cosim on the schematic 16x16 tile at tt
cosim: controller
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set, and make cosim needs the kit's models" >&2; exit 1; }
	tclsh benches/cosim.tcl

signoff: gds
	signoff run signoff/compute_array.toml

# Sizing study, outside CI: the extracted bitcell, then every script
SIZING_SCRIPTS := stack read_scheme crossing_trials mismatch mn5_min precharge idle source_line
sizing: gds
	signoff extract signoff/compute_array.toml bitcell_sl
	@for script in $(SIZING_SCRIPTS); do \
	    echo "make: running sizing/$$script.tcl"; \
	    tclsh sizing/$$script.tcl || { echo "make: sizing/$$script.tcl failed" >&2; exit 1; }; \
	done

# The compute bench's figures at tt against the sizing study's operation, outside CI
BENCH_RUN := build/signoff/compute_array/spec/compute/tt
bench-check: gds
	signoff extract signoff/compute_array.toml bitcell_sl
	tclsh sizing/bench_check.tcl $(BENCH_RUN)

# Mismatch with 400 samples, outside CI
sizing-mc: gds
	signoff extract signoff/compute_array.toml bitcell_sl
	tclsh sizing/mismatch.tcl 400

# Rerun the first-size check deck of the 6T core in its own run folder
FIRST_DECKS := core_tt
sizing-first: | tools
	@rm -rf build/sizing/first && mkdir -p build/sizing/first
	@cp sizing/first/*.sp build/sizing/first/
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/first/
	@cd build/sizing/first && for deck in $(FIRST_DECKS); do \
	    echo "make: running $$deck"; \
	    PDK=ihp-sg13g2 ngspice -b $$deck.sp > $$deck.log 2>&1 || { cat $$deck.log; exit 1; }; \
	    grep -iE "error|warning" $$deck.log && { echo "make: $$deck printed an error or warning" >&2; exit 1; }; \
	    grep -E "^[a-z0-9_]+ += " $$deck.log || { echo "make: $$deck printed no figure" >&2; exit 1; }; \
	done

# Measure the drawn box with 0.5 um read devices, by DRC and the area rows of signoff
READ500 := w_mn5 500 w_mn6 500
area-read500: $(TILES:%=build/gds/%.gds) | tools
	@rm -rf build/gds_read500 && mkdir -p build/gds_read500/log
	@for cell in $(filter-out $(TILES),$(CELLS)); do \
	    echo "make: drawing $$cell with 0.5 um read devices"; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl $$cell build/gds_read500 '$(READ500)' \
	        > build/gds_read500/log/$$cell.log 2>&1 </dev/null || { cat build/gds_read500/log/$$cell.log >&2; exit 1; }; \
	    grep "^build.tcl:" build/gds_read500/log/$$cell.log; \
	done
	@echo "make: the tiles take no bitcell sizes, so their built layouts are copied as they are"
	@cp $(TILES:%=build/gds/%.gds) build/gds_read500/
	signoff run signoff/compute_array.toml -D gds=build/gds_read500 --only drc,spec -v

# Draw the hold butterfly of each corner that the last sign-off run left
SNM_RUNS := build/signoff/compute_array/spec/snm
plots:
	@command -v gnuplot >/dev/null || { echo "make: gnuplot is not on PATH, and make plots needs it" >&2; exit 1; }
	@ls -d $(SNM_RUNS)/*/ >/dev/null 2>&1 || { echo "make: $(SNM_RUNS) holds no run, so run signoff run signoff/compute_array.toml --only spec first" >&2; exit 1; }
	@mkdir -p build/plots
	@for run in $(SNM_RUNS)/*/; do \
	    for file in inverter1.txt inverter2.txt lobes.txt hold.txt; do \
	        test -f $$run$$file || { echo "make: the snm run in $$run has no $$file" >&2; exit 1; }; \
	    done; \
	    grep -q '^hold_mv = ' $${run}hold.txt || { echo "make: $${run}hold.txt gives no hold_mv" >&2; exit 1; }; \
	done
	@for run in $(SNM_RUNS)/*/; do \
	    corner=$$(basename $$run); \
	    hold=$$(sed -n 's/^hold_mv = //p' $${run}hold.txt); \
	    echo "make: drawing the butterfly at $$corner into build/plots/snm_$$corner.png"; \
	    gnuplot -c benches/snm.gp $$run $$corner $$hold build/plots/snm_$$corner.png || exit 1; \
	done

clean:
	rm -rf build

# Hold SNM and compute benches at -40 and 125 C with 1.08 and 1.32 V
# for the tt, ss and ff models, outside CI. Each process takes a locked corner
# of its model and signoff sets the four temperatures and supplies. signoff sim
# fails where a row is missed, so every process runs and the target fails last.
CROSSING_CORNERS := tt ss_hot ff_cold
crossings: gds
	@missed=""; \
	for corner in $(CROSSING_CORNERS); do \
	    echo "make: hold SNM and compute benches of $$corner's models at -40 and 125 C, 1.08 and 1.32 V"; \
	    signoff sim signoff/compute_array.toml snm compute compute_cross --corner $$corner \
	        --at temp=-40,125 --at vdd=1.08,1.32 --out build/crossings/$$corner || missed="$$missed $$corner"; \
	done; \
	test -z "$$missed" || { echo "make: a row is missed or a run failed at the crossings of:$$missed" >&2; exit 1; }
