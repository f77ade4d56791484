# =============================================================================================
# rules.mk: decoder logic builds, benches and power estimate
# =============================================================================================

BUILD    ?= build
PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp

DECODER_RTL := rtl/txdac_decoder.sv rtl/txdac_cell_map.svh

.PHONY: cellmap cosim logic_bench logic_reset decoder_power

# ---------------------------------------------------------------------------------------------
# Cell map header
# ---------------------------------------------------------------------------------------------

rtl/txdac_cell_map.svh: txdac/cellmap.py
	$(PYTHON) -m txdac.cellmap $@

cellmap: rtl/txdac_cell_map.svh

# ---------------------------------------------------------------------------------------------
# d_cosim image for ngspice
# ---------------------------------------------------------------------------------------------

$(BUILD)/txdac_decoder_cosim.vvp: rtl/txdac_decoder_cosim.sv $(DECODER_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Irtl -s txdac_decoder_cosim -o $@ rtl/txdac_decoder_cosim.sv rtl/txdac_decoder.sv

cosim: $(BUILD)/txdac_decoder_cosim.vvp

# ---------------------------------------------------------------------------------------------
# Logic bench and reset test
# ---------------------------------------------------------------------------------------------

$(BUILD)/logic/tb_txdac_decoder.vvp: rtl/tb_txdac_decoder.sv $(DECODER_RTL) rtl/txdac_model.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Irtl -s tb_txdac_decoder -o $@ rtl/tb_txdac_decoder.sv rtl/txdac_decoder.sv rtl/txdac_model.sv

# ideal parameter set of the model that the logic bench wraps, as the model's input
$(BUILD)/logic/model_ideal.txt: txdac/model.py
	mkdir -p $(@D)
	$(PYTHON) -m txdac.model --ideal --model-input --out $@

logic_bench: $(BUILD)/logic/tb_txdac_decoder.vvp $(BUILD)/logic/model_ideal.txt
	$(VVP) -n $< +model_input=$(BUILD)/logic/model_ideal.txt

logic_reset: $(DECODER_RTL)
	$(PYTHON) -m txdac.logic_reset --build $(BUILD)/logic

# ---------------------------------------------------------------------------------------------
# Power of the routed block at 500 MHz
# ---------------------------------------------------------------------------------------------

decoder_power: $(BUILD)/flow/results/ihp-sg13g2/txdac_decoder/base/6_final.v
	BUILD=$(BUILD) FLOW_WORK=$(BUILD)/flow flow/decoder_power.sh
