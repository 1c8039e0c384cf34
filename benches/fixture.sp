* testbench fixture: the readout's reference current source

* 100 uA sourced into the pixel's IREF pin by a PMOS mirror on the readout's own supply
.subckt iref_source out
Vbench supply 0 {vdd}
Iref gate 0 100u
Xdiode gate gate supply supply sg13_hv_pmos w=40u l=2u as=11.6p ad=11.6p ps=80.58u pd=80.58u
Xout out gate supply supply sg13_hv_pmos w=40u l=2u as=11.6p ad=11.6p ps=80.58u pd=80.58u
.ends iref_source

* carrier of the 140 GHz transients
* The trapezoidal rule at a fixed 0.25 ps step answers a tone at f as the circuit does at
* tan(pi f h) / (pi h), 0.4% higher at 140 GHz, so every tank reads detuned. The transients
* drive at 139.43985 GHz, which the rule maps onto exactly 140 GHz (pre-warping).
.param carrier_tran = 139.43985g
