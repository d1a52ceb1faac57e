LOGIC_BUILD := build/rtl
LOGIC_SOURCES := rtl/sar_control_cosim.v rtl/sar_control.sv
LOGIC_LIBRARY := $(LOGIC_BUILD)/sar_control_cosim.so

.PHONY: logic logic-test logic-power logic-bench

logic: $(LOGIC_LIBRARY)

# vlnggen exits with 0 even when the compile fails, so the library is removed
# first and its presence is the test
$(LOGIC_LIBRARY): $(LOGIC_SOURCES)
	rm -rf $@ $(LOGIC_BUILD)/sar_control_cosim_obj_dir
	mkdir -p $(LOGIC_BUILD)
	cd $(LOGIC_BUILD) && ngspice vlnggen $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(LOGIC_BUILD)/vlnggen.log; echo "vlnggen failed, see $(LOGIC_BUILD)/vlnggen.log"; exit 1; }

logic-test: $(LOGIC_LIBRARY)
	python3 -m pytest -q tests/test_cosim.py

logic-power:
	python3 benches/logic_power.py four
	python3 benches/logic_power.py one

logic-bench:
	signoff sim $(CONFIG) logic
