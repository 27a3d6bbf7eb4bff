export DESIGN_NAME = tmr_chain32

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

# FLOORPLAN
export DIE_AREA = 0 0 132.48 132.3
export CORE_AREA = 18.72 18.9 113.76 113.4
export PLACE_DENSITY = 0.45
