# gumsigma: the main job, the tests and the sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := .venv
CORNER ?= typical
RUN := build/run

.PHONY: run test signoff layout layout-png clean

# PYTHON ENVIRONMENT
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# MAIN JOB
# the whole modulator, with the extracted core, on one DC input (bench/run.sp, 32 mV unless VIN is given)
run: $(VENV)/ready layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/gumsigma.toml run --corner $(CORNER) --out $(RUN) $(if $(VIN),--at vin=$(VIN))
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 bench/post/plot_loop.py "$$(dirname "$$(find $(RUN) -name loop_run.dat | head -n 1)")" doc/loop_$(CORNER).png --ramp-end 5e-6
	@echo "plot: doc/loop_$(CORNER).png"

# TESTS
test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

# SIGN-OFF
signoff: $(VENV)/ready layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/core.toml
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/gumsigma.toml

# LAYOUT
# the drawn core (build/layout/core.gds) and its picture in doc/
layout:
	$(PYTHON_EXE) layout/core.py

layout-png: layout
	$(PYTHON_EXE) layout/render.py

clean:
	rm -rf build $(VENV)
