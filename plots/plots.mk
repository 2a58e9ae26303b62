# Datasheet curves of the extracted core, doc/curve_*.png
#
# Each run is BENCH.CORNER or BENCH.CORNER.SAMPLES with its own folder in
# build/curves. Every signoff sim gets one core and make runs two at once,
# the 300-sample run first because it takes about half an hour.
.PHONY: curves curves-im3
CURVES := build/curves
CURVE_JOBS := 2
CURVE_CORNERS := tt slow_hot slow_cold fast_cold
CURVE_RUNS := rin.tt.300 $(CURVE_CORNERS:%=rf.%) $(CURVE_CORNERS:%=rin.%) rin_temp.tt \
  startup.tt startup.slow_cold

curves: netlist gds
	@rm -rf $(CURVES)
	@mkdir -p $(CURVES)
	@tclsh plots/curves.tcl stamp > $(CURVES)/stamp
	@$(MAKE) --no-print-directory -j$(CURVE_JOBS) $(CURVE_RUNS:%=$(CURVES)/%.log)
	@tclsh plots/curves.tcl draw $(CURVES) doc

$(CURVES)/%.log: FORCE
	@tclsh plots/curves.tcl sim $* $(CURVES)

# The two-tone plot, from the model bench's runs of make records-twotone
curves-im3:
	tclsh plots/im3.tcl build/signoff build/curves/im3 doc/curve_im3.png
