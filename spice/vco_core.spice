* vco_core: LC VCO core of catchstart-lc-vco

.subckt vco_core vdd vss tankp tankn vtune band0 band1 band2 en nbias vbn vgb vgh

* pairs and tail
xpairn tankp tankn tail vbn vss cross_pair_n
xpairp vdd tankp tankn cross_pair_p
xtail tail nbias en vss tail_mirror

* varactor sections: gates on vgb and vgh, about 0.2 and 0.4 V while running; each section's
* 22.9 um coupling MIM against 172.8 um of varactor holds its gate swing near 0.56 of the
* tank's, so that a gate sits at most 1.50 V from a railed Vtune (stress, ss_cold, 1.32 V,
* Vtune 1.32 V, extracted core, design run with the bank plates still on rppd; the row's
* worst in CI is the buffer input's gate to bulk, 1.568 V)
xvar0 tankp tankn vtune vgb vdd vss varactor_pair
xvar1 tankp tankn vtune vgh vdd vss varactor_pair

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
