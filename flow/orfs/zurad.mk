# =============================================================================
# zurad.mk : the ZURAD library in an ORFS design on ihp-sg13g2
# =============================================================================
# Included from a design's config.mk after PLATFORM is set.
ifeq ($(origin ZURAD_HOME),undefined)
  ZURAD_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
endif

ifneq ($(PLATFORM),ihp-sg13g2)
  $(error zurad.mk: the ZURAD cells are drawn for PLATFORM = ihp-sg13g2, not '$(PLATFORM)'; set PLATFORM ahead of the include)
endif
ifeq ($(wildcard $(ZURAD_HOME)/lef/zurad.lef),)
  $(error zurad.mk: $(ZURAD_HOME)/lef/zurad.lef is missing; set ZURAD_HOME to the ZURAD checkout)
endif

ZURAD_TYP_LIB  := $(ZURAD_HOME)/lib/zurad_typ_1p20V_25C.lib
ZURAD_SLOW_LIB := $(ZURAD_HOME)/lib/zurad_slow_1p08V_125C.lib
ZURAD_FAST_LIB := $(ZURAD_HOME)/lib/zurad_fast_1p32V_m40C.lib
$(foreach lib,$(ZURAD_TYP_LIB) $(ZURAD_SLOW_LIB) $(ZURAD_FAST_LIB),\
  $(if $(wildcard $(lib)),,$(error zurad.mk: $(lib) is missing; the checkout ships the typ, slow and fast Liberty)))

# ---- views ----------------------------------------------------------------------
# GDS is built, not shipped: `make views` in the ZURAD checkout writes build/gds.
export ADDITIONAL_LEFS      += $(ZURAD_HOME)/lef/zurad.lef
# ORFS reads the slow and fast Liberty only for a design that names those
# corners in CORNERS, and LIB_FILES (typ) otherwise.
export ADDITIONAL_TYP_LIBS  += $(ZURAD_TYP_LIB)
export ADDITIONAL_SLOW_LIBS += $(ZURAD_SLOW_LIB)
export ADDITIONAL_FAST_LIBS += $(ZURAD_FAST_LIB)
export ADDITIONAL_GDS       += $(wildcard $(ZURAD_HOME)/build/gds/zr_*.gds)
export ADDITIONAL_SITES     += zr_dh_site
ifeq ($(wildcard $(ZURAD_HOME)/build/gds/zr_*.gds),)
  $(warning zurad.mk: no GDS under $(ZURAD_HOME)/build/gds, so the final GDS will lack the ZURAD cells; run make views there first)
endif

# ---- filters kept through optimisation ----------------------------------------
# The filters are buffers by function, so the floorplan's remove_buffers and
# timing repair would delete them. They are dont_touch from the synthesised
# netlist on, except around the power grid, because global_connect skips the
# supply pins of dont_touch instances. A hook the design already sets is not
# overwritten silently: source the named script from it instead.
define zurad_hook
  ifneq ($$(strip $$($(1))),)
    $$(error zurad.mk: $(1) is already set to '$$($(1))'; source $(2) from that script instead)
  endif
  export $(1) = $(2)
endef

$(eval $(call zurad_hook,POST_SYNTH_TCL,$(ZURAD_HOME)/flow/zurad_dont_touch.tcl))
$(eval $(call zurad_hook,PRE_PDN_TCL,$(ZURAD_HOME)/flow/orfs/release_filters.tcl))
$(eval $(call zurad_hook,POST_PDN_TCL,$(ZURAD_HOME)/flow/zurad_dont_touch.tcl))
