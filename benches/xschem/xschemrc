# the doubler's set-up, and this folder for the testbenches
source [file dirname [file normalize [info script]]]/../../design/doubler/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
