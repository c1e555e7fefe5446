# NIPSY build and verification

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CORNER ?= tt

.PHONY: all netlists test pytest signoff pending loop loop-two-run loop-behavioural ring ring-sweep counter review-r1 review-r4 review-r5 review-r6 review-r8 review-r12 review-r23 crossings blocks model logic layout datasheet clean

all: netlists

netlists: $(NETLISTS)

# Give xschem a home folder of its own, since HOME may be empty
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The whole closed loop on transistors at one corner, from preset codes with a phase error (outside sign-off)
loop: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --whole

# The sign-off's two runs at one corner: the transistor run started in lock and the settling run
loop-two-run: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py

loop-behavioural:
	$(PYTHON) benches/loop_behavioural.py

# Review benches, one corner at a time
# The divider at every band's vctrl ends against the whole core's own ring (about 70 to 100 minutes)
review-r4: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/divider.py

review-r5: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --suppress-at 36

review-r6: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --trim 20

# PFD gain, offset and arm margins with the pump held, at N = 24, 27 and 30
review-r12: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/pfd_gain.py

# The ring with every block that loads it against the whole core, both held in the loop's band (about 8 minutes)
review-r23: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/deck_agreement.py

# The ring at 0.6, 1.2 and 1.8 V with what sign-off leaves out: tuning, K_v, swing, Vce, the temperature check and the vctrl step (3 to 4 minutes)
ring: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/ring.py --vctrl 0.6,1.2,1.8

# Every band at five vctrl points, with K_v at the search point and the fractional slope (outside sign-off)
ring-sweep: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/ring.py

# tspc_div at each ratio's divided rate and 5 % above, clocked through cml2cmos's output stage (about 3 minutes)
counter: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/counter.py

review-r8: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/ring.py
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/out_buf.py

# Reference swept around the ring edge at the mux, pump held, N = 30, 27 and 24
review-r1: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/mux_sweep.py

# Each block's shortest bench at the four crossing cases of benches/spice.py, outside sign-off
CROSSINGS := ss_cold ff_hot_low ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES := bias ref_buf sampler pump sel_gen out_buf ring divider counter

crossings: netlists
	@mkdir -p build/crossings
	@status=0; for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do \
	  quick=; case $$b in ring|divider) quick=--quick;; esac; \
	  echo "crossing $$c: $$b"; \
	  SIGNOFF_CORNER=$$c $(PYTHON) benches/$$b.py $$quick > build/crossings/$$c.$$b.log 2>&1 \
	    || { echo "  $$b failed at $$c, see build/crossings/$$c.$$b.log"; status=1; }; \
	done; done; exit $$status

# Tests, then the whole sign-off and what it leaves open
test: netlists pytest signoff

pytest:
	$(PYTHON) -m pytest tests -q

signoff: netlists
	signoff run signoff/nipsy.toml; status=$$?; $(MAKE) -s pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Controller around the core model, and the reset test
logic:
	$(PYTHON) benches/logic.py

# Core model parameters from block runs at one corner, into model/params_$(CORNER).svh
blocks: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/blocks.py

# Controller and core model at N = 24, 27 and 30, with model/params_$(CORNER).svh
model:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/model.py

# Parts of the specification not built yet
layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
