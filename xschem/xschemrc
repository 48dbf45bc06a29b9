# the kit's xschemrc builds its model and library paths from env(PDK), so
# pin it here because the machine default names another kit
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
