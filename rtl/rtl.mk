# Run from the project root, alone (make -f rtl/rtl.mk) or included by the
# project Makefile. The first target here becomes the default goal of an
# including Makefile that has none yet, so its own default is restored below.
rtl_saved_goal := $(.DEFAULT_GOAL)

IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD ?= build

.PHONY: rtl rtl-test

rtl: $(RTL_BUILD)/receiver.vvp

$(RTL_BUILD)/receiver.vvp: rtl/receiver.sv rtl/receiver_cosim.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s receiver_cosim -o $@ $^

$(RTL_BUILD)/receiver_tb.vvp: rtl/receiver.sv tests/receiver_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s receiver_tb -o $@ $^

# vvp exits 0 whatever the testbench found, so the summary line decides
rtl-test: $(RTL_BUILD)/receiver_tb.vvp $(RTL_BUILD)/receiver.vvp
	$(VVP) -n $< > $(RTL_BUILD)/receiver_tb.log; status=$$?; \
	cat $(RTL_BUILD)/receiver_tb.log; \
	test $$status -eq 0 && tail -n 1 $(RTL_BUILD)/receiver_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$'

ifneq ($(rtl_saved_goal),)
.DEFAULT_GOAL := $(rtl_saved_goal)
endif
