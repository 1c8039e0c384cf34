# Recorded runs, outside CI: each result stands in doc/records.rst with its command
RECORDS := records/records.toml
CROSSED := records/crossed.toml
RECORDS_OUT := build/records
RECORDS_JOBS ?= 2
CROSSED_BENCHES := lna headroom wake resp
TEMPSTEP := records/tempstep.toml

.PHONY: nep-mismatch offset-parts wake-mismatch resp-long avalanche pdown-nodes crossed tempstep fault-model headroom-standin \
	codestep noise-centre stage-bias passive-corners

# NEP on the offset row's 20 samples, over resp's nominal responsivity at the same corner.
# A missed row must not stop a record, so the two runs may fail; the summary fails on
# any sample or figure that is missing.
nep-mismatch: setup
	-signoff sim $(CONFIG) resp --corner $(CORNER) --out $(RECORDS_OUT)/resp_$(CORNER)
	-signoff sim $(RECORDS) nepmc --corner $(CORNER) --samples 20 -j $(RECORDS_JOBS) \
		--at responsivity_mvw=$$($(PYTHON) records/summary.py figure $(RECORDS_OUT)/resp_$(CORNER) resp responsivity_mvw) \
		--out $(RECORDS_OUT)/nep_mismatch_$(CORNER)
	$(PYTHON) records/summary.py nep $(RECORDS_OUT)/nep_mismatch_$(CORNER) --nominal $(RECORDS_OUT)/resp_$(CORNER)

# the offset row's samples, split by block
offset-parts: setup
	-signoff sim $(RECORDS) offsetparts --corner $(CORNER) --samples 20 -j $(RECORDS_JOBS) --out $(RECORDS_OUT)/offset_parts_$(CORNER)
	$(PYTHON) records/summary.py offset $(RECORDS_OUT)/offset_parts_$(CORNER)

# wake on the offset row's samples, so that the output's 1 mV band is judged away from 0 V
wake-mismatch: setup
	-signoff sim $(RECORDS) wake --corner $(CORNER) --samples 20 -j $(RECORDS_JOBS) --out $(RECORDS_OUT)/wake_mismatch_$(CORNER)
	$(PYTHON) records/summary.py wake $(RECORDS_OUT)/wake_mismatch_$(CORNER)

# responsivity from one 200 ns transient against resp's split figure (about an hour)
resp-long: setup
	signoff sim $(RECORDS) resplong --corner $(CORNER) --out $(RECORDS_OUT)/resp_long_$(CORNER)

# the npn13G2 model's avalanche at the detector's emitter current
avalanche: setup
	signoff sim $(RECORDS) avalanche --corner $(CORNER) --out $(RECORDS_OUT)/avalanche_$(CORNER)

# every node of the pixel in power-down at 85 C, and the IBDET gate clamp widened
pdown-nodes: setup
	signoff sim $(RECORDS) pdnodes --corner $(CORNER) --at temp=85 --out $(RECORDS_OUT)/pdown_nodes_$(CORNER)

# the headroom bench with its stand-in at 130 GHz, at 150 GHz and turned by 90 degrees; the
# reading must not move (HEADROOM_FLAGS=--schematic until the core is redrawn)
HEADROOM_FLAGS ?=
headroom-standin: setup
	-signoff sim $(CONFIG) headroom --corner $(CORNER) $(HEADROOM_FLAGS) --out $(RECORDS_OUT)/headroom_base_$(CORNER)
	-signoff sim $(CONFIG) headroom --corner $(CORNER) $(HEADROOM_FLAGS) --at standin_ghz=150 --out $(RECORDS_OUT)/headroom_above_$(CORNER)
	-signoff sim $(CONFIG) headroom --corner $(CORNER) $(HEADROOM_FLAGS) --at standin_phase=90 --out $(RECORDS_OUT)/headroom_turned_$(CORNER)
	for case in base above turned; do \
		value=$$($(PYTHON) records/summary.py figure $(RECORDS_OUT)/headroom_$${case}_$(CORNER) headroom headroom_db) || exit 1; \
		echo "$$case: headroom_db = $$value"; \
	done

# The crossed corners share their temperature and supply with a sign-off corner, so the code
# table would give them that corner's code. Each is calibrated first, and its benches run at the
# code that the rule picks there. pdown sets its own codes. A missed row must not stop the
# record.
CROSSED_CORNERS ?= cross_slow cross_fast
crossed: setup
	for corner in $(CROSSED_CORNERS); do \
		signoff sim $(CROSSED) calib --corner $$corner --out $(RECORDS_OUT)/crossed_calib_$$corner; \
		code=$$($(PYTHON) records/summary.py figure $(RECORDS_OUT)/crossed_calib_$$corner calib code_rule) || exit 1; \
		signoff sim $(CROSSED) $(CROSSED_BENCHES) --corner $$corner --at gain_code=$$code -j $(RECORDS_JOBS) \
			--out $(RECORDS_OUT)/crossed_$$corner; \
		signoff sim $(CROSSED) pdown --corner $$corner --out $(RECORDS_OUT)/crossed_pdown_$$corner; \
	done

# Temperature step: each process end is calibrated at 27 C and run 10 and 20 C either side at
# that code, for the step after which the readout must calibrate again. Warming takes gain
# away (lna, resp) and cooling adds it (headroom), so each bench runs on its own side.
TEMPSTEP_ENDS ?= fast slow
tempstep: setup
	for end in $(TEMPSTEP_ENDS); do \
		signoff sim $(TEMPSTEP) calib --corner $${end}_t27 --out $(RECORDS_OUT)/tempstep_calib_$$end; \
		code=$$($(PYTHON) records/summary.py figure $(RECORDS_OUT)/tempstep_calib_$$end calib code_rule) || exit 1; \
		signoff sim $(TEMPSTEP) lna --corner $${end}_t7,$${end}_t17,$${end}_t27,$${end}_t37,$${end}_t47 \
			--at gain_code=$$code -j $(RECORDS_JOBS) --out $(RECORDS_OUT)/tempstep_lna_$$end; \
		signoff sim $(TEMPSTEP) resp --corner $${end}_t37,$${end}_t47 \
			--at gain_code=$$code -j $(RECORDS_JOBS) --out $(RECORDS_OUT)/tempstep_resp_$$end; \
		signoff sim $(TEMPSTEP) headroom --corner $${end}_t7,$${end}_t17 \
			--at gain_code=$$code -j $(RECORDS_JOBS) --out $(RECORDS_OUT)/tempstep_headroom_$$end; \
	done

# the model bench on a copy of the tree with the planted LNA coil slip, to show which model
# figures it moves (sign-off catches it at lna_gain and never runs the model under it)
FAULT_COPY := $(RECORDS_OUT)/fault_lna_coil
fault-model: setup
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git archive HEAD | tar -x -C $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < $(CURDIR)/tests/faults/lna_coils_swapped.patch
	$(MAKE) -C $(FAULT_COPY) layout model
	cd $(FAULT_COPY) && signoff sim signoff/ustpixel.toml model --corner $(CORNER) --out $(CURDIR)/$(RECORDS_OUT)/fault_model_$(CORNER)

SIGNOFF_CORNERS := tt,slow_hot,slow_hot_low_rc,slow_cold,fast_cold
PASSIVES := records/passives.toml

# VOP - VON and the supply after the largest gain-code step, code 63 to 0 and 0 to 63, at every
# sign-off corner
codestep: setup
	-signoff sim $(RECORDS) codestep --corner $(SIGNOFF_CORNERS) -j $(RECORDS_JOBS) --out $(RECORDS_OUT)/codestep_down
	-signoff sim $(RECORDS) codestep --corner $(SIGNOFF_CORNERS) --at step_up=1 -j $(RECORDS_JOBS) --out $(RECORDS_OUT)/codestep_up

# The calibration at the fast corner with its responsivity taken at the LNA noise's centre
# frequency instead of 140 GHz: the code that each gives.
CENTRE_CORNER ?= fast_cold
noise-centre: setup
	signoff sim $(CONFIG) calib --corner $(CENTRE_CORNER) --out $(RECORDS_OUT)/centre_carrier
	code=$$($(PYTHON) records/summary.py figure $(RECORDS_OUT)/centre_carrier calib code_rule) || exit 1; \
	drive=$$($(PYTHON) records/summary.py centre $(RECORDS_OUT)/centre_carrier/spec/calib/$(CENTRE_CORNER) $$code) || exit 1; \
	signoff sim $(CONFIG) calib --corner $(CENTRE_CORNER) --at carrier_tran=$$drive --out $(RECORDS_OUT)/centre_shifted; \
	for run in carrier shifted; do \
		for name in rdv_kvw code_rule rise_mv; do \
			echo "$$run: $$name = $$($(PYTHON) records/summary.py figure $(RECORDS_OUT)/centre_$$run calib $$name)"; \
		done; \
	done

# one LNA stage's current from its line, four ways, over the resistor corner and temperature
stage-bias: setup
	signoff sim $(PASSIVES) stagebias --corner slow_hot,slow_hot_low_rc,slow_cold,slow_cold_low_rc,tt,fast_cold \
		-j $(RECORDS_JOBS) --out $(RECORDS_OUT)/stage_bias

# lna and resp with each passive corner taken apart from slow_hot's transistors, and at
# slow_cold's transistors with low-resistance, low-capacitance passives
passive-corners: setup
	-signoff sim $(PASSIVES) lna resp --corner slow_hot_typ_rc,slow_hot_low_r,slow_hot_low_c,slow_cold_low_rc \
		-j $(RECORDS_JOBS) --out $(RECORDS_OUT)/passive_corners
