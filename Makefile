PYTHON ?= python3
CORNER ?= tt
RATE ?= 16
DECK ?=
CONFIG = signoff/quoinrx.toml
CORNERS = tt ss ff
RATES = 16 8

# argument guards, checked while the makefile is read so that no recipe line runs
ifneq ($(filter bench lane train eye,$(MAKECMDGOALS)),)
ifneq ($(words $(CORNER))$(filter $(CORNERS),$(CORNER)),1$(CORNER))
$(error CORNER must be one of $(CORNERS), not '$(CORNER)')
endif
ifneq ($(words $(RATE))$(filter $(RATES),$(RATE)),1$(RATE))
$(error RATE must be one of $(RATES), not '$(RATE)')
endif
endif
ifneq ($(filter bench,$(MAKECMDGOALS)),)
ifneq ($(words $(DECK))$(wildcard $(filter %.sp,$(DECK))),1$(DECK))
$(error DECK must name a deck that exists, one of $(wildcard benches/*.sp), not '$(DECK)')
endif
endif

.PHONY: all rtl lint channel tables bench blocks corners thresholds plots lane test check train eye wireload datasheet clean

BLOCK_BENCHES = rx_term_trim bias_calibration ctle_ac ctle_compression ctle_tran sample_hold slicer_window slicer_dac slicer_summer slicer_noise slicer_data slicer_loads \
	slicer_history clock_buffer bias bias_startup backend

LOGIC_RTL = rtl/rx_word.sv rtl/rx_regs.sv rtl/rx_ctrl.sv rtl/cal_integrator.sv rtl/cal_offset.sv rtl/cal_level.sv \
	rtl/prbs7_gen.sv rtl/prbs7_check.sv rtl/rx_logic.sv

all: rtl

rtl: build/rtl/rx_word_cosim.vvp build/rtl/rx_word_replay.vvp build/rtl/rx_logic.vvp

build/rtl/rx_logic.vvp: $(LOGIC_RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s rx_logic -o $@ $(LOGIC_RTL)

lint:
	verilator --lint-only -Wall --top-module rx_logic $(LOGIC_RTL)

build/rtl/rx_word_cosim.vvp: rtl/rx_word.sv rtl/rx_word_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s rx_word_cosim -o $@ rtl/rx_word.sv rtl/rx_word_cosim.sv

build/rtl/rx_word_replay.vvp: rtl/rx_word.sv rtl/rx_word_cosim.sv rtl/rx_word_replay.sv
	mkdir -p build/rtl
	iverilog -g2012 -s rx_word_replay -o $@ rtl/rx_word.sv rtl/rx_word_cosim.sv rtl/rx_word_replay.sv

bench:
	$(PYTHON) -m quoinrx.spice $(DECK) --corner $(CORNER)

blocks: rtl
	for deck in $(BLOCK_BENCHES); do $(PYTHON) -m quoinrx.spice benches/$$deck.sp --corner $(CORNER) || exit 1; done

corners: rtl
	$(PYTHON) -m quoinrx.crossings

thresholds:
	$(PYTHON) -m quoinrx.thresholds

plots:
	$(PYTHON) -m quoinrx.plots --corner $(CORNER)

tables:
	$(PYTHON) -m quoinrx.tables

channel:
	$(PYTHON) -m quoinrx.channel

lane: rtl
ifeq ($(RATE),16)
	signoff sim $(CONFIG) lane --corner $(CORNER)
else
	$(PYTHON) -m quoinrx.lane --corner $(CORNER) --rate $(RATE)
endif

test: rtl
	$(PYTHON) -m pytest -q tests

check: lint test
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

eye: rtl
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) -m quoinrx.plots --bathtub --corner $(CORNER)

train: rtl
	$(PYTHON) -m quoinrx.model_bench --corner $(CORNER) --rate $(RATE)

wireload datasheet:
	@echo "make $@ is not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
