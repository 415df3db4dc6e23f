# ngspice d_cosim models of the offset search, built by ngspice's vlnggen script
# with Verilator. Icarus through ivlng hung or lost its ports in some runs.
# The function bench runs the full settling wait from power-up. The trim bench
# starts from the settled operating point and takes a short wait.

COSIM_SOURCES := rtl/offset_search_cosim.sv rtl/offset_search.sv benches/clock_gate_model.sv
SHORT_WAIT := 16

.PHONY: cosim
cosim: build/cosim/offset_search.so build/cosim/offset_search_short.so

build/cosim/offset_search.so: WAIT = 256
build/cosim/offset_search_short.so: WAIT = $(SHORT_WAIT)

# ngspice needs -- before the Verilator options, or takes them as its own.
# vlnggen names its output after a .v source, so with .sv sources it writes
# ".so", and it refuses to run beside a stale inputs.h, hence a scratch folder.
build/cosim/%.so: $(COSIM_SOURCES) rtl/cosim.mk
	@rm -rf build/cosim/$* && mkdir -p build/cosim/$*
	cp $(COSIM_SOURCES) build/cosim/$*/
	cd build/cosim/$* && ngspice vlnggen -- -GWAIT_CYCLES=$(WAIT) $(notdir $(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -s build/cosim/$*/.so || { tail -20 build/cosim/$*/vlnggen.log; exit 1; }
	mv build/cosim/$*/.so $@
