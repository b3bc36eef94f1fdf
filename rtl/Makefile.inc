# rtl/Makefile.inc: build of the d_cosim library of the SAR logic (included by the top Makefile).
#   build/cosim/outsar_sar.so  Verilator model of outsar_sar behind its vector wrapper, for ngspice's
#                              d_cosim (.model ... d_cosim simulation="<path>/outsar_sar.so").
# ngspice's vlnggen script runs Verilator (with --CFLAGS -fpic, no -march=native) and links a shared library
# named after the first .v file on its command line (outsar_sar_cosim.so), in the current directory; the
# rule runs it inside build/cosim and renames the result. vlnggen ends with status 0 even when Verilator or
# the compiler fails, so the rule checks that the library was written.
COSIM_SRC := rtl/outsar_sar_cosim.v rtl/outsar_sar.sv

build/cosim/outsar_sar.so: $(COSIM_SRC) rtl/Makefile.inc
	@mkdir -p $(@D)
	rm -rf $(@D)/outsar_sar_cosim.so $(@D)/outsar_sar_cosim_obj_dir $@
	cd $(@D) && ngspice -b vlnggen -- --top-module outsar_sar_cosim $(COSIM_SRC:%=../../%) > vlnggen.log 2>&1 \
	  ; test -f outsar_sar_cosim.so || { tail -40 vlnggen.log; echo "vlnggen wrote no outsar_sar_cosim.so"; exit 1; }
	mv $(@D)/outsar_sar_cosim.so $@
