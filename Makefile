PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
COMBINED := $(PDK_ROOT)/$(PDK)/libs.tech/combined
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS := lna efp_quad trim_dac lo_buffer opamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BLOCK_TOP := build/top/devrix_blocks.spice
KIT := build/kit/tt.spice build/kit/ss.spice build/kit/ff.spice
CROSSED_KIT := build/kit/ss_rclow.spice build/kit/ff_rchigh.spice build/kit/sf.spice build/kit/fs.spice
MERGED_CELLS := efp_quad trim_dac
# the ladder's nets are static while the chain runs, so its wiring is merged to ground
MERGE_FLAGS_trim_dac := --static vss

# corner of the whole-chain runs, one of the lock's; the first in the limits file is typical
LIMITS := signoff/devrix.limits.toml
CORNERS := $(shell awk -F'"' '/^\[\[/ {corner = ($$0 == "[[corner]]")} corner && /^name *=/ {print $$2}' $(LIMITS))
CORNER := $(firstword $(CORNERS))

ifneq ($(filter whole whole_mismatch,$(MAKECMDGOALS)),)
ifeq ($(CORNERS),)
$(error no corner names could be read from $(LIMITS))
endif
ifneq ($(words $(CORNER)) $(words $(filter $(CORNERS),$(CORNER))),1 1)
$(error unknown corner '$(CORNER)'; the corners of $(LIMITS) are $(CORNERS))
endif
endif

# steps build in a staging folder and move into place on success, so a failure keeps the last good
# output; the failure shows the end of the step's log
STAGING := build/staging
fail = { echo "$(1) failed, last lines of $(2):"; tail -n 30 $(2); exit 1; }

.PHONY: all setup netlist kit layout merged blocks crossed whole whole_mismatch logic model_rc_low rejection_offsets trim_draws im2_windows test plots layout_plot clean datasheet_runs

all: netlist kit

netlist: $(NETLISTS) $(BLOCK_TOP)

kit: $(KIT)

# leaf cells from xschem
build/xschem/%.spice: xschem/%.sch
	@echo "netlist: $* from $< (log $(@D)/$*.log)"
	@rm -rf $(STAGING)/xschem/$*
	@mkdir -p $(@D) $(STAGING)/xschem/$* $(HOME)/.xschem
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(STAGING)/xschem/$* $< > $(@D)/$*.log 2>&1 \
	  || $(call fail,netlist $*,$(@D)/$*.log)
	@grep -q '^\.subckt $* ' $(STAGING)/xschem/$*/$*.spice || { echo "no subcircuit $* in the netlist"; $(call fail,netlist $*,$(@D)/$*.log); }
	@mv $(STAGING)/xschem/$*/$*.spice $@ && rm -rf $(STAGING)/xschem/$*

# the chain's top level with its blocks apart, for the plain match deck; the model's block decks
# derive it again at run time, and the match bench fails when this copy is stale
$(BLOCK_TOP): spice/devrix.spice devrix/match.py devrix/blocks.py
	@mkdir -p $(@D)
	@$(PYTHON) -m devrix.blocks $@

# kit corners for the block decks in benches/blocks, in the order signoff loads them
build/kit/tt.spice: PROCESS = tt
build/kit/tt.spice: RESCAP = nom typical__cap_typical
build/kit/ss.spice: PROCESS = ss
build/kit/ss.spice: RESCAP = high high__cap_high
build/kit/ff.spice: PROCESS = ff
build/kit/ff.spice: RESCAP = low low__cap_low
build/kit/ss_rclow.spice: PROCESS = ss
build/kit/ss_rclow.spice: RESCAP = low low__cap_low
build/kit/ff_rchigh.spice: PROCESS = ff
build/kit/ff_rchigh.spice: RESCAP = high high__cap_high
build/kit/sf.spice: PROCESS = sf
build/kit/sf.spice: RESCAP = nom typical__cap_typical
build/kit/fs.spice: PROCESS = fs
build/kit/fs.spice: RESCAP = nom typical__cap_typical
$(KIT) $(CROSSED_KIT): Makefile
	@mkdir -p $(@D)
	@set -- $(RESCAP); { \
	  echo '* kit models at $(PROCESS), written by make'; \
	  echo '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1'; \
	  echo '.include $(COMBINED)/continuous/parameters_fet_$(PROCESS).spice'; \
	  echo ".include $(COMBINED)/continuous/parameters_res_$$1.spice"; \
	  echo ".include $(COMBINED)/continuous/parameters_cap_$$1.spice"; \
	  for m in global fet bjt diodes resistors capacitors; do echo ".include $(COMBINED)/continuous/models_$$m.spice"; done; \
	  echo '.include $(COMBINED)/corners/$(PROCESS).spice'; \
	  echo '.include $(COMBINED)/corners/$(PROCESS)/specialized_cells.spice'; \
	  echo ".include $(COMBINED)/rescap/res_$$2.spice"; \
	  echo ".include $(COMBINED)/rescap/res_$$2__lin.spice"; \
	} > $@

# drawn core
# magic reads a cell from disk before it makes a new one, so the script runs in an empty staging
# folder, where it writes build/layout of its own. Input comes from /dev/null because magic stops at
# its prompt when the script fails.
LAYOUTS := build/layout/efp_quad.gds build/layout/trim_dac.gds
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.tcl
	@echo "layout: magic draws $(notdir $(LAYOUTS)) from $< (log build/layout.log)"
	@rm -rf $(STAGING)/layout
	@mkdir -p $(STAGING)/layout
	@(cd $(STAGING)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl) < /dev/null > build/layout.log 2>&1 \
	  || $(call fail,layout,build/layout.log)
	@for gds in $(LAYOUTS); do test -s $(STAGING)/layout/$$gds || { echo "no $$gds written"; $(call fail,layout,build/layout.log); }; done
	@rm -rf build/layout && mv $(STAGING)/layout/build/layout build/layout && rm -rf $(STAGING)/layout

# finger-merged extraction of the cells that the whole-chain benches simulate; signoff checks
# that each matches its schematic and keeps Magic's wiring capacitance
merged: $(MERGED_CELLS:%=build/merged/%.spice)

build/merged/%.spice: $(LAYOUTS) build/xschem/%.spice scripts/merge_fingers.py
	@echo "extraction: $* from build/layout/$*.gds, then its fingers merged (log build/extract_$*.log)"
	@rm -rf $(STAGING)/extracted/$*
	@mkdir -p $(STAGING)/extracted/$* build/extracted $(@D)
	@signoff extract signoff/core.toml $* --to $(STAGING)/extracted/$* > build/extract_$*.log 2>&1 \
	  || $(call fail,extraction of $*,build/extract_$*.log)
	@$(PYTHON) scripts/merge_fingers.py $(MERGE_FLAGS_$*) $(STAGING)/extracted/$*/$*.spice $(STAGING)/extracted/$*/merged.spice >> build/extract_$*.log 2>&1 \
	  || $(call fail,finger merge of $*,build/extract_$*.log)
	@mv $(STAGING)/extracted/$*/merged.spice $@
	@mv $(STAGING)/extracted/$*/* build/extracted/ && rm -rf $(STAGING)/extracted/$*

# block decks at every corner, each in a run folder of its own
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)
blocks: netlist kit
	@for corner in tt ss ff; do \
	  case $$corner in tt) temp=27 supply=1.8;; ss) temp=-30 supply=1.7;; ff) temp=85 supply=1.9;; esac; \
	  for deck in $(BLOCK_DECKS); do \
	    name=$$(basename $$deck .sp); folder=build/blocks/$$corner/$$name; \
	    bash scripts/block_deck.sh $$deck $$folder $$corner $$temp $$supply || { echo "$$corner $$name failed"; exit 1; }; \
	    echo "$$corner $$name: $$folder/$$name.log"; \
	  done; \
	done

# each block's shortest bench once at the six crossed corners, outside CI
# block decks get a kit file per corner, and the signoff benches run through signoff/crossed.toml
CROSSED := ss_1v70_m30c_rclow:ss_rclow:-30:1.7 ff_1v70_85c:ff:85:1.7 ff_1v90_85c_rchigh:ff_rchigh:85:1.9 \
           ss_1v70_85c:ss:85:1.7 sf_1v80_27c:sf:27:1.8 fs_1v80_27c:fs:27:1.8
CROSSED_DECKS := lna_ac efp_quad_tran
CROSSED_BENCHES := tia_loop tia_startup lo_phase
crossed: netlist $(CROSSED_KIT) build/kit/ss.spice build/kit/ff.spice
	@status=0; for entry in $(CROSSED); do \
	  set -- $$(echo $$entry | tr : ' '); corner=$$1; kit=$$2; temp=$$3; supply=$$4; \
	  for name in $(CROSSED_DECKS); do \
	    folder=build/crossed/$$corner/$$name; \
	    bash scripts/block_deck.sh benches/blocks/$$name.sp $$folder $$kit $$temp $$supply || { echo "$$corner $$name failed"; status=1; }; \
	    echo "$$corner $$name: $$folder/$$name.log"; \
	  done; \
	  for bench in $(CROSSED_BENCHES); do \
	    log=build/crossed/$$corner/$$bench.log; \
	    signoff sim signoff/crossed.toml $$bench --corner $$corner > $$log 2>&1 || { echo "$$corner $$bench failed"; status=1; }; \
	    grep "^$$bench $$corner" $$log || { echo "$$corner $$bench printed no figures"; status=1; }; \
	  done; \
	done; exit $$status

setup:
	@echo "set-up: tools, PDK, flow scripts and python packages"
	@PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) bash scripts/setup.sh

# progress line of the whole-chain transients
whole_runs = @echo "whole chain at $(CORNER): $(1), about 3 minutes a run on one core"

# main job: the whole chain at one corner, both lo frequencies
whole: setup netlist layout merged
	$(call whole_runs,two transients at f_lo 927 and 958 MHz)
	signoff sim signoff/devrix.toml whole --corner $(CORNER)

# recorded run, not in CI: the whole chain at one corner for three seeded mismatch draws, against
# the short mismatch benches
whole_mismatch: setup netlist layout merged
	$(call whole_runs,five transients (nominal at f_lo 927 and 958 MHz and three mismatch draws at 958 MHz))
	signoff sim signoff/devrix.toml whole --corner $(CORNER) --samples 3

# control logic: the Icarus bench, then the stock flow on sky130hd
logic: setup
	SIGNOFF_DIR=$(CURDIR)/build/logic_sim $(PYTHON) -m devrix.logic_sim
	SIGNOFF_DIR=$(CURDIR)/build/logic_flow $(PYTHON) -m devrix.logic_flow

# recorded run, not in CI: the model's rejection with Rm, Cm, Rf and Cf at 0.8 of nominal, from the
# model bench's runs of the last signoff run
model_rc_low:
	$(PYTHON) scripts/model_rc_low.py

# recorded run, not in CI: whole-chain rejection at 25, 45 and 65 MHz below the LO against the model,
# on the header and netlist of the model bench's tt run
rejection_offsets:
	$(PYTHON) scripts/rejection_offsets.py

# recorded run, not in CI: three seeded draws at tt, each trimmed by the model and run as a two-tone
# transient on the transistors at the model's code pair, two at a time
trim_draws: netlist layout merged
	$(PYTHON) scripts/trim_draws.py

# recorded run, not in CI: two consecutive fit windows of the two-tone bench at codes (64, 64),
# (127, 127) and (127, 0), tt on the extracted chain, two runs side by side; RELTOL=1e-4 runs them
# with a tighter ngspice tolerance into build/im2_windows_reltol
im2_windows: netlist kit layout merged
	$(PYTHON) scripts/im2_windows.py $(if $(RELTOL),build/im2_windows_reltol --reltol $(RELTOL))

# unit tests, then every sign-off configuration; SIGNOFF FAIL fails the target
test: setup netlist layout merged
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# datasheet plots from the tt runs of the last signoff run
plots:
	$(PYTHON) scripts/plots.py

# picture of the drawn core
layout_plot: $(LAYOUTS)
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -r scripts/layout_plot.py > build/layout_plot.log 2>&1

clean:
	rm -rf build

# recorded run, not in CI: the datasheet's block supply currents, bias pins, LO drive and TIA response
# at the three corners, and the LNA and TIA loop figures against their bias currents
DATASHEET_CORNERS := tt:27:1.8 ss:-30:1.7 ff:85:1.9
LNA_CURRENTS := 70 85 100 115 130
TIA_CURRENTS := 14 17 20 23 26
datasheet_runs: netlist kit layout merged
	@status=0; for entry in $(DATASHEET_CORNERS); do \
	  set -- $$(echo $$entry | tr : ' '); corner=$$1; temp=$$2; supply=$$3; folder=build/datasheet/$$corner; \
	  for deck in supply tia_response; do \
	    bash scripts/block_deck.sh benches/$$deck.sp $$folder/$$deck $$corner $$temp $$supply || { echo "$$corner $$deck failed"; status=1; }; \
	    grep -E '^[a-z0-9_]+ = ' $$folder/$$deck/$$deck.log | sed "s/^/$$corner $$deck /"; \
	  done; \
	  for current in $(LNA_CURRENTS); do \
	    mkdir -p $$folder/decks; sed "s/^iib vdd ib 100u/iib vdd ib $${current}u/" benches/blocks/lna_ac.sp > $$folder/decks/lna_ac.sp; \
	    bash scripts/block_deck.sh $$folder/decks/lna_ac.sp $$folder/lna_$$current $$corner $$temp $$supply || { echo "$$corner lna at $$current uA failed"; status=1; }; \
	    grep -E '^(s11_db_max|gm_p_942_ms|i\(vtankp\)|v\(ib\)) +=' $$folder/lna_$$current/lna_ac.log | sed "s/^/$$corner lna_ac ib=$${current}u /"; \
	  done; \
	  for current in $(TIA_CURRENTS); do \
	    run=$$folder/tia_loop_$$current; mkdir -p $$run; \
	    { echo "devrix tia loop gain at $$current uA a tia"; \
	      for file in build/kit/$$corner.spice build/merged/efp_quad.spice build/xschem/opamp.spice; do echo ".include $(CURDIR)/$$file"; done; \
	      echo ".temp $$temp"; echo ".param vdd=$$supply"; \
	      sed -e 1d -e "s#^.include spice/#.include $(CURDIR)/spice/#" -e "s#^.include benches/#.include $(CURDIR)/benches/#" -e "s/ ib_off 20u/ ib_off $${current}u/" -e "s/ ib_on 20u/ ib_on $${current}u/" benches/tia_loop.sp; \
	    } > $$run/tia_loop.sp; \
	    cp $(PDK_ROOT)/$(PDK)/libs.tech/combined/spinit $$run/.spiceinit; \
	    (cd $$run && ngspice -b tia_loop.sp > tia_loop.log 2>&1) || { echo "$$corner tia_loop at $$current uA failed"; status=1; }; \
	    grep -E '^(phase_margin_deg|cm_phase_margin_deg|tail_margin_v) +=' $$run/tia_loop.log | sed "s/^/$$corner tia_loop ib=$${current}u /"; \
	  done; \
	done; exit $$status
