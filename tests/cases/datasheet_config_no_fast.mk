# Written by hand for tests/test_datasheet.py: flow settings in the shape of bagel_block's, without ADDITIONAL_FAST_LIBS
BAGEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = datasheet_case
OUR_CELLS = bagel_fa14_1 \
            bagel_xor2tf_1
PASS_CELLS = $(OUR_CELLS)
export ADDITIONAL_LEFS += $(OUR_CELLS:%=$(BAGEL_ROOT)/views/lef/%.lef)
export ADDITIONAL_GDS += $(OUR_CELLS:%=$(BAGEL_ROOT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS += $(BAGEL_ROOT)/views/lib/bagel_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(BAGEL_ROOT)/views/lib/bagel_slow_1p08V_125C.lib
export ADDITIONAL_LIBS += $(BAGEL_ROOT)/views/lib/bagel_typ_1p20V_25C.lib
export DONT_USE_CELLS += $(PASS_CELLS)
export DONT_USE_CELLS += sg13g2_nor4_1
export PRE_FLOORPLAN_TCL = $(BAGEL_ROOT)/blocks/bagel_block/dont_touch.tcl
export CORE_UTILIZATION = 40
