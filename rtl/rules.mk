# Controller RTL: the vvp that d_cosim loads, and the logic testbench

build/rtl/controller.vvp: rtl/controller.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ rtl/controller.sv

build/rtl/tb_controller.vvp: rtl/tb_controller.sv rtl/controller.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s tb_controller -o $@ rtl/tb_controller.sv rtl/controller.sv

# vvp exits non-zero on $fatal. The grep fails the target when the bench
# ends early without printing both figures.
.PHONY: logic-bench
logic-bench: build/rtl/tb_controller.vvp
	@vvp -n build/rtl/tb_controller.vvp > build/rtl/logic_bench.log || { cat build/rtl/logic_bench.log; exit 1; }
	@cat build/rtl/logic_bench.log
	@test "$$(grep -cE '^(mismatches|unknown_outputs) = [0-9]+$$' build/rtl/logic_bench.log)" = 2
