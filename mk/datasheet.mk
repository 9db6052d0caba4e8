# Datasheet tables, the README's results table, the model's plots and the tt spectrum from a whole sign-off run, outside CI:
# make datasheet RUN="CI, revision 1234abc"

SIGNOFF_SPEC ?= build/signoff/sdm/spec

.PHONY: datasheet

datasheet: setup
	@test -n "$(RUN)" || { echo 'datasheet: name the run that made $(SIGNOFF_SPEC), e.g. RUN="CI, revision 1234abc"'; exit 1; }
	$(PYTHON) tools/datasheet.py --values $(SIGNOFF_SPEC)/values.csv --run "$(RUN)" --readme README.md
	$(PYTHON) model/plot_model.py --run "$(RUN)" --spec $(SIGNOFF_SPEC)
	$(PYTHON) tools/plot_spectrum.py $(SIGNOFF_SPEC)/modulator/tt doc/plots/spectrum_tt.png \
		--title "Bitstream spectrum, extracted op-amp in the loop, tt, $(RUN)"
