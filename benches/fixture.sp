* testbench fixture: the readout's reference current source

* 100 uA sourced into the pixel's IREF pin by a PMOS mirror on the readout's own supply
.subckt iref_source out
Vbench supply 0 2.0
Iref gate 0 100u
Xdiode gate gate supply supply sg13_hv_pmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=40.6u pd=40.6u
Xout out gate supply supply sg13_hv_pmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=40.6u pd=40.6u
.ends iref_source
