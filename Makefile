# gumsigma: the main job, the tests and the sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := .venv
CORNER ?= typical
RUN := build/run
MODEL := build/model
GM := build/gm_match
LOGIC := build/logic
FLOW := build/flow

.PHONY: run test signoff layout layout-png clean logic flow model gm-residual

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

# MODEL
# block simulations at CORNER, then the model's spectrum and THD against amplitude in doc/
model: $(VENV)/ready layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/gumsigma.toml model --corner $(CORNER) --samples 0 --out $(MODEL)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH OPENBLAS_NUM_THREADS=1 python3 -m model.plots "$$(find $(MODEL) -name parameters.json | head -n 1)" doc

# the extracted pairs' residual at typical with its 20 mismatch samples, in doc/
gm-residual: $(VENV)/ready layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/gumsigma.toml gm_match --corner typical --out $(GM)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 bench/post/plot_gm_residual.py $(GM) doc/gm_residual.png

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

# DECIMATOR
# the Icarus benches of rtl/sinc3.sv (build/logic) and its OpenROAD flow (build/flow)
logic: $(VENV)/ready
	mkdir -p $(LOGIC)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH OPENBLAS_NUM_THREADS=1 python3 rtl/tb/sinc3_stimulus.py $(LOGIC)
	iverilog -g2012 -o $(LOGIC)/sinc3_bench.vvp rtl/sinc3.sv rtl/tb/sinc3_bench.sv
	vvp -n $(LOGIC)/sinc3_bench.vvp +folder=$(LOGIC) | tee $(LOGIC)/sinc3_bench.log
	iverilog -g2012 -o $(LOGIC)/sinc3_reset.vvp rtl/sinc3.sv rtl/tb/sinc3_reset.sv
	vvp -n $(LOGIC)/sinc3_reset.vvp | tee $(LOGIC)/sinc3_reset.log
	grep -qx 'failures = 0' $(LOGIC)/sinc3_bench.log
	grep -qx 'unknown_outputs = 0' $(LOGIC)/sinc3_reset.log

flow: $(VENV)/ready
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH SIGNOFF_DIR=$(CURDIR)/$(FLOW) flow/run.sh

clean:
	rm -rf build $(VENV)
