# Datasheet plots: each target runs its benches on the extracted core and writes one PNG to doc/plots/
PLOTS := records/plots.toml
PLOTS_OUT := build/plots
# Each recipe runs one simulation at a time, so `make -j2 plots` keeps two going.
PLOTS_JOBS ?= 1
PLOTS_CORNERS := tt slow_hot slow_hot_low_rc slow_cold fast_cold
PLOTS_LEVELS := -70 -60 -50
PLOTS_TOOL := $(PYTHON) tools/plots.py
comma := ,
space := $(empty) $(empty)
PLOTS_CORNER_LIST := $(subst $(space),$(comma),$(PLOTS_CORNERS))

# A resp run is kept while nothing it reads has changed, so plot-noise and plot-power share
# the one at tt and -60 dBm.
PLOTS_RESP_INPUTS := benches/resp.sp benches/fixture.sp benches/post.py $(wildcard circuits/*.sp models/*.lib \
	layout/*.py ustpixel/*.py) signoff/ustpixel.toml signoff/ustpixel.limits.toml build/gds/core.gds
plots_resp = $(foreach level,$(2),$(PLOTS_OUT)/resp/$(1)/$(level)dbm/done)

.PHONY: plots plot-lna plot-calib plot-noise plot-wake plot-power plot-kick

plots: plot-lna plot-calib plot-noise plot-wake plot-power plot-kick

build/gds/core.gds: layout/core.py layout/pcells.py | setup
	$(PYTHON) layout/core.py

# A missed row must not stop a plot, so the run may fail; the stamp needs the run's responsivity.
$(PLOTS_OUT)/resp/%/done: $(PLOTS_RESP_INPUTS) | setup
	-signoff sim $(CONFIG) resp --corner $(patsubst %/,%,$(dir $*)) --at prf_dbm=$(patsubst %dbm,%,$(notdir $*)) --out $(@D)
	$(PYTHON) records/summary.py figure $(@D) resp responsivity_mvw
	touch $@

PLOTS_LNA_RUN := signoff sim $(CONFIG) lna --corner $(PLOTS_CORNER_LIST)
PLOTS_CALIB_RUN := signoff sim $(CONFIG) calib --corner $(PLOTS_CORNER_LIST)
PLOTS_NOISE_RUN := signoff sim $(PLOTS) noisespec --corner $(PLOTS_CORNER_LIST)
PLOTS_WAKE_RUN := signoff sim $(CONFIG) wake --corner tt
PLOTS_KICK_RUN := signoff sim $(CONFIG) kick --corner fast_cold

plot-lna: setup build/gds/core.gds
	-$(PLOTS_LNA_RUN) -j $(PLOTS_JOBS) --out $(PLOTS_OUT)/lna
	$(PLOTS_TOOL) lna $(PLOTS_OUT)/lna --out doc/plots/lna_gain.png --command "$(PLOTS_LNA_RUN)"

plot-calib: setup build/gds/core.gds
	-$(PLOTS_CALIB_RUN) -j $(PLOTS_JOBS) --out $(PLOTS_OUT)/calib
	$(PLOTS_TOOL) calib $(PLOTS_OUT)/calib --out doc/plots/calib_code.png --command "$(PLOTS_CALIB_RUN)"

plot-noise: setup build/gds/core.gds $(foreach corner,$(PLOTS_CORNERS),$(call plots_resp,$(corner),-60))
	-$(PLOTS_NOISE_RUN) -j $(PLOTS_JOBS) --out $(PLOTS_OUT)/noise
	$(PLOTS_TOOL) noise $(PLOTS_OUT)/noise --resp $(PLOTS_OUT)/resp --out doc/plots/noise_nep.png \
		--command "$(PLOTS_NOISE_RUN); signoff sim $(CONFIG) resp --corner CORNER --at prf_dbm=-60, one run a corner"

plot-kick: setup build/gds/core.gds
	-$(PLOTS_KICK_RUN) --out $(PLOTS_OUT)/kick
	$(PLOTS_TOOL) kick $(PLOTS_OUT)/kick --out doc/plots/kick_fast_cold.png --command "$(PLOTS_KICK_RUN)"

plot-wake: setup build/gds/core.gds
	-$(PLOTS_WAKE_RUN) --out $(PLOTS_OUT)/wake
	$(PLOTS_TOOL) wake $(PLOTS_OUT)/wake --out doc/plots/wake_tt.png --command "$(PLOTS_WAKE_RUN)"

# the model's curve, with the parameters that its bench fits at tt
PLOTS_MODEL_RUN := signoff sim $(CONFIG) model --corner tt
$(PLOTS_OUT)/model/done: $(PLOTS_RESP_INPUTS) benches/model.py models/ustpixel.va | setup model
	-$(PLOTS_MODEL_RUN) --out $(@D)
	touch $@

$(PLOTS_OUT)/model_tt.csv: $(PLOTS_OUT)/model/done tools/model_curve.py
	$(PYTHON) tools/model_curve.py $(PLOTS_OUT)/model/spec/model/tt --csv $@

plot-power: setup build/gds/core.gds $(call plots_resp,tt,$(PLOTS_LEVELS)) $(PLOTS_OUT)/model_tt.csv
	$(PLOTS_TOOL) power $(foreach level,$(PLOTS_LEVELS),$(PLOTS_OUT)/resp/tt/$(level)dbm) --csv $(PLOTS_OUT)/power_tt.csv --out doc/plots/power_tt.png \
		--curve "Verilog-A model, fitted at tt ($(PLOTS_MODEL_RUN))=$(PLOTS_OUT)/model_tt.csv" \
		--command "signoff sim $(CONFIG) resp --corner tt --at prf_dbm=LEVEL, one run at each LEVEL of $(PLOTS_LEVELS) dBm"
