PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= ac
CORNER ?= tt
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all signoff check test sim views crossings records burst35-samples noise-breakdown layout layout-png model datasheet clean

all: signoff

# the main job: every check of the cascade's configuration
signoff: layout model
	signoff run signoff/hohtap.toml

# the tests: the measurements' and views' own tests, then sign-off of every configuration on the drawn blocks
# the configurations run side by side, because the cascade's runs leave cores idle at their end while the
# drawn blocks' checks are mostly single-threaded; each log is printed whole once all have finished
check: model test layout views
	@rm -rf build/check; mkdir -p build/check; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/check/$$name.log; \
		code=$$(cat build/check/$$name.status 2>/dev/null || echo 1); \
		if [ "$$code" != 0 ]; then echo "== $$config: signoff exited $$code"; status=1; fi; \
	done; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
sim: model
	signoff sim signoff/hohtap.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, outside ci
CROSSINGS := fast_hot_low slow_low_rc fast_high_rc
crossings: layout model
	@for bench in func range loop startup ac; do \
		for corner in $(CROSSINGS); do \
			signoff sim crossings/hohtap_crossings.toml $$bench --corner $$corner || exit $$?; \
		done; \
	done

# long records with the section model, outside ci, each run kept whether it passes or fails
# doc/records.rst is then written from them
RECORDS := records/hohtap_records.toml
RECORD_RUNS := compression:tt compression:ss_cold compression:ff_hot envelopes:tt
records: layout model
	rm -rf build/records
	mkdir -p build/records
	git describe --always --dirty > build/records/commit
	@for run in $(RECORD_RUNS); do \
		bench=$${run%%:*}; corner=$${run#*:}; out=build/records/$$bench/$$corner; \
		folder=build/signoff/hohtap_records.sim.$$bench; \
		rm -rf $$folder; mkdir -p $$out; start=$$(date +%s); \
		echo "== signoff sim $(RECORDS) $$bench --corner $$corner"; \
		signoff sim $(RECORDS) $$bench --corner $$corner > $$out/sim.log 2>&1; \
		echo $$? > $$out/status; echo $$(( $$(date +%s) - start )) > $$out/seconds; \
		tail -n 2 $$out/sim.log; \
		for file in $$folder/spec/$$bench/$$corner/record.json $$folder/spec/$$bench/$$corner/command.log \
				$$folder/spec/$$bench/$$corner/*.png; do \
			if [ -f $$file ]; then cp $$file $$out/; fi; \
		done; \
	done
	$(PYTHON) -m hohtap.records_doc build/records doc $(RECORD_RUNS)

# the q 3.5 burst at section 1 over fixed-seed mismatch samples at each corner, outside ci
# each corner's count over 1 mVpp and its worst go to build/records/burst35_samples.txt
BURST35_SAMPLES := 40
JOBS ?= 8
burst35-samples: layout model
	mkdir -p build/records
	git describe --always --dirty > build/records/burst35_samples.txt
	@for corner in tt ss_cold ff_hot; do \
		out=build/signoff/burst35_samples_$$corner; \
		echo "== signoff sim signoff/hohtap.toml burst35 --corner $$corner --samples $(BURST35_SAMPLES) --at section=1"; \
		signoff sim signoff/hohtap.toml burst35 --corner $$corner --samples $(BURST35_SAMPLES) --at section=1 \
			-j $(JOBS) --out $$out > $$out.log 2>&1 || { tail -n 5 $$out.log; exit 1; }; \
		$(PYTHON) -m hohtap.samples $$out/spec/burst35 ripple_mvpp 1 $(BURST35_SAMPLES) >> build/records/burst35_samples.txt || exit 1; \
	done
	cat build/records/burst35_samples.txt

# each section's share of the noise at tap 8 on the extracted variants, and each amplifier's on the schematic,
# at ff_hot, outside ci
noise-breakdown: layout model
	signoff sim $(RECORDS) noise_breakdown --corner ff_hot
	signoff sim $(RECORDS) noise_breakdown --corner ff_hot --schematic

# the drawn section in each variant, written to build/layout/hohtap_section_VARIANT.gds, then the bias block
# and the q-mode input, written to build/layout/hohtap_bias.gds and hohtap_qmode.gds, then the macro that
# places them, build/layout/hohtap_cascade.gds
SECTION_VARIANTS := s12 s34 s58
BIAS_BLOCKS := hohtap_bias hohtap_qmode
layout:
	mkdir -p build/layout
	@for variant in $(SECTION_VARIANTS); do \
		rm -f build/layout/hohtap_section_$$variant.gds; \
		echo "== hohtap_section_$$variant"; \
		(cd build/layout && HOHTAP_VARIANT=$$variant $(MAGIC) ../../layout/hohtap_section.tcl < /dev/null) || exit $$?; \
		test -s build/layout/hohtap_section_$$variant.gds || exit 1; \
	done
	@for block in $(BIAS_BLOCKS); do \
		rm -f build/layout/$$block.gds; \
		echo "== $$block"; \
		(cd build/layout && HOHTAP_BLOCK=$$block $(MAGIC) ../../layout/hohtap_bias.tcl < /dev/null) || exit $$?; \
		test -s build/layout/$$block.gds || exit 1; \
	done
	rm -f build/layout/hohtap_cascade.gds
	@echo "== hohtap_cascade"
	cd build/layout && $(MAGIC) ../../layout/hohtap_cascade.tcl < /dev/null
	test -s build/layout/hohtap_cascade.gds

# the section model, compiled for ngspice
model: build/models/hohtap_section.osdi

build/models/hohtap_section.osdi: models/hohtap_section.va
	mkdir -p build/models
	openvaf $< -o $@

# the macro's LEF abstract, written to build/views/hohtap_cascade.lef
views: layout
	mkdir -p build/views
	rm -f build/layout/hohtap_cascade.lef build/views/hohtap_cascade.lef
	cd build/layout && $(MAGIC) ../../layout/hohtap_cascade_lef.tcl < /dev/null
	mv build/layout/hohtap_cascade.lef build/views/
	test -s build/views/hohtap_cascade.lef

# the pictures in doc/: the section variants side by side, the bias block beside the q-mode input, the macro
layout-png: layout
	$(PYTHON_EXE) layout/png.py doc/section_variants.png $(SECTION_VARIANTS:%=build/layout/hohtap_section_%.gds)
	$(PYTHON_EXE) layout/png.py doc/bias_blocks.png $(BIAS_BLOCKS:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/png.py doc/hohtap_cascade.png build/layout/hohtap_cascade.gds

# the generated parts of doc/datasheet.rst, from the sign-off runs of every configuration in build/signoff
datasheet:
	$(PYTHON) -m hohtap.datasheet

clean:
	rm -rf build spec
