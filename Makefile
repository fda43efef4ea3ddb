SIGNOFF_CONFIG := signoff/appdrop.toml
CORNER ?= tt
JOBS ?= 8

.PHONY: all sizing review settings crossings test ramp sine slices bias signoff layout clean

all: test signoff

sizing:
	python3 -m sizing.gmid
	python3 -m sizing.delay

review:
	python3 -m review.headroom
	python3 -m review.trim_steps
	python3 -m review.feedthrough
	python3 -m review.input_network

settings:
	python3 -m review.settings

crossings:
	python3 -m review.crossings

test:
	python3 -m pytest -q tests

ramp:
	signoff sim $(SIGNOFF_CONFIG) adc_ramp --corner $(CORNER)

sine:
	signoff sim $(SIGNOFF_CONFIG) adc_sine --corner $(CORNER)

slices:
	signoff sim $(SIGNOFF_CONFIG) slice_trim --corner $(CORNER) -j $(JOBS)

bias:
	signoff sim $(SIGNOFF_CONFIG) bias_start --corner $(CORNER)

signoff:
	signoff run $(SIGNOFF_CONFIG) -j $(JOBS)

layout:
	python3 layout/slice.py build/gds/slice.gds

clean:
	rm -rf build
