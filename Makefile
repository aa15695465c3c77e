PYTHON ?= python3
CONFIG := signoff/kamrail.toml
LANE_TT := build/signoff/kamrail.sim.lane/spec/lane/tt

.PHONY: test build rtl channel unit signoff pending eye clean

test: build unit signoff

build: rtl channel

# RTL compiles clean in Icarus
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/prbs.vvp rtl/prbs.sv benches/prbs_stream_tb.sv

# The trace deck is generated: rebuild it and require the committed copy to match
channel:
	mkdir -p build/channel
	$(PYTHON) -m kamrail.channel --deck build/channel/channel.sp
	cmp build/channel/channel.sp benches/channel.sp

unit:
	$(PYTHON) -m pytest -q tests

# signoff/pending is printed whatever the verdict, then the verdict decides
signoff:
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

pending:
	cat signoff/pending

eye:
	signoff sim $(CONFIG) lane --corner tt
	$(PYTHON) -m kamrail.eyeplot $(LANE_TT) doc/img/eye_tt.png

clean:
	rm -rf build
