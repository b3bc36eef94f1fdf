# OpenROAD flow of the SAR logic, every output under build/flow
FLOW_WORK    := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/outsar_sar/base
FLOW_SOURCES := rtl/outsar_sar.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/post_floorplan.tcl flow/Makefile.inc

.PHONY: flow
flow: build/flow/flow.done

# ORFS tracks neither this configuration nor the hook script, so any change to the sources starts the flow
# afresh. It is started inside build/flow so that nothing it writes lands in the source tree, and on one job:
# under make -j its floorplan targets race (no rule for 2_1_floorplan.sdc).
build/flow/flow.done: $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(FLOW_WORK) finish > flow.log 2>&1 || { tail -40 flow.log; echo "the flow failed: see $(FLOW_WORK)/flow.log"; exit 1; }
	for file in $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
	    $(FLOW_WORK)/logs/sky130hd/outsar_sar/base/5_2_route.json; do \
	  test -s $$file || { echo "the flow wrote no $$file"; exit 1; }; done
	test -f $(FLOW_WORK)/reports/sky130hd/outsar_sar/base/5_route_drc.rpt || { echo "the flow wrote no route DRC report"; exit 1; }
	touch $@
