# Block benches and the long whole-circuit runs, one run folder each, at
# one corner, outside CI
#   make block-s9_gate CORNER=ss_cold [VDD=1.05 VDD_LOGIC=1.32]
#   make run-restart CORNER=ss_cold
#   make run-pump CORNER=tt PARAMS="tmax=0.5n" TAG=half_step

CORNER ?= tt
BLOCK_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

corner_tt      := tt typ typ 27 1.0 1.2
corner_ss_cold := ss wcs bcs -40 0.95 1.08
corner_ss_hot  := ss wcs bcs 85 0.95 1.08
corner_ff_hot  := ff bcs wcs 85 1.05 1.32

# crossings: passives against transistors
corner_ss_cold_passive := ss bcs wcs -40 0.95 1.08
corner_ff_hot_passive  := ff wcs bcs 85 1.05 1.32

# crossings: fast devices at the cold end with the highest supplies
corner_ff_cold := ff bcs wcs -40 1.05 1.32

BLOCK_CELLS := $(filter-out cells/core.sp cells/hamcap.sp,$(wildcard cells/*.sp))

block-sequencer: seq
run-%: seq ; @$(call run_deck,benches/$*.sp,$*)
block-%: ; @$(call run_deck,benches/blocks/$*.sp,$*)

# run_deck: the deck behind the corner's models, every cell and the
# corner's temperature and supplies
define run_deck
set -- $(corner_$(CORNER)); \
folder=build/blocks/$(2)_$(CORNER)$(if $(VDD),_$(VDD))$(if $(TAG),_$(TAG)); mkdir -p $$folder; rm -f $$folder/*.dat $$folder/*.raw; \
cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$folder/; \
{ echo "* $(2) at $(CORNER)"; \
  echo ".lib $(BLOCK_MODELS)/cornerMOSlv.lib mos_$$1"; \
  echo ".lib $(BLOCK_MODELS)/cornerMOShv.lib mos_$$1"; \
  echo ".lib $(BLOCK_MODELS)/cornerRES.lib res_$$2"; \
  echo ".lib $(BLOCK_MODELS)/cornerCAP.lib cap_$$3"; \
  echo ".lib $(BLOCK_MODELS)/cornerDIO.lib dio_tt"; \
  echo ".lib $(BLOCK_MODELS)/cornerHBT.lib hbt_$$2"; \
  echo ".include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
  for cell in $(BLOCK_CELLS); do echo ".include $(CURDIR)/$$cell"; done; \
  echo ".temp $$4"; \
  tail -n +2 $(1) | sed -e "s#\$$ROOT#$(CURDIR)#g" -e '/^\.end$$/d'; \
  echo ".param vdd=$(or $(VDD),$$5) vdd_logic=$(or $(VDD_LOGIC),$$6) $(PARAMS)"; echo ".end"; \
} > $$folder/run.sp; \
(cd $$folder && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1); \
echo "block = $(2) corner = $(CORNER)"; \
if [ -f $$folder/$(2).dat ]; then $(PYTHON) -m hamcap.measure $(2) $$folder; \
else grep -E '^[a-z0-9_]+ += ' $$folder/run.log || { tail -5 $$folder/run.log; false; }; fi
endef
