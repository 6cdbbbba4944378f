IVERILOG ?= iverilog

COUNTER_SOURCES := rtl/osc_counter.sv rtl/osc_counter_cosim.sv

counter: build/rtl/osc_counter_cosim.vvp

build/rtl/osc_counter_cosim.vvp: $(COUNTER_SOURCES) rtl/counter.mk
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s osc_counter_cosim -o $@ $(COUNTER_SOURCES)
