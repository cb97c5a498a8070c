# ----------------------------------------------------------------------------
# Makefile    build, benches and tests of thresh-strobe
# ----------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := build/venv
PY          := $(VENV)/bin/python
SIGNOFF     ?= signoff
SIGNOFF_FLAGS ?=
CONFIG      := signoff/strobe_dll.toml
DRAWN       := signoff/fine_line.toml
LANES       := signoff/strobe_lanes.toml
RTL         := $(wildcard rtl/*.sv)

# Each timed step prints its wall and CPU seconds
SHELL := /bin/bash
TIMED  = TIMEFORMAT="$(1): %R s wall, %U s user, %S s sys"; time

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   ?= /tmp

.PHONY: all venv rtl layout layout-plot sweeps unit test signoff release loop-tt power-blocks crossings crossings-drawn wake-window plots datasheet run-time flow clean

all: venv rtl layout

# ---------------------------------------------------------------- python ----

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------- rtl ----

rtl: build/rtl/dll_ctrl.vvp

# The clock gates are the kit's own cells, taken from its Verilog models
CELL_MODELS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)

build/rtl/dll_ctrl.vvp: $(RTL) $(CELL_MODELS)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s dll_ctrl_cosim $(RTL) $(CELL_MODELS)

# ---------------------------------------------------------------- layout ----

layout: build/gds/fine_line.gds

build/gds/fine_line.gds: layout/fine_line.py $(VENV)/.done
	$(PY) layout/fine_line.py -o $@

# Needs klayout on the path; the PNG is committed
layout-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
		-rd gds=build/gds/fine_line.gds \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
		-rd png=doc/plots/fine_line_layout.png -r layout/plot_layout.py

# ---------------------------------------------------------------- sweeps ----

sweeps: venv
	$(PY) sweeps/run.py

# ----------------------------------------------------------------- tests ----

unit: all
	@$(call TIMED,unit tests) $(PY) -m pytest -q tests

# signoff takes its cores from the affinity, so signoff/run.sh splits them
# between the configurations, or runs them one after the other on a small
# machine. Any verdict's exit status fails the target.
signoff: all
	SIGNOFF="$(SIGNOFF)" SIGNOFF_FLAGS="$(SIGNOFF_FLAGS)" signoff/run.sh

test: unit signoff

# The whole run with the release bars, where an open item fails:
# SIGNOFF_FLAGS=--release bash .ci/run on a clean clone does the same
release:
	$(MAKE) test SIGNOFF_FLAGS=--release

loop-tt: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Supply power of each analog block in a read at tt, on the extracted fine line
power-blocks: all
	$(SIGNOFF) extract $(CONFIG) fine_line
	$(PY) benches/power_blocks.py --corner tt

# Block benches at the crossed corners, outside CI; figures go to doc/
crossings: all
	$(PY) benches/crossings/run.py

# Fine bench of the drawn fine line at the same corners, on its extraction
crossings-drawn: all
	$(PY) benches/crossings/run.py --drawn

# First strobe edge against the read gate's lead, outside CI; doc/wake_window.rst
wake-window: all
	$(PY) benches/wake_window.py

SIGNOFF_BUILD ?= build/signoff

# Plots of doc/plots from a whole sign-off run, which must be named:
# make plots RUN="whole .ci/run of commit abc1234" [SIGNOFF_BUILD=...]
plots: all
	@[ -n "$(RUN)" ] || { echo 'name the run: make plots RUN="..."' >&2; exit 1; }
	$(PY) doc/plots/make_plots.py --build "$(SIGNOFF_BUILD)/strobe_dll" --lanes "$(SIGNOFF_BUILD)/strobe_lanes" \
		--run "$(RUN)"

# Datasheet row tables from a whole sign-off run, which must be named:
# make datasheet RUN="whole .ci/run of commit abc1234" [SIGNOFF_BUILD=...]
datasheet: venv
	@[ -n "$(RUN)" ] || { echo 'name the run: make datasheet RUN="..."' >&2; exit 1; }
	$(PY) doc/datasheet_rows.py --run "$(RUN)" \
		--strobe-values "$(SIGNOFF_BUILD)/strobe_dll/spec/values.csv" \
		--fine-values "$(SIGNOFF_BUILD)/fine_line/spec/values.csv" \
		--lanes-values "$(SIGNOFF_BUILD)/strobe_lanes/spec/values.csv"

# Run-time table of a whole sign-off run, from its bench logs in build/signoff
# and the timing lines of its .ci/run output: make run-time LOG=ci.log
run-time: venv
	@[ -n "$(LOG)" ] || { echo 'give the output of the run: make run-time LOG=...' >&2; exit 1; }
	$(PY) doc/run_time.py --build "$(SIGNOFF_BUILD)" --log "$(LOG)"

# Stock OpenROAD flow of strobe_ctrl into build/flow; the flow bench runs its own
flow:
	flow/run.sh build/flow

clean:
	rm -rf build
