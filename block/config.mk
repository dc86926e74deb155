export DESIGN_NAME = adder_bank
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(AMBLE_ROOT)/rtl/adder_bank.v $(AMBLE_ROOT)/rtl/rca8.v
export SDC_FILE      = $(AMBLE_ROOT)/block/adder_bank.sdc

# AMBLE-CARRY CELLS
export ADDITIONAL_LEFS      = $(foreach cell,$(AMBLE_CELLS),$(AMBLE_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(AMBLE_CELLS),$(AMBLE_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_SLOW_LIBS = $(AMBLE_ROOT)/build/lib/amble_carry_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(AMBLE_ROOT)/build/lib/amble_carry_fast_1p32V_m40C.lib
export ADDITIONAL_TYP_LIBS  = $(AMBLE_ROOT)/build/lib/amble_carry_typ_1p20V_27C.lib

# CORNERS
export CORNERS = slow fast
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN (a core for 50% utilisation, with the platform's power ring in the 20 um margin).
# The stock grid's TopMetal2 straps need 53.6 um of core height (PDN-0185). With the relaid cells a
# square core at 50% is 14 rows, 52.92 um, high and fails, as a square core at 55% did before; 10%
# taller than wide, it is 15 rows (56.70 um).
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1.1
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(AMBLE_ROOT)/block/make_tracks.tcl
export FASTROUTE_TCL = $(AMBLE_ROOT)/block/fastroute.tcl
export POST_PDN_TCL = $(AMBLE_ROOT)/block/dont_touch.tcl

# Only fill cells fill the rows. The flow fills after detailed routing, and decap cells placed then
# can break M1.b against routed Metal1 (platform notes of signoff help closing).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
