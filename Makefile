KIT     ?= sky130
KITS    := sky130 sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
JOBS    ?= $(shell nproc)
SPEC    := specs/tflash3_$(KIT).spec
BUILD   := build/$(KIT)
THIMUX  := tclsh thimux/thimux
CURVES  := thimux/spec.tcl thimux/kit.tcl thimux/spice.tcl thimux/netlist.tcl thimux/curves.tcl thimux/fit.tcl
FIT     := $(CURVES)
BANK    := $(CURVES) thimux/codes.tcl thimux/bank.tcl

# only sky130 has cells drawn so far
SIGNOFF_NEEDS_sky130 := netlist layout cells fit
SIGNOFF_NEEDS_sg13g2 :=

.PHONY: all setup kit curves mismatch bank bank-report bank-mc slice-report trim-report load dccheck straps reduction netlist layout cells signoff test lock clean \
	fit heuristic predict-short predict-check predict-report
.DELETE_ON_ERROR:

# both kits run even when the first fails
all: setup
	@status=0; for kit in $(KITS); do $(MAKE) -k kit KIT=$$kit || status=1; done; exit $$status

setup:
	.ci/setup

kit: predict-short signoff

curves: $(BUILD)/curves/curves.dict
mismatch: $(BUILD)/mismatch/mismatch.dict
bank: $(BUILD)/bank/bank.dict

# current balance at the fifteen conditions and the two at low supply
$(BUILD)/curves/curves.dict: $(SPEC) $(CURVES)
	$(THIMUX) curves $(SPEC) -out $(BUILD)/curves -jobs $(JOBS)

$(BUILD)/mismatch/mismatch.dict: $(SPEC) $(CURVES)
	$(THIMUX) mismatch $(SPEC) -out $(BUILD)/mismatch -jobs $(JOBS)

$(BUILD)/bank/bank.dict: $(BUILD)/curves/curves.dict $(BUILD)/mismatch/mismatch.dict $(BANK)
	$(THIMUX) bank $(SPEC) -curves $(BUILD)/curves/curves.dict -mismatch $(BUILD)/mismatch/mismatch.dict \
		-out $(BUILD)/bank

# the committed bank report
bank-report: $(BUILD)/bank/bank.dict
	tclsh doc/reports/write_bank.tcl $(KIT) $(BUILD)/bank/report.txt doc/reports/bank_$(KIT).txt

netlist: $(BUILD)/bank/bank.dict
	$(THIMUX) netlist $(SPEC) -bank $< -out $(BUILD)/spice

layout: $(BUILD)/bank/bank.dict
	$(THIMUX) layout $(SPEC) -bank $< -magic $(BUILD)/magic -gds $(BUILD)/gds

# the configuration must list exactly the cells that the bank asks for
cells: $(BUILD)/bank/bank.dict
	$(THIMUX) cells $(SPEC) -bank $< -config signoff/tflash_$(KIT).toml

signoff: $(SIGNOFF_NEEDS_$(KIT))
	signoff run signoff/tflash_$(KIT).toml

# the whole bank under mismatch at 27 C and -40 C, outside CI (about 45
# core-minutes each); the report is committed
bank-mc: $(BUILD)/bank/bank.dict
	$(THIMUX) montecarlo $(SPEC) -bank $< -out $(BUILD)/montecarlo_27 -samples 40 -temp 27 -jobs $(JOBS)
	$(THIMUX) montecarlo $(SPEC) -bank $< -out $(BUILD)/montecarlo_-40 -samples 40 -temp -40 -jobs $(JOBS)
	tclsh doc/reports/write_mc.tcl $(KIT) doc/reports/bank_mc_$(KIT).txt \
		$(BUILD)/montecarlo_27/montecarlo.txt $(BUILD)/montecarlo_-40/montecarlo.txt

# Input load of the extracted tflash3 at tt 27 C, and the whole-converter DC
# check at tt 27 C and ff 125 C, the two at once, outside CI; the DC check
# reads the slice and trim benches of the last sign-off run, and both
# reports are committed
load:
	signoff sim signoff/tflash_$(KIT).toml load --corner tt
	{ echo "# written by make load from build/signoff/tflash_$(KIT).sim.load"; \
		cat build/signoff/tflash_$(KIT).sim.load/spec/load/tt/load.txt; } > doc/reports/load_$(KIT).txt

dccheck:
	mkdir -p $(BUILD)/dccheck
	for corner in tt ff; do { echo "name = \"tflash_$(KIT)_dccheck_$$corner\""; cat signoff/tflash_$(KIT).toml; } \
		> $(BUILD)/dccheck/$$corner.toml; done
	signoff sim $(BUILD)/dccheck/tt.toml dccheck --corner tt & typical=$$!; \
		signoff sim $(BUILD)/dccheck/ff.toml dccheck --corner ff --at temp=125; hot=$$?; \
		wait $$typical; typical=$$?; \
		{ echo "# written by make dccheck from build/signoff/tflash_$(KIT)_dccheck_tt.sim.dccheck and _ff.sim.dccheck"; \
		cat build/signoff/tflash_$(KIT)_dccheck_tt.sim.dccheck/spec/dccheck/tt/dccheck.txt; echo; \
		cat build/signoff/tflash_$(KIT)_dccheck_ff.sim.dccheck/spec/dccheck/ff_temp_125.0/dccheck.txt; } \
		> doc/reports/dccheck_$(KIT).txt; \
		test $$typical -eq 0 -a $$hot -eq 0

# The drop across the converter's supply straps at every condition of the
# idd bench of the last sign-off run, each slice alone from a resistance
# extraction of its own (outside CI, about a minute of ngspice on 8 cores).
straps:
	mkdir -p $(BUILD)/straps
	{ echo 'name = "tflash_$(KIT)_straps"'; cat signoff/tflash_$(KIT).toml; \
		for n in 1 2 3 4 5 6 7; do printf '\n[[cell]]\nname = "tslice%s"\nparasitics = "rc"\n' $$n; done; } \
		> $(BUILD)/straps/straps.toml
	signoff extract $(BUILD)/straps/straps.toml tslice1 tslice2 tslice3 tslice4 tslice5 tslice6 tslice7
	SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/tflash_$(KIT)/spice tclsh doc/reports/write_straps.tcl $(KIT) \
		build/signoff/tflash_$(KIT)/spec/idd build/extracted $(BUILD)/straps doc/reports/straps_$(KIT).txt

# The slice bench of slice 5 at ff 125 C on the reduced and the full view of
# the slice carved from the extracted tflash3 of the last sign-off run,
# outside CI (a few minutes of one core); the report is committed.
reduction:
	SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/tflash_$(KIT)/spice tclsh doc/reports/write_reduction.tcl $(KIT) \
		build/signoff/tflash_$(KIT)/spec/trim/ff_temp_125 5 ff 125 $(BUILD)/reduction doc/reports/reduction_$(KIT).txt

# the trim bench at every condition and sample of the last sign-off run
trim-report:
	tclsh doc/reports/write_trim.tcl $(KIT) build/signoff/tflash_$(KIT)/spec/values.csv \
		build/signoff/tflash_$(KIT)/spec/trim doc/reports/trim_$(KIT).txt

# every slice of the last sign-off run against the curves
slice-report: $(BUILD)/bank/bank.dict
	tclsh doc/reports/write_slice.tcl $(KIT) $(BUILD)/curves/curves.dict \
		$< build/signoff/tflash_$(KIT)/spec/values.csv doc/reports/slice_$(KIT).txt

# device fits at the fifteen conditions and the two at low supply
fit: $(BUILD)/fit/fits.dict

$(BUILD)/fit/fits.dict: $(SPEC) $(FIT)
	$(THIMUX) fit $(SPEC) -out $(BUILD)/fit -jobs $(JOBS)

heuristic: $(BUILD)/fit/fits.dict
	$(THIMUX) heuristic $(SPEC) -fits $< -out $(BUILD)/heuristic

# typical and the two ends of the span, the part of the prediction sweep
# that CI runs
predict-short:
	$(THIMUX) fit $(SPEC) -conditions short -out $(BUILD)/fit_short -jobs $(JOBS)
	$(THIMUX) heuristic $(SPEC) -fits $(BUILD)/fit_short/fits.dict
	$(THIMUX) predict $(SPEC) -fits $(BUILD)/fit_short/fits.dict -out $(BUILD)/predict_short \
		-jobs $(JOBS) -max_mv 20

# the check that catches a wrong model at tt 27 C
predict-check:
	$(THIMUX) fit $(SPEC) -conditions typical -out $(BUILD)/fit_typical -jobs $(JOBS)
	$(THIMUX) predict $(SPEC) -fits $(BUILD)/fit_typical/fits.dict -out $(BUILD)/predict_typical \
		-jobs $(JOBS) -max_mv 20

# every condition, outside CI; the report is committed
predict-report: $(BUILD)/fit/fits.dict
	$(THIMUX) predict $(SPEC) -fits $< -out $(BUILD)/predict -jobs $(JOBS)
	tclsh doc/reports/write_report.tcl $(KIT) $(SPEC) $< $(BUILD)/predict/report.txt \
		doc/reports/predict_$(KIT).txt

test: setup
	tclsh tests/all.tcl

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
