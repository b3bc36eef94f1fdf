# Outsar xschem set-up: the kit's sky130A settings, then this folder for the project's leaf cells.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
# netlisting needs no simulator link: no listening socket, so parallel runs of make do not contend for a port
set bespice_listen_port {}
