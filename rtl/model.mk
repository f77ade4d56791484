# =============================================================================================
# model.mk: long records of the real-number model
# =============================================================================================

# make model_sweep PARAMS=FILE; the ideal parameter set where none is given
PARAMS     ?= $(BUILD)/model/ideal_params.txt
UNIT_SIGMA ?= 0.01
LSB_SIGMA  ?= 0.01
MODEL_OUT  ?= $(BUILD)/model/records

MODEL_SOURCES := txdac/model.py txdac/modelrecords.py rtl/txdac_model.sv rtl/tb_txdac_model.sv $(DECODER_RTL)

.PHONY: model_sweep model_montecarlo model_tone6 model_carries model_records

$(BUILD)/model/ideal_params.txt: txdac/model.py
	mkdir -p $(@D)
	$(PYTHON) -m txdac.model --ideal --out $@

# ---------------------------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------------------------

# SFDR of the 128-point record at every odd carrier bin from 1 to 63
model_sweep: $(PARAMS) $(MODEL_SOURCES)
	$(PYTHON) -m txdac.modelrecords sweep --params $(PARAMS) --out $(MODEL_OUT)

# INL and DNL over 1,000 mismatch samples with a fixed seed
model_montecarlo: $(PARAMS) $(MODEL_SOURCES)
	$(PYTHON) -m txdac.modelrecords montecarlo --params $(PARAMS) --out $(MODEL_OUT) \
		--unit-sigma $(UNIT_SIGMA) --lsb-sigma $(LSB_SIGMA)

# the -6 dBFS bin-13 tone
model_tone6: $(PARAMS) $(MODEL_SOURCES)
	$(PYTHON) -m txdac.modelrecords tone6 --params $(PARAMS) --out $(MODEL_OUT)

# glitch energy of every step k to k + 1, the worse direction
model_carries: $(PARAMS) $(MODEL_SOURCES)
	$(PYTHON) -m txdac.modelrecords carries --params $(PARAMS) --out $(MODEL_OUT)

# The model bench at CORNER, then the SFDR at every carrier bin from 1 to 63 and the glitch
# of every step k to k + 1 from its parameters, into build/model/records_CORNER; outside CI
model_records: all
	signoff sim signoff/txdac.toml model --corner $(CORNER) --out $(BUILD)/signoff/records_model
	$(PYTHON) -m txdac.modelrecords records --out $(BUILD)/model/records_$(CORNER) \
		--params $(BUILD)/signoff/records_model/spec/model/$(CORNER)/model_params.txt
