# Datasheet tables, the results page's tables, the README's headline table, the model's plots, the tt spectrum and sdm3's tt run
# from a whole sign-off run, outside CI:
# make datasheet RUN="CI, revision 1234abc"

SIGNOFF_SPEC ?= build/signoff/sdm/spec
SIGNOFF_SPEC3 ?= build/signoff/sdm3/spec

.PHONY: datasheet

datasheet: setup
	@test -n "$(RUN)" || { echo 'datasheet: name the run that made $(SIGNOFF_SPEC), e.g. RUN="CI, revision 1234abc"'; exit 1; }
	$(PYTHON) tools/datasheet.py --values $(SIGNOFF_SPEC)/values.csv --run "$(RUN)" --readme doc/results.md
	$(PYTHON) tools/datasheet.py --config signoff/sdm3.toml --values $(SIGNOFF_SPEC3)/values.csv --run "$(RUN)" --readme doc/results.md
	$(PYTHON) tools/datasheet.py --headline README.md --values $(SIGNOFF_SPEC)/values.csv \
		--values3 $(SIGNOFF_SPEC3)/values.csv --run "$(RUN)"
	$(PYTHON) tools/datasheet.py --power doc/datasheet.md --values $(SIGNOFF_SPEC)/values.csv \
		--values3 $(SIGNOFF_SPEC3)/values.csv --run "$(RUN)"
	$(PYTHON) model/plot_model.py --run "$(RUN)" --spec $(SIGNOFF_SPEC)
	$(PYTHON) tools/plot_spectrum.py $(SIGNOFF_SPEC)/modulator/tt doc/plots/spectrum_tt.png \
		--title "Bitstream spectrum, extracted op-amp in the loop, tt, $(RUN)"
	$(PYTHON) tools/plot_sdm3_run.py $(SIGNOFF_SPEC3)/modulator3/tt $(SIGNOFF_SPEC3)/overload3/tt doc/plots/sdm3_run_tt.png \
		--title "sdm3, extracted op-amps, tt, $(RUN)"
