#-------------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the revramp macro
#-------------------------------------------------------------------------------
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
KIT_LIB   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RTL       = rtl/revramp_logic.sv
CONFIGS   = $(wildcard signoff/*.toml)
LEVEL    ?= 0.9
CORNER   ?= tt
LEVELS   ?= 64

export TMPDIR ?= /tmp

.PHONY: all rtl logic layout flow test signoff check convert sweep crossings trim-room offset tester overrange clean

all: rtl logic

#---------------------------------------- sequencer views
rtl: build/rtl/revramp_cosim.vvp

build/rtl/revramp_cosim.vvp: rtl/revramp_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic: build/logic/revramp_logic.spice

build/logic/cells.lib: $(KIT_LIB)
	mkdir -p $(@D)
	cp $< $@

build/logic/revramp_logic.json: flow/synth.ys $(RTL) build/logic/cells.lib
	yosys -q -l build/logic/synth.log -s flow/synth.ys

build/logic/revramp_logic.spice: build/logic/revramp_logic.json revramp/gates.py
	$(PYTHON) -m revramp.gates $< $(KIT_SPICE) $@

#---------------------------------------- core layout
layout: build/layout/revramp_core.gds

# Magic goes on after a script error, so the recipe checks for the GDS itself.
build/layout/revramp_core.gds: layout/revramp_core.tcl
	rm -rf $(@D)
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/magic.log 2>&1 < /dev/null
	@grep -i "error" $(@D)/magic.log && exit 1 || true
	test -s $@

#---------------------------------------- stock OpenROAD flow of the sequencer
flow:
	flow/run.sh build/flow

#---------------------------------------- checks
test: all
	$(PYTHON) -m pytest -q tests

signoff: all layout
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

#---------------------------------------- one conversion on the extracted core
# Production trim, then LEVEL at the solved code, at CORNER of benches/studies.toml.
# WORKERS caps the parallel ngspice runs.
convert: all layout
	CONVERT_LEVEL=$(LEVEL) $(if $(WORKERS),CONVERT_WORKERS=$(WORKERS)) \
	  signoff sim benches/studies.toml convert --corner $(CORNER) --samples 0 --out build/convert_$(CORNER)

#---------------------------------------- studies outside CI
# Each prints its figures; the results are recorded in doc/design_notes.rst.
STUDY_CORNERS ?= ss_cold ff_hot

crossings: all layout
	for bench in sources cmfb startup noise oxide powerup; do \
	  signoff sim benches/crossings.toml $$bench --out build/crossings/$$bench || exit 1; \
	done

trim-room: all layout
	for corner in $(STUDY_CORNERS); do \
	  signoff sim benches/studies.toml trim_at_room --corner $$corner --out build/studies/trim_at_room_$$corner || exit 1; \
	done

offset: all layout
	for corner in $(STUDY_CORNERS); do for sign in high low; do \
	  signoff sim benches/studies.toml offset_$$sign --corner $$corner --out build/studies/offset_$${sign}_$$corner || exit 1; \
	done; done

# Tester conversions at the trim codes CODES, at CORNER of STUDY_CONFIG.
STUDY_CONFIG ?= benches/studies.toml
CODES        ?= 4 8

tester: all layout
	TESTER_CODES="$(CODES)" signoff sim $(STUDY_CONFIG) tester --corner $(CORNER) --samples 0 \
	  --out build/studies/tester_$(CORNER)

# Conversions above the range at each of STUDY_CORNERS, at the trim code of
# that corner's sign-off run (OVERRANGE_TRIM_<corner>).
OVERRANGE_TRIM_ss_cold ?= 9
OVERRANGE_TRIM_ff_hot  ?= 6

overrange: all layout
	$(foreach corner,$(STUDY_CORNERS),OVERRANGE_TRIM=$(or $(OVERRANGE_TRIM_$(corner)),8) \
	  signoff sim benches/studies.toml overrange_sweep --corner $(corner) --samples 0 \
	  --out build/studies/overrange_$(corner) &&) true

#---------------------------------------- long DC sweep, outside CI
# About 4 CPU minutes a conversion. WORKERS caps the parallel ngspice runs.
sweep: rtl layout
	SWEEP_LEVELS=$(LEVELS) $(if $(WORKERS),SWEEP_WORKERS=$(WORKERS)) \
	  signoff sim benches/sweep.toml sweep --corner $(CORNER) --samples 0 --out build/studies/sweep_$(CORNER)

clean:
	rm -rf build
