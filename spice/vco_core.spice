* vco_core: LC VCO core of catchstart-lc-vco

.subckt vco_core vdd vss tankp tankn vtune band0 band1 band2 en nbias vbn vgb vgh

* pairs and tail
xpairn tankp tankn tail vbn vss cross_pair_n
xpairp vdd tankp tankn cross_pair_p
xtail tail nbias en vss tail_mirror

* varactor sections: gates on vgb and vgh, about 0.3 V apart, so that the C-V steps lie
* near 0.65 and 0.95 V of Vtune and no gate sits more than 1.6 V from a railed Vtune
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

* band trim: band 111 reaches 2.34 GHz at slow MOS with bcs passives, 1.32 V, 85 C
xtrim tankp tankn cap_cmim w=7.9u l=7.9u m=1

* vtune decoupling, 2.4 pF against the varactors' 2f charge, in four pieces under the
* generator's 30 um limit
xdecouple0 vtune vss cap_cmim w=20u l=20u m=1
xdecouple1 vtune vss cap_cmim w=20u l=20u m=1
xdecouple2 vtune vss cap_cmim w=20u l=20u m=1
xdecouple3 vtune vss cap_cmim w=20u l=20u m=1

.ends vco_core
