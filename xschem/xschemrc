# livtank xschem setup on top of the IHP SG13G2 kit

# The kit rcfile builds its paths from $env(PDK), so pin it here in case the
# shell still points at another kit.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]
