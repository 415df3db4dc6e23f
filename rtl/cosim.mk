# ngspice d_cosim models of the offset search, built by ngspice's vlnggen script
# with Verilator. Icarus through ivlng hung or lost its ports in some runs.
# The function bench runs the full settling wait from power-up. The trim bench
# starts from the settled operating point and takes a short wait.

KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COSIM_SOURCES := rtl/offset_search_cosim.sv rtl/offset_search.sv $(KIT_CELLS)/sg13g2_stdcell.v $(KIT_CELLS)/sg13g2_udp.v
SHORT_WAIT := 16

.PHONY: cosim
cosim: build/cosim/offset_search.so build/cosim/offset_search_short.so

build/cosim/offset_search.so: WAIT = 256
build/cosim/offset_search_short.so: WAIT = $(SHORT_WAIT)

# ngspice needs -- before the Verilator options, or takes them as its own.
# vlnggen names its output after the first .v source, and it refuses to run
# beside a stale inputs.h, hence a scratch folder. Verilator ignores the kit
# cells' specify blocks, so that warning is off.
build/cosim/%.so: $(COSIM_SOURCES) rtl/cosim.mk
	@rm -rf build/cosim/$* && mkdir -p build/cosim/$*
	cp $(COSIM_SOURCES) build/cosim/$*/
	cd build/cosim/$* && ngspice vlnggen -- -GWAIT_CYCLES=$(WAIT) -Wno-SPECIFYIGN --top-module offset_search_cosim \
	  $(notdir $(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -s build/cosim/$*/sg13g2_stdcell.so || { tail -20 build/cosim/$*/vlnggen.log; exit 1; }
	mv build/cosim/$*/sg13g2_stdcell.so $@
