# d_cosim library of the SAR logic for ngspice
# vlnggen names the library after the first .v file and exits 0 even when Verilator or the compiler fails, so
# the rule runs it in build/cosim, checks that the library was written and renames it.
COSIM_SRC := rtl/outsar_sar_cosim.v rtl/outsar_sar.sv

build/cosim/outsar_sar.so: $(COSIM_SRC) rtl/Makefile.inc
	@mkdir -p $(@D)
	rm -rf $(@D)/outsar_sar_cosim.so $(@D)/outsar_sar_cosim_obj_dir $@
	cd $(@D) && ngspice -b vlnggen -- --top-module outsar_sar_cosim $(COSIM_SRC:%=../../%) > vlnggen.log 2>&1 \
	  ; test -f outsar_sar_cosim.so || { tail -40 vlnggen.log; echo "vlnggen wrote no outsar_sar_cosim.so"; exit 1; }
	mv $(@D)/outsar_sar_cosim.so $@
