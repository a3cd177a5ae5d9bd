# --------------------------------------------------------------------------
# xschemrc
# Project xschem setup over the IHP SG13G2 kit
# --------------------------------------------------------------------------

# The kit's rc reads PDK to find its own folders, and this machine sets PDK
# to sky130A for everyone, so it is pinned here before the kit is sourced.
set env(PDK) ihp-sg13g2

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# --------------------------------------------------------------------------
# Project library
# --------------------------------------------------------------------------

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
