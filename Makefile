# =============================================================================================
# Makefile: build, benches, tests and sign-off of the TX DAC
# =============================================================================================

PYTHON ?= python3
comma  := ,
BUILD  ?= build
CORNER ?= tt_1v20_27C
JOBS   ?= 4

include rtl/rules.mk
include rtl/model.mk

.PHONY: all tables netlists layout timing floorplan sim test signoff pending crossings clean

all: tables cosim netlists layout timing

# ---------------------------------------------------------------------------------------------
# Sizing tables and generated netlists
# ---------------------------------------------------------------------------------------------

tables: $(BUILD)/tables/nmos_tt_1v20_27C.csv

$(BUILD)/tables/nmos_tt_1v20_27C.csv: txdac/tables.py txdac/spice.py signoff/txdac.limits.toml
	$(PYTHON) -m txdac.tables --out $(BUILD)/tables

netlists: spice/txdac_array.sp spice/txdac_analog.sp spice/txdac_clktree.sp rtl/txdac_cell_map.svh

spice/txdac_array.sp: txdac/arraynet.py
	$(PYTHON) -m txdac.arraynet --out $@

spice/txdac_analog.sp: txdac/analognet.py txdac/floorplan.py txdac/arraylayout.py
	$(PYTHON) -m txdac.analognet --out $@

spice/txdac_clktree.sp: txdac/clktreenet.py txdac/floorplan.py txdac/arraylayout.py spice/txdac_latch.sp
	$(PYTHON) -m txdac.clktreenet --out $@

layout: $(BUILD)/gds/txdac_array.gds $(BUILD)/extracted/txdac_array_reduced.spice

$(BUILD)/gds/txdac_array.gds: txdac/arraylayout.py txdac/arraynet.py
	$(PYTHON) -m txdac.arraylayout --out $@

# Magic's extraction through signoff, then fingers merged and shorted dummies dropped
$(BUILD)/extracted/txdac_array_reduced.spice: $(BUILD)/gds/txdac_array.gds txdac/pexreduce.py spice/txdac_array.sp
	signoff extract signoff/txdac_array.toml txdac_array -D extracted= --to $(BUILD)/extracted/magic --out $(BUILD)/signoff/extract
	$(PYTHON) -m txdac.pexreduce --input $(BUILD)/extracted/magic/txdac_array.spice --out $@

# ---------------------------------------------------------------------------------------------
# Decoder's routed block and its clock to sel at the typical, slow and fast Liberty corners
# ---------------------------------------------------------------------------------------------

# The routed block's own clock tree and clock gates lie in the path, so clock to sel is timed
# on the block that the stock flow routes (the logic_flow bench runs the same script).
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/txdac_decoder/base
FLOW_SOURCES := flow/decoder_flow.sh flow/decoder_synth.sh flow/decoder_config.mk flow/decoder.sdc \
                $(wildcard flow/decoder_*.tcl) txdac/insertion.py txdac/flowreport.py txdac/floorplan.py \
                bench/clktree.sp spice/txdac_clktree.sp spice/txdac_latch.sp $(DECODER_RTL)

.PHONY: flow
flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: $(FLOW_SOURCES)
	BUILD=$(BUILD)/flow bash flow/decoder_flow.sh

timing: $(BUILD)/timing/sel_launch.json $(BUILD)/timing/sel_launch.sp

$(BUILD)/timing/sel_launch.json $(BUILD)/timing/sel_launch.sp &: flow/decoder_timing.sh flow/decoder_synth.sh txdac/seltiming.py $(FLOW_RESULTS)/6_final.v
	BUILD=$(BUILD) flow/decoder_timing.sh

# ---------------------------------------------------------------------------------------------
# Floorplan figure
# ---------------------------------------------------------------------------------------------

floorplan: doc/floorplan.png

doc/floorplan.png: txdac/floorplan.py txdac/arraylayout.py
	$(PYTHON) -m txdac.floorplan --plot $@

# avss grid of the drawn array solved at full scale; writes doc/irdrop.rst
.PHONY: irdrop
irdrop: $(BUILD)/tables/nmos_tt_1v20_27C.csv txdac/irdrop.py txdac/arraylayout.py
	$(PYTHON) -m txdac.irdrop --tables $(BUILD)/tables --doc doc/irdrop.rst

# ---------------------------------------------------------------------------------------------
# Main job: SFDR and power at the typical corner, with the spectrum
# ---------------------------------------------------------------------------------------------

sim: all
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m txdac.benches sfdr --plot $(BUILD)/sfdr_$(CORNER).png

# ---------------------------------------------------------------------------------------------
# Production trim and the datasheet's plots
# ---------------------------------------------------------------------------------------------

.PHONY: trim plots

# the five-step search at one corner on the whole circuit as the tester
trim: all
	$(PYTHON) -m txdac.trim --corner $(CORNER)

plots: doc/trim_transfer.png doc/inl_dnl.png doc/glitch_127_128.png doc/model_sfdr.png

doc/trim_transfer.png: txdac/trimtransfer.py txdac/circuit.py txdac/spice.py signoff/txdac.limits.toml $(wildcard spice/*.sp)
	$(PYTHON) -m txdac.trimtransfer --jobs 2 --out $(BUILD)/trimtransfer --plot $@

doc/inl_dnl.png: txdac/nonlinplot.py txdac/linearity.py | all
	signoff sim signoff/txdac.toml linearity --corner $(CORNER) --samples 20 -j 2 --out $(BUILD)/signoff/plot_linearity
	$(PYTHON) -m txdac.nonlinplot --runs $(BUILD)/signoff/plot_linearity/spec/linearity --plot $@

doc/glitch_127_128.png: txdac/glitchplot.py txdac/benches.py txdac/measure.py | all
	signoff sim signoff/txdac.toml glitch --corner $(CORNER) -j 2 --out $(BUILD)/signoff/plot_glitch
	$(PYTHON) -m txdac.glitchplot --run $(BUILD)/signoff/plot_glitch/spec/glitch/$(CORNER) --plot $@

# The model's SFDR against the carrier bin and its glitch against the code at the four corners,
# from parameters of the model bench at each corner; the transistors' bin-13 figures are marked
# (make model_plot SFDR_TT=56.92 SFDR_SS85=54.56 SFDR_SSM40=57.19 SFDR_FF=58.14), and the carry
# sweep of make carry_sweep at ss_1v14_85C where CARRY_SWEEP names its table
.PHONY: model_plot
MODEL_CORNERS = tt_1v20_27C ss_1v14_85C ss_1v14_m40C ff_1v26_m40C
CARRY_SWEEP ?= $(BUILD)/carrysweep/carries_ss_1v14_85C.txt
model_plot: all
	signoff sim signoff/txdac.toml model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) -j 4 --out $(BUILD)/signoff/plot_model
	for corner in $(MODEL_CORNERS); do \
	  $(PYTHON) -m txdac.modelrecords records --params $(BUILD)/signoff/plot_model/spec/model/$$corner/model_params.txt \
	    --out $(BUILD)/model/records_$$corner || exit 1; \
	done
	$(PYTHON) -m txdac.modelrecords plot --out doc/model_sfdr.png \
	  --sweeps $(foreach corner,$(MODEL_CORNERS),$(BUILD)/model/records_$(corner)/sweep.txt) --labels $(MODEL_CORNERS) \
	  --mark tt_1v20_27C 50.781 $(SFDR_TT) --mark ss_1v14_85C 50.781 $(SFDR_SS85) \
	  --mark ss_1v14_m40C 50.781 $(SFDR_SSM40) --mark ff_1v26_m40C 50.781 $(SFDR_FF)
	$(PYTHON) -m txdac.carryplot --plot doc/glitch_carries.png \
	  --model $(foreach corner,$(MODEL_CORNERS),$(corner)=$(BUILD)/model/records_$(corner)/carries.txt) \
	  --transistors ss_1v14_85C=$(CARRY_SWEEP)

# ---------------------------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/txdac.toml

# block benches at the range crossings, outside CI; writes doc/crossings.rst
crossings: all
	$(PYTHON) -m txdac.crossings --jobs $(JOBS) --out $(BUILD)/crossings --doc doc/crossings.rst

# glitch energy of all 63 LSB-to-unary carries on transistors at CORNER, outside CI
.PHONY: carry_sweep
carry_sweep: all
	$(PYTHON) -m txdac.carrysweep --corner $(CORNER) --jobs $(JOBS) --out $(BUILD)/carrysweep

# one slice's clock feedthrough and common-node dip at the code-0, mid-scale and code-255
# output levels, at CORNER, outside CI
.PHONY: slice
slice: all
	$(PYTHON) -m txdac.slicebench --corner $(CORNER) --out $(BUILD)/slice

# one LSB-to-unary carry's glitch, its cells' timing and tails at the code-0, mid-scale and
# code-255 output levels, at CORNER, outside CI
.PHONY: carry
carry: all
	$(PYTHON) -m txdac.carrybench --corner $(CORNER) --out $(BUILD)/carry

pending:
	cat signoff/pending

clean:
	rm -rf $(BUILD)
