FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= 2

work := $(abspath ../build/flow)
results := $(work)/results/ihp-sg13g2/jundac_logic/base
sources := config.mk constraint.sdc make_tracks.tcl fastroute.tcl post_cts.tcl activity.tcl ../rtl/jundac_logic.sv

orfs = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/config.mk \
	WORK_HOME=$(work) NUM_CORES=$(NUM_CORES)

.PHONY: all clean

all: $(work)/done

# ORFS does not track its own configuration, so any change reruns the whole flow
$(work)/done: $(sources)
	rm -rf $(work)
	mkdir -p $(work)
	$(orfs) finish > $(work)/flow.log 2>&1 || { tail -n 40 $(work)/flow.log >&2; exit 1; }
	test -f $(results)/6_final.odb -a -f $(results)/6_final.v -a -f $(results)/6_final.gds
	touch $@

clean:
	rm -rf $(work)
