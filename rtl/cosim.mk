# ==============================================================================
# cosim.mk    Icarus image of the counter for ngspice d_cosim
# ==============================================================================

build/cosim/gq_counter.vvp: rtl/gq_counter.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $<
