# Datasheet tables, from the values of the whole sign-off run and of one schematic run
DATASHEET_CONFIG := signoff/ustpixel.toml
DATASHEET_OUT := build/datasheet
DATASHEET_TABLES := doc/datasheet_tables.rst
DATASHEET_EXTRACTED ?= build/signoff/ustpixel/spec/values.csv
DATASHEET_EXTRACTED_RUN := make signoff
DATASHEET_CORNERS := tt,slow_hot,slow_hot_low_rc,slow_cold,fast_cold

# the benches whose figures the core bears on beyond the LNA's bias and load
DATASHEET_BENCHES := resp chain wake pdown offset
DATASHEET_SCHEMATIC_RUN := signoff sim $(DATASHEET_CONFIG) $(DATASHEET_BENCHES) \
	--corner $(DATASHEET_CORNERS) --schematic -j 2 --out $(DATASHEET_OUT)/schematic

.PHONY: datasheet

# DATASHEET_EXTRACTED= writes the tables with the extracted column as not run
datasheet: $(DATASHEET_OUT)/schematic/spec/values.csv
	$(PYTHON) tools/datasheet.py $(DATASHEET_CONFIG) --out $(DATASHEET_TABLES) \
		$(if $(DATASHEET_EXTRACTED),--extracted $(DATASHEET_EXTRACTED) --extracted-run "$(DATASHEET_EXTRACTED_RUN)") \
		--schematic $< --schematic-run "$(strip $(DATASHEET_SCHEMATIC_RUN))"

# A missed row must not stop the tables, so the run may fail. The generator then fails on a
# missing or garbled values.csv, and prints a row with no value as not run.
$(DATASHEET_OUT)/schematic/spec/values.csv: $(wildcard circuits/*.sp models/* benches/* ustpixel/*.py signoff/*.toml) | setup
	-$(DATASHEET_SCHEMATIC_RUN)
