# ----------------------------------------------------------------------------
# xschemrc    project xschem setup on the IHP SG13G2 kit
# ----------------------------------------------------------------------------

# Kit setup
# PDK is forced because the kit's xschemrc takes the process from the
# environment, and a shell left set up for another kit finds no devices.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
