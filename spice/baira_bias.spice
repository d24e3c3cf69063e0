* gated bias mirror of baira

.subckt baira_bias IBIAS PDA NBIAS VDDA VSS

* power-down inverter
XPDN PDAB PDA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPDP PDAB PDA VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* series switch on the pin
* l=0.5u keeps the off leakage of the open switch low at fast_hot with the pin at vdda
XSWN IBIAS PDAB NBIAS VSS sg13_lv_nmos w=1u l=0.5u
XSWP IBIAS PDA NBIAS VDDA sg13_lv_pmos w=2u l=0.5u

* diode, 5 uA at gm/id 10.5 (w 1.98u at l=2u, typical row of sizing/tables/gmid_nmos.csv)
XDIODE NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=2u

* gate pull-down
XOFF NBIAS PDA VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends baira_bias
