PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
COMBINED := $(PDK_ROOT)/$(PDK)/libs.tech/combined
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS := lna efp_quad trim_dac lo_buffer opamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
KIT := build/kit/tt.spice build/kit/ss.spice build/kit/ff.spice
CROSSED_KIT := build/kit/ss_rclow.spice build/kit/ff_rchigh.spice build/kit/sf.spice build/kit/fs.spice

.PHONY: all setup netlist kit layout merged blocks crossed whole whole_mismatch logic model_rc_low rejection_offsets test plots layout_plot clean datasheet_runs

all: netlist kit

netlist: $(NETLISTS)

kit: $(KIT)

# leaf cells from xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat $(@D)/$*.log; exit 1; }

# kit corners for the block decks in benches/blocks, in the order signoff loads them
build/kit/tt.spice: CORNER = tt
build/kit/tt.spice: RESCAP = nom typical__cap_typical
build/kit/ss.spice: CORNER = ss
build/kit/ss.spice: RESCAP = high high__cap_high
build/kit/ff.spice: CORNER = ff
build/kit/ff.spice: RESCAP = low low__cap_low
build/kit/ss_rclow.spice: CORNER = ss
build/kit/ss_rclow.spice: RESCAP = low low__cap_low
build/kit/ff_rchigh.spice: CORNER = ff
build/kit/ff_rchigh.spice: RESCAP = high high__cap_high
build/kit/sf.spice: CORNER = sf
build/kit/sf.spice: RESCAP = nom typical__cap_typical
build/kit/fs.spice: CORNER = fs
build/kit/fs.spice: RESCAP = nom typical__cap_typical
$(KIT) $(CROSSED_KIT): Makefile
	@mkdir -p $(@D)
	@set -- $(RESCAP); { \
	  echo '* kit models at $(CORNER), written by make'; \
	  echo '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1'; \
	  echo '.include $(COMBINED)/continuous/parameters_fet_$(CORNER).spice'; \
	  echo ".include $(COMBINED)/continuous/parameters_res_$$1.spice"; \
	  echo ".include $(COMBINED)/continuous/parameters_cap_$$1.spice"; \
	  for m in global fet bjt diodes resistors capacitors; do echo ".include $(COMBINED)/continuous/models_$$m.spice"; done; \
	  echo '.include $(COMBINED)/corners/$(CORNER).spice'; \
	  echo '.include $(COMBINED)/corners/$(CORNER)/specialized_cells.spice'; \
	  echo ".include $(COMBINED)/rescap/res_$$2.spice"; \
	  echo ".include $(COMBINED)/rescap/res_$$2__lin.spice"; \
	} > $@

# drawn core; magic reads a cell from disk before it makes a new one, so the old views go first
LAYOUTS := build/layout/efp_quad.gds build/layout/trim_dac.gds
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.tcl
	rm -rf build/layout
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout.log 2>&1
	@for gds in $(LAYOUTS); do test -s $$gds || { cat build/layout.log; exit 1; }; done

# finger-merged extraction of the quad, which the whole-chain benches simulate; signoff checks
# that it matches the schematic and keeps Magic's wiring capacitance
merged: build/merged/efp_quad.spice

build/merged/efp_quad.spice: $(LAYOUTS) build/xschem/efp_quad.spice scripts/merge_fingers.py
	signoff extract signoff/core.toml efp_quad > build/extract.log 2>&1 || { cat build/extract.log; exit 1; }
	@mkdir -p $(@D)
	$(PYTHON) scripts/merge_fingers.py build/extracted/efp_quad.spice $@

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
CROSSED_DECKS := lna_ac efp_quad_tran trim_dac_dc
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
	bash scripts/setup.sh

# main job: the whole chain at typical, both lo frequencies
whole: setup netlist layout merged
	signoff sim signoff/devrix.toml whole --corner tt_1v80_27c

# recorded run, not in CI: the whole chain at tt for three seeded mismatch draws, against the
# short mismatch benches
whole_mismatch: setup netlist layout merged
	signoff sim signoff/devrix.toml whole --corner tt_1v80_27c --samples 3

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
	signoff extract signoff/core.toml trim_dac > build/extract_trim_dac.log 2>&1 || { cat build/extract_trim_dac.log; exit 1; }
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
	      sed -e 1d -e "s#^.include spice/#.include $(CURDIR)/spice/#" -e "s/ ib_off 20u/ ib_off $${current}u/" -e "s/ ib_on 20u/ ib_on $${current}u/" benches/tia_loop.sp; \
	    } > $$run/tia_loop.sp; \
	    cp $(PDK_ROOT)/$(PDK)/libs.tech/combined/spinit $$run/.spiceinit; \
	    (cd $$run && ngspice -b tia_loop.sp > tia_loop.log 2>&1) || { echo "$$corner tia_loop at $$current uA failed"; status=1; }; \
	    grep -E '^(phase_margin_deg|cm_phase_margin_deg|tail_margin_v) +=' $$run/tia_loop.log | sed "s/^/$$corner tia_loop ib=$${current}u /"; \
	  done; \
	done; exit $$status
