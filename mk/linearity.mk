# Long model records outside CI: linearity over the mismatch samples and long sine spectra at every
# corner, from the model testbench's sweeps. Without SWEEPS the testbench is run first;
# `make linearity SWEEPS=folder` reads an earlier run instead.
LINEARITY_OUT := build/linearity
LINEARITY_CORNERS := tt,ss,ff,sf,fs
LINEARITY_JOBS ?= 1
SWEEPS ?=

.PHONY: linearity

ifeq ($(SWEEPS),)
linearity: all extract venv
	rm -rf $(LINEARITY_OUT)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/hokdroop.toml model --corner $(LINEARITY_CORNERS) \
		-j $(LINEARITY_JOBS) --out $(LINEARITY_OUT)
	$(VENV)/bin/python -m hokdroop.linearity $(LINEARITY_OUT) --out doc/linearity.rst \
		--command "make linearity"
else
linearity: venv
	$(VENV)/bin/python -m hokdroop.linearity $(SWEEPS) --out doc/linearity.rst \
		--command "make linearity SWEEPS=$(SWEEPS)"
endif
