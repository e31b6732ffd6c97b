# Nemap project rc: xschem --rcfile xschem/xschemrc

# the kit's rc starts the library path afresh, so it comes first
if {![info exists MODELS_NGSPICE]} {
  if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    puts stderr "xschemrc: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
    exit 1
  }
  set env(PDK) ihp-sg13g2
  source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
}

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
