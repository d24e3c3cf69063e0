* gated bias mirror of baira

.subckt baira_bias IBIAS PDA NBIAS VDDA VSS

* power-down inverter, 0.5u and 1u are the inv_0p5 rows of sizing/tables/inverter_delay.csv
XPDN PDAB PDA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPDP PDAB PDA VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* series switch on the pin
* minimum length on purpose, because the short devices have the higher threshold and leak less
XSWN IBIAS PDAB NBIAS VSS sg13_lv_nmos w=1u l=0.13u
XSWP IBIAS PDA NBIAS VDDA sg13_lv_pmos w=1u l=0.13u

* diode, 5 uA at gm/id 8 (w 1.03u at l=2u, typical row of sizing/tables/gmid_nmos.csv)
* a low gm/id keeps the tail's off current small at fast_hot
XDIODE NBIAS NBIAS VSS VSS sg13_lv_nmos w=1u l=2u

* gate pull-down
XOFF NBIAS PDA VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends baira_bias
