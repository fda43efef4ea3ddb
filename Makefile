SIGNOFF_CONFIG := signoff/appdrop.toml
CORNER ?= tt
TAPS ?= 4,8,16,20,24
JOBS ?= 8

.PHONY: all sizing review settings crossings test ramp sine slices bias cal flow run late power clock model agreement reset-after-bias nyquist cal-match plots signoff layout clean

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

# the converter and slice benches simulate the drawn slice's extracted netlist
GDS := build/gds/slice.gds

ramp: $(GDS)
	signoff sim $(SIGNOFF_CONFIG) adc_ramp --corner $(CORNER)

sine: $(GDS)
	signoff sim $(SIGNOFF_CONFIG) adc_sine --corner $(CORNER)

slices: $(GDS)
	signoff sim $(SIGNOFF_CONFIG) slice_trim --corner $(CORNER) -j $(JOBS)

bias:
	signoff sim $(SIGNOFF_CONFIG) bias_start --corner $(CORNER)

cal:
	signoff sim $(SIGNOFF_CONFIG) cal_rtl --corner tt

flow:
	signoff sim $(SIGNOFF_CONFIG) cal_flow --corner tt

run: $(GDS)
	signoff sim $(SIGNOFF_CONFIG) adc_run --corner $(CORNER)

late: $(GDS)
	signoff sim $(SIGNOFF_CONFIG) late_decision --corner $(CORNER) --at tap=$(TAPS)

# power by block at tt, and the clock buffer with its loads at CORNER
power: $(GDS)
	python3 -m appdrop.power_breakdown --signoff

clock: $(GDS)
	python3 -m appdrop.power_breakdown --signoff --clock --corner $(CORNER)

model: $(GDS)
	signoff sim $(SIGNOFF_CONFIG) model --corner $(CORNER)

agreement: $(GDS)
	signoff sim $(SIGNOFF_CONFIG) model_vs_slices --corner $(CORNER)

reset-after-bias: $(GDS)
	python3 -m appdrop.reset_after_bias --signoff

nyquist: $(GDS)
	python3 -m appdrop.nyquist --signoff
	python3 -m model.compare build/signoff/nyquist.sim.nyquist/spec/nyquist/tt

# slices 2 and 16 at ss_hot, calibration against conversion, among the 31 slices and alone
cal-match: $(GDS)
	python3 -m appdrop.cal_match --signoff --settings

# the datasheet's plots from the last `make signoff`
plots: $(GDS)
	python3 -m model.plots build/signoff/appdrop/spec/model/tt/parameters.json "tt, extracted slice"
	python3 -m appdrop.offset_plot build/signoff/appdrop/spec doc/plots/offsets.png
	python3 layout/slice.py --picture build/gds/slice.gds doc/plots/slice_layout.png

signoff: $(GDS)
	signoff run $(SIGNOFF_CONFIG) -j $(JOBS)

layout:
	python3 layout/slice.py $(GDS)

$(GDS): layout/slice.py
	python3 layout/slice.py $(GDS)

clean:
	rm -rf build
