export DESIGN_NAME = nipla_demo

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

# FLOORPLAN
# About 10,100 um2 of cells in 22 rows of 717 sites, so a third of the core is filled. The core
# is wide enough for pl_phgen4_1 (678 sites).
# Rows start on multiples of the row height, so the core corners are given on that grid.
export DIE_AREA = 0 0 384 128.52
export CORE_AREA = 20.16 22.68 364.32 105.84
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Only CLKR gets a tree. The kit's fanout limit of 8 holds for the clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
