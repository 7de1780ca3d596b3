# ----------------------------------------------------------------------
# Makefile  Fritone build, benches and checks
# ----------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/fritone.toml
BENCH   ?= wake_5mv
CORNER  ?= tt
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

export TMPDIR := /tmp

.PHONY: all build gmid seq seq-update gds model layout-png bench demo crossings logic flow records records-bandpass \
	records-wake records-wake-corners records-threshold records-linearity records-model records-model-fit records-interferers \
	records-blockers records-q-samples records-f0-samples records-idle-wakes plots test check clean

all: build

# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------
build: gmid seq gds model

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py

doc/gmid.png: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --plot $@

seq: build/seq/fritone_seq.spice

build/seq/fritone_seq.json: rtl/fritone_seq.sv syn/synth.tcl
	mkdir -p build/seq
	yosys -q -l build/seq/synth.log -c syn/synth.tcl

build/seq/fritone_seq.spice: build/seq/fritone_seq.json scripts/seq2spice.py
	$(PYTHON) scripts/seq2spice.py $< $@

# The committed netlist must equal the built one; signoff's rebuilt check compares them.
seq-update: build/seq/fritone_seq.spice
	cp $< spice/fritone_seq.spice

model: build/models/fritone.osdi

build/models/fritone.osdi: models/fritone.va
	mkdir -p build/models
	openvaf $< -o $@

# One script for each drawn cell in layout/, beside the drawing they share
DRAWN := $(patsubst layout/%.py,%,$(wildcard layout/fritone*.py))

gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/devices.py
	$(PYTHON) layout/$*.py --out $@

layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=$@

# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

demo: build
	signoff sim $(CONFIG) wake_5mv --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff/fritone.sim.wake_5mv/spec/wake_5mv/tt/demo.txt \
		build/signoff/fritone.sim.wake_5mv/netlists doc/wake_5mv.png

# Block benches and key rows at the crossings of the ranges, outside CI
CROSSINGS := ss_cold,ff_hot_low,ss_low_rc,ff_high_rc

# A missed row is a result to record here, so make goes on past it. The
# drawn blocks' own benches name devices, which the extraction renumbers, so
# they run on the schematics.
crossings: build
	-signoff sim signoff/crossings/fritone_crossings.toml bias_block cmp_block rect_block \
		headroom biquad_ac threshold wake_6mv idle_noise --corner $(CROSSINGS) --out build/signoff/crossings
	-signoff sim signoff/crossings/fritone_crossings.toml biquad_block gm_block --schematic \
		--corner $(CROSSINGS) --out build/signoff/crossings_core

# Sequencer benches in Icarus, RTL and gates
logic:
	$(PYTHON) -m fritone.logic

# Stock flow of the sequencer, timed at the slow and fast corners
flow:
	flow/run.sh build/flow

# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------
# Datasheet records, outside CI. Each target runs its benches into a run
# folder of its own, then writes a CSV in doc/records/ whose first line gives
# the command and the netlist. A run that fails is a row of the record, so
# make goes on past signoff's exit status and stops on the record's.
RECORDS     := signoff/records/fritone_records.toml
RECORD_RUNS := build/signoff/records
AMPLITUDES  := 3m 3.5m 4m 5m 6m 8m 12m 20m
TONES       := 2m 5m 10m 15m 20m
SAMPLES     := 40
EXTRACTED   := transistors with the extracted core and the other blocks as schematics

empty :=
space := $(empty) $(empty)
comma := ,

records: records-bandpass records-wake records-wake-corners records-threshold records-linearity \
	records-q-samples records-f0-samples records-idle-wakes

records-bandpass: build
	-signoff sim $(CONFIG) biquad_ac --corner tt,ss_cold,ff_hot -j 2 --out $(RECORD_RUNS)-bandpass
	$(PYTHON) -m fritone.records \
		--comment "make records-bandpass: signoff sim $(CONFIG) biquad_ac --corner tt,ss_cold,ff_hot; $(EXTRACTED)" \
		bandpass $(RECORD_RUNS)-bandpass/spec/biquad_ac --corners tt ss_cold ff_hot \
		--out doc/records/bandpass.csv --summary doc/records/bandpass_summary.csv

records-wake: build
	-signoff sim $(RECORDS) wake_sweep --corner tt --at amp=$(subst $(space),$(comma),$(AMPLITUDES)) \
		-j 2 --out $(RECORD_RUNS)-wake
	$(PYTHON) -m fritone.records \
		--comment "make records-wake: signoff sim $(RECORDS) wake_sweep --corner tt --at amp=$(subst $(space),$(comma),$(AMPLITUDES)); $(EXTRACTED)" \
		wake $(RECORD_RUNS)-wake/spec/wake_sweep --corners tt --amplitudes $(AMPLITUDES) \
		--start 50e-6 --stop 250e-6 --vdd 1.8 --out doc/records/wake_latency.csv

# The 5 mV burst at the other corners, beside the model's latency
records-wake-corners: build
	-signoff sim $(RECORDS) wake_sweep --corner ss_cold,ff_hot --at amp=5m -j 2 --out $(RECORD_RUNS)-wake-corners
	$(PYTHON) -m fritone.records \
		--comment "make records-wake-corners: signoff sim $(RECORDS) wake_sweep --corner ss_cold,ff_hot --at amp=5m; $(EXTRACTED)" \
		wake $(RECORD_RUNS)-wake-corners/spec/wake_sweep --corners ss_cold ff_hot --amplitudes 5m \
		--start 50e-6 --stop 250e-6 --vdd 1.62 1.98 --out doc/records/wake_corners.csv

records-threshold: build
	-signoff sim $(CONFIG) threshold --corner tt --samples $(SAMPLES) -j 2 --out $(RECORD_RUNS)-threshold
	$(PYTHON) -m fritone.records \
		--comment "make records-threshold: signoff sim $(CONFIG) threshold --corner tt --samples $(SAMPLES); $(EXTRACTED)" \
		threshold $(RECORD_RUNS)-threshold/spec/threshold --corner tt --samples $(SAMPLES) \
		--out doc/records/threshold_samples.csv

records-linearity: build
	-signoff sim $(RECORDS) hd2_sweep --corner tt --at amp=$(subst $(space),$(comma),$(TONES)) \
		-j 2 --out $(RECORD_RUNS)-linearity
	$(PYTHON) -m fritone.records \
		--comment "make records-linearity: signoff sim $(RECORDS) hd2_sweep --corner tt --at amp=$(subst $(space),$(comma),$(TONES)); $(EXTRACTED)" \
		linearity $(RECORD_RUNS)-linearity/spec/hd2_sweep --corner tt --amplitudes $(TONES) \
		--settle 40e-6 --out doc/records/linearity.csv

# Q of every mismatch sample, since the core's currents are sums of mirrored ones
records-q-samples: build
	-signoff sim $(CONFIG) biquad_ac --corner tt --samples $(SAMPLES) -j 2 --out $(RECORD_RUNS)-q-samples
	$(PYTHON) -m fritone.records \
		--comment "make records-q-samples: signoff sim $(CONFIG) biquad_ac --corner tt --samples $(SAMPLES); $(EXTRACTED)" \
		q_samples $(RECORD_RUNS)-q-samples/spec/biquad_ac --corner tt --samples $(SAMPLES) \
		--out doc/records/q_samples.csv

# f0 of every mismatch sample at the two corners nearest the window's ends
records-f0-samples: build
	-signoff sim $(CONFIG) biquad_ac --corner ss_cold,ff_hot --samples $(SAMPLES) -j 2 --out $(RECORD_RUNS)-f0-samples
	$(PYTHON) -m fritone.records \
		--comment "make records-f0-samples: signoff sim $(CONFIG) biquad_ac --corner ss_cold,ff_hot --samples $(SAMPLES); $(EXTRACTED)" \
		f0_samples $(RECORD_RUNS)-f0-samples/spec/biquad_ac --corners ss_cold ff_hot --samples $(SAMPLES) \
		--out doc/records/f0_samples.csv

# WAKE with no input in every mismatch sample, from EN to 260 us
records-idle-wakes: build
	-signoff sim $(RECORDS) wake_sweep --corner tt --samples $(SAMPLES) --at amp=0 -j 2 --out $(RECORD_RUNS)-idle-wakes
	$(PYTHON) -m fritone.records \
		--comment "make records-idle-wakes: signoff sim $(RECORDS) wake_sweep --corner tt --samples $(SAMPLES) --at amp=0; $(EXTRACTED)" \
		idle_wakes $(RECORD_RUNS)-idle-wakes/spec/wake_sweep --pattern "tt_amp_0.0_sample_{sample}" --samples $(SAMPLES) \
		--start 1e-6 --stop 250e-6 --vdd 1.8 --out doc/records/idle_wakes.csv

# The model sweeps read the cards that the model bench leaves at each corner.
MODEL_RUNS    := $(RECORD_RUNS)-model
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_VDD     := 1.8 1.62 1.98
MODEL_FIT     := signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS))
MODEL_SOURCE  := model (Verilog-A) with the parameters fitted by $(MODEL_FIT) on the transistors with the extracted core
MODEL_SWEEP    = $(PYTHON) -m fritone.model_records $(1) \
		--comment "make records-$(1): python3 -m fritone.model_records $(1); $(MODEL_SOURCE)" \
		--runs $(MODEL_RUNS)/spec/model --card fritone_model.spice --osdi build/models/fritone.osdi \
		--corners $(MODEL_CORNERS) --vdd $(MODEL_VDD) --work $(MODEL_RUNS)-$(1) \
		--out doc/records/$(1).csv

records-model:
	$(MAKE) records-model-fit
	$(MAKE) records-interferers
	$(MAKE) records-blockers

records-model-fit: build
	-$(MODEL_FIT) -j 2 --out $(MODEL_RUNS)

records-interferers: build
	$(call MODEL_SWEEP,interferers)

records-blockers: build
	$(call MODEL_SWEEP,blockers)

plots:
	$(PYTHON) scripts/plot_datasheet.py --records doc/records --out doc

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: build test
	@status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
