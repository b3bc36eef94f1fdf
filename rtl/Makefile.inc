# d_cosim libraries of the SAR logic for ngspice: the product, with outsar_sar's own calibration repeat count,
# and copies with 2^N repeats for the transistor calibration benches (outsar_sar_repeatN.so; N = 1 for
# cal_agreement)
# vlnggen names the library after the first .v file and exits 0 even when Verilator or the compiler fails, so
# each rule runs it in a folder of its own, checks that the library was written and renames it.
COSIM_SRC := rtl/outsar_sar_cosim.v rtl/outsar_sar.sv

define vlnggen
	rm -rf $(1) && mkdir -p $(1)
	cd $(1) && ngspice -b vlnggen -- --top-module outsar_sar_cosim $(2) $(COSIM_SRC:%=$(CURDIR)/%) > vlnggen.log 2>&1 \
	  ; test -f outsar_sar_cosim.so || { tail -40 vlnggen.log; echo "vlnggen wrote no outsar_sar_cosim.so in $(1)"; exit 1; }
endef

build/cosim/outsar_sar.so: $(COSIM_SRC) rtl/Makefile.inc
	$(call vlnggen,build/cosim/product,)
	mv build/cosim/product/outsar_sar_cosim.so $@

build/cosim/outsar_sar_repeat%.so: $(COSIM_SRC) rtl/Makefile.inc
	$(call vlnggen,build/cosim/repeat$*,-DOUTSAR_CAL_REPEAT_LOG2=$*)
	mv build/cosim/repeat$*/outsar_sar_cosim.so $@
