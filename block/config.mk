# ORFS design configuration for the yokededge block (the specification,
# sections 7.7 and 8). Run through `python -m yokededge.block`, which sets the
# flow's WORK_HOME under build/block/. Kit views are read from $PDK_ROOT (the
# kit as installed), not from the flow's platform copies.

YO_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
YO_KIT  ?= $(PDK_ROOT)/ihp-sg13g2
YO_STD  := $(YO_KIT)/libs.ref/sg13g2_stdcell

# Project cell views. yokededge.block points these at a stand-in while the
# real views do not exist yet; the defaults are the real files.
YO_CELL_LEF  ?= $(YO_ROOT)/cells/yo_detff_yu12_1/yo_detff_yu12_1.lef
YO_SITE_LEF  ?= $(YO_ROOT)/cells/yo_dh_site.lef
YO_CELL_GDS  ?= $(YO_ROOT)/build/yo_detff_yu12_1/yo_detff_yu12_1.gds
YO_CELL_TYP  ?= $(YO_ROOT)/cells/yo_detff_yu12_1/yo_detff_yu12_1_typ.lib
YO_CELL_SLOW ?= $(YO_ROOT)/cells/yo_detff_yu12_1/yo_detff_yu12_1_slow.lib

export DESIGN_NAME     = yo_block
export DESIGN_NICKNAME = yo_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(YO_ROOT)/block/yo_block.v
export SDC_FILE      = $(YO_ROOT)/block/constraint.sdc

# Kit files as installed (the platform folder holds older copies).
export TECH_LEF  = $(YO_STD)/lef/sg13g2_tech.lef
export SC_LEF    = $(YO_STD)/lef/sg13g2_stdcell.lef
export GDS_FILES = $(YO_STD)/gds/sg13g2_stdcell.gds $(YO_CELL_GDS)
export TYP_LIB_FILES  = $(YO_STD)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(YO_CELL_TYP)
export SLOW_LIB_FILES = $(YO_STD)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(YO_CELL_SLOW)
export FAST_LIB_FILES = $(YO_STD)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
export CDL_FILE       = $(YO_STD)/cdl/sg13g2_stdcell.cdl
# OpenRCX rules: the kit's one (typical) interconnect RC set.
export RCX_RULES      = $(YO_KIT)/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules

# The project's double-height cell and its site (0.48 x 7.56).
export ADDITIONAL_LEFS  = $(YO_SITE_LEF) $(YO_CELL_LEF)
export ADDITIONAL_SITES = yo_dh

# Yosys must never map a plain register onto the DETFF (section 6.2).
export DONT_USE_CELLS = yo_detff_yu12_1

# Fill cells only: no decap cells (a decap next to a router Via1 pad gives an
# M1.b marker, see the toolchain notes).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Power grid: the platform's pdn.tcl, unchanged (no PDN_TCL here): a
# TopMetal1/TopMetal2 ring around the core, Metal1 follow-pin rails, and
# TopMetal1 and TopMetal2 stripes (pitch 75.6 um) with a via stack from every
# Metal1 rail up to each TopMetal1 stripe.
# Fixed floorplan: a 100.8 x 105.84 um core (28 kit rows), 20 um inside the
# die, so that the ring fits and three TopMetal1 stripes cross the core.
export DIE_AREA  = 0 0 141.12 143.64
export CORE_AREA = 20.16 18.9 120.96 124.74
# No placement region: at this density the placer spreads the 32 DETFFs of
# block/yo_block.v over the core, under the stripes among other places, and
# the seed is fixed; yokededge.block checks that at least two of them have a
# stripe's via stack on a rail.
export PLACE_DENSITY = 0.40

export NUM_CORES = 2
export OR_SEED   = 42
