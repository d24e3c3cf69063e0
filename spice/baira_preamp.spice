* input preamplifier of the baira comparator

.subckt baira_preamp INP INN OUTP OUTN NBIAS VDDA VSS

* input pair, wl 48 um2 each for 0.80 mV pair sigma (budget 24 um2 or more)
* 15 uA each at id/w 0.63 ua/um, gm/id 17 at l=2u, typical rows of sizing/tables/gmid_nmos.csv
XINP OUTN INP TAIL VSS sg13_lv_nmos w=24u l=2u
XINN OUTP INN TAIL VSS sg13_lv_nmos w=24u l=2u

* tail, six copies of the bias diode for 30 uA
XTAIL1 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XTAIL2 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XTAIL3 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XTAIL4 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XTAIL5 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XTAIL6 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u

* loads, 26.7 kOhm drop 0.4 V at 15 uA
XLOADP VDDA OUTP VSS rppd w=0.5u l=52u
XLOADN VDDA OUTN VSS rppd w=0.5u l=52u

* band-limiting load, 135 fF, with the latch input a pole near 25 MHz, so the noise
* bandwidth is about 40 MHz and the preamp settles 6 time constants in a half cycle
XBANDP OUTP VSS cap_cmim w=9.5u l=9.5u
XBANDN OUTN VSS cap_cmim w=9.5u l=9.5u

.ends baira_preamp
