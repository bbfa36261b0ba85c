* vco_core: LC VCO core of catchstart-lc-vco

.subckt vco_core vdd vss tankp tankn vtune band0 band1 band2 en nbias vbn vgb vgh

* pairs and tail
xpairn tankp tankn tail vbn vss cross_pair_n
xpairp vdd tankp tankn cross_pair_p
xtail tail nbias en vss tail_mirror

* varactor sections, their steps staggered across Vtune: section 0 (wells on vtune, gates on
* vgb near 0.14 V) covers the lower half and section 1 (inversion-mode, wells on vdd, gates on
* vgh near 0.44 V) the upper half. Section 1 cannot accumulate; section 0's gates sit at the
* flat bottom of its C-V at Vtune 0.2 V but swing into inversion, so averaged over the swing its
* capacitance still rises with Vtune (cv bench). Each gate's bias and coupling MIM keep
* it within 1.65 V of its channel and well with Vtune railed at 0 or VDD (gate_stress)
xvar0 tankp tankn vtune vgb vdd vss varactor_pair
xvar1 tankp tankn vtune vgh vdd vss varactor_pair_vdd

* band bank, binary weighted
xbank0 tankp tankn band0 vdd vss bank_unit
xbank1 tankp tankn band1 vdd vss bank_unit
xbank2 tankp tankn band1 vdd vss bank_unit
xbank3 tankp tankn band2 vdd vss bank_unit
xbank4 tankp tankn band2 vdd vss bank_unit
xbank5 tankp tankn band2 vdd vss bank_unit
xbank6 tankp tankn band2 vdd vss bank_unit

* vtune decoupling, 2.4 pF against the varactors' 2f charge, in four pieces under the
* generator's 30 um limit
xdecouple0 vtune vss cap_cmim w=20u l=20u m=1
xdecouple1 vtune vss cap_cmim w=20u l=20u m=1
xdecouple2 vtune vss cap_cmim w=20u l=20u m=1
xdecouple3 vtune vss cap_cmim w=20u l=20u m=1

.ends vco_core
