* CML divide-by-two: master-slave latch pair with inverted feedback
.subckt cml_divider vdd vss clkp clkn divp divn nbias en
* master, transparent while clkp > clkn; data is the slave output crossed over
xmaster vdd vss clkp clkn divn divp masterp mastern nbias en cml_latch
* slave, transparent while clkn > clkp
xslave vdd vss clkn clkp masterp mastern divp divn nbias en cml_latch
* latch-to-latch routes
xcmp masterp vss cparasitic c=5f
xcmn mastern vss cparasitic c=5f
* output routes to the PLL input
xcop divp vss cparasitic c=15f
xcon divn vss cparasitic c=15f
.ends cml_divider
