# =============================================================================
# config.mk : ORFS test design with the ZURAD drop-in
# =============================================================================
export DESIGN_NAME     = zr_orfs_test
export DESIGN_NICKNAME = zr_orfs_test
export PLATFORM        = ihp-sg13g2

ifeq ($(origin ZURAD_HOME),undefined)
  ZURAD_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
endif
include $(ZURAD_HOME)/flow/orfs/zurad.mk

export VERILOG_FILES = $(ZURAD_HOME)/tests/orfs/zr_orfs_test.v
export SDC_FILE      = $(ZURAD_HOME)/tests/orfs/constraint.sdc

# The platform's power ring needs the margin around a 70 um core.
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 30 30 100 100
export OR_SEED   = 1
