build := ../build/logic
rtl := jundac_logic.sv

.PHONY: all bench clean

all: $(build)/jundac_logic.so

# vlnggen names its library after a .v source, so it reads the rtl through a link
$(build)/jundac_logic.so: $(rtl)
	mkdir -p $(build)
	rm -rf $@ $(build)/jundac_logic_obj_dir
	ln -sf ../../rtl/$(rtl) $(build)/jundac_logic.v
	cd $(build) && ngspice vlnggen jundac_logic.v > vlnggen.log 2>&1
	@test -f $@ || { cat $(build)/vlnggen.log >&2; echo "vlnggen built no library" >&2; exit 1; }

$(build)/logic_tb: tb/logic_tb.sv $(rtl)
	mkdir -p $(build)
	verilator --binary --timing -Wall --top-module logic_tb --Mdir $(build)/logic_tb_obj_dir \
		-o ../logic_tb tb/logic_tb.sv $(rtl) > $(build)/logic_tb_build.log 2>&1 \
		|| { cat $(build)/logic_tb_build.log >&2; exit 1; }

$(build)/reset_tb.vvp: tb/reset_tb.sv $(rtl)
	mkdir -p $(build)
	iverilog -g2012 -Wall -o $@ tb/reset_tb.sv $(rtl) > $(build)/reset_tb_build.log 2>&1 \
		|| { cat $(build)/reset_tb_build.log >&2; exit 1; }

# only the two figure lines reach stdout, and a missing one fails the bench
bench: $(build)/logic_tb $(build)/reset_tb.vvp
	$(build)/logic_tb > $(build)/logic_tb.log 2>&1 || { cat $(build)/logic_tb.log >&2; exit 1; }
	vvp -n $(build)/reset_tb.vvp > $(build)/reset_tb.log 2>&1 || { cat $(build)/reset_tb.log >&2; exit 1; }
	grep -x 'failures = [0-9]*' $(build)/logic_tb.log
	grep -x 'unknown_outputs = [0-9]*' $(build)/reset_tb.log

clean:
	rm -rf $(build)
