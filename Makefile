# Split-SL compute array

CELLS := bitcell_sl bitcell_plain
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl layout/cells/*.tcl)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all gds tools test unit signoff sizing-first clean

all: gds

gds: $(GDS)

# Stop early, naming the tool or kit file that is missing
tools:
	@for tool in magic klayout netgen ngspice tclsh signoff; do \
	    command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "make: the kit's Magic startup file $(MAGICRC) is missing" >&2; exit 1; }

build/gds/%.gds: $(LAYOUT_SOURCES) | tools
	@mkdir -p build/gds build/log
	@echo "make: drawing $*"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl $* build/gds \
	    > build/log/$*.log 2>&1 </dev/null || { cat build/log/$*.log >&2; echo "make: Magic failed on $*" >&2; exit 1; }
	@grep "^build.tcl:" build/log/$*.log
	@test -f $@ || { echo "make: Magic wrote no $@" >&2; exit 1; }

test: unit signoff

unit: gds
	tclsh tests/run.tcl

signoff: gds
	signoff run signoff/compute_array.toml

# Rerun the first-size check decks in their own run folder
FIRST_DECKS := stack_tt stack_ss stack_ff rbl_cap_tt discharge_tt core_tt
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

clean:
	rm -rf build
