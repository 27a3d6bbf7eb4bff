export DESIGN_NAME = nipla_demo

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

# FLOORPLAN
# About 8,700 um2 of cells in 34 rows of 276 sites, so half the core is filled.
# Rows start on multiples of the row height, so the core corners are given on that grid.
export DIE_AREA = 0 0 172.8 173.88
export CORE_AREA = 20.16 22.68 152.64 151.2
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Only CLKR gets a tree. The kit's fanout limit of 8 holds for the clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
