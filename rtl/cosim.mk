# vlnggen names the library after the first source whose name ends in .v,
# so the top is passed first through a link under that name.

COSIM_DIR := build/cosim
COSIM_RTL := rtl/liras_ctrl.sv rtl/liras_counter.sv rtl/liras_digital.sv rtl/liras_logic.sv
COSIM_LIB := $(COSIM_DIR)/liras_logic.so

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_RTL) rtl/cosim.mk
	rm -rf $(COSIM_DIR)/liras_logic_obj_dir $(COSIM_LIB)
	mkdir -p $(COSIM_DIR)
	ln -sf ../../rtl/liras_logic.sv $(COSIM_DIR)/liras_logic.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module liras_logic \
		liras_logic.v ../../rtl/liras_digital.sv ../../rtl/liras_ctrl.sv ../../rtl/liras_counter.sv \
		< /dev/null > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(COSIM_LIB) || (cat $(COSIM_DIR)/vlnggen.log; exit 1)

cosim-clean:
	rm -rf $(COSIM_DIR)
