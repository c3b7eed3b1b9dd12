# Modulator RTL and co-simulation images

RTL_SOURCES := rtl/alcyra_ntf_pkg.sv rtl/alcyra_modulator.sv
COSIM_SOURCES := $(RTL_SOURCES) benches/rtl/alcyra_cosim.sv
COSIM_IMAGES := build/rtl/tone.vvp build/rtl/tone_a.vvp build/rtl/tone_b.vvp build/rtl/idle.vvp build/rtl/dc.vvp build/rtl/full.vvp build/rtl/clock.vec
IVERILOG ?= iverilog
PYTHON ?= python3

# The power bench's tone is 20 kHz at -6 dBFS, coherent in 512 clocks at 5.12 MHz
TONE_BIN ?= 2
RECORD ?= 512
AMPLITUDE_DB ?= -6

# The tone bench's tone is 5 kHz at -6 dBFS, one period in 1024 clocks, so HD2 to HD4 fall in band.
# Each half of the record comes from its own run with 160 clocks of lead, so the source of the
# second half starts 512 clocks later in the period.
HALF_LEAD := 160
DC_LEVEL ?= 4194304

.PHONY: rtl
all: rtl
rtl: $(COSIM_IMAGES)

rtl/alcyra_ntf_pkg.sv: scripts/ntf_synth.py
	$(PYTHON) scripts/ntf_synth.py --output $@

build/rtl/tone.vvp: $(COSIM_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s alcyra_cosim -o $@ \
	  -Palcyra_cosim.SOURCE='"tone"' -Palcyra_cosim.TONE_BIN=$(TONE_BIN) \
	  -Palcyra_cosim.RECORD=$(RECORD) -Palcyra_cosim.AMPLITUDE_DB=$(AMPLITUDE_DB) $(COSIM_SOURCES)

build/rtl/tone_a.vvp: $(COSIM_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s alcyra_cosim -o $@ \
	  -Palcyra_cosim.SOURCE='"tone"' -Palcyra_cosim.TONE_BIN=1 -Palcyra_cosim.RECORD=1024 \
	  -Palcyra_cosim.START=$$(( 1024 - $(HALF_LEAD) )) -Palcyra_cosim.AMPLITUDE_DB=-6 $(COSIM_SOURCES)

build/rtl/tone_b.vvp: $(COSIM_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s alcyra_cosim -o $@ \
	  -Palcyra_cosim.SOURCE='"tone"' -Palcyra_cosim.TONE_BIN=1 -Palcyra_cosim.RECORD=1024 \
	  -Palcyra_cosim.START=$$(( 512 - $(HALF_LEAD) )) -Palcyra_cosim.AMPLITUDE_DB=-6 $(COSIM_SOURCES)

build/rtl/idle.vvp: $(COSIM_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s alcyra_cosim -o $@ -Palcyra_cosim.SOURCE='"idle"' $(COSIM_SOURCES)

build/rtl/dc.vvp: $(COSIM_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s alcyra_cosim -o $@ \
	  -Palcyra_cosim.SOURCE='"dc"' -Palcyra_cosim.DC_LEVEL=$(DC_LEVEL) $(COSIM_SOURCES)

# Positive full scale, for the channel gain
build/rtl/full.vvp: $(COSIM_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s alcyra_cosim -o $@ \
	  -Palcyra_cosim.SOURCE='"dc"' -Palcyra_cosim.DC_LEVEL=8388607 $(COSIM_SOURCES)

# Digital clock of the co-simulated modulator, 2048 cycles (400 us)
build/rtl/clock.vec: scripts/clock_vectors.py
	@mkdir -p build/rtl
	$(PYTHON) scripts/clock_vectors.py --output $@ --cycles 2048
